# Constant logic levels

import hdl21 as h

from scl_sfbuf_1 import core
from sizing import sizes

PORTS = (("HI", h.Output), ("LO", h.Output), ("VDD", h.Inout), ("VSS", h.Inout), ("VBN", h.Input), ("VBP", h.Input))


# Hold the A device off with its gate on its own source, the tail, so that the whole tail flows in the
# A_N device and LO sits one swing below VDD. No gate is tied to a rail, because a tie to VDD or VSS
# would put the rail's noise and its ESD path straight on a gate.
def tie(name="scl_tie", **params):
    sizes("scl_tie", params)
    module = h.Module(name=name)
    for port, direction in PORTS:
        setattr(module, port, direction())
    core(module, ("TAIL", "HI"), ("LO", "HI"))
    return module


scl_tie = tie()
