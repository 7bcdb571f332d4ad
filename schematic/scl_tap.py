# Substrate tap schematic

import hdl21 as h

from sizing import sizes

PORTS = ("VDD", "VSS", "VBN", "VBP")


# Keep the body empty. The pSD tie is a wire in LVS, so the cell has ports only.
# The bias rails pass through it like the supplies. A wider tap has the same ports.
def tap(name="scl_tap", **params):
    sizes("scl_tap", params)
    module = h.Module(name=name)
    for port in PORTS:
        setattr(module, port, h.Inout())
    return module


scl_tap = tap()
