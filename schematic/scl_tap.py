# Substrate tap schematic

import hdl21 as h


# Keep the body empty. The pSD tie is a wire in LVS, so the cell has ports only.
# The bias rails pass through it like the supplies.
@h.module
class scl_tap:
    VDD = h.Inout()
    VSS = h.Inout()
    VBN = h.Inout()
    VBP = h.Inout()
