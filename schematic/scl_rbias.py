# Replica bias schematic

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.primitives import HV_NMOS, IhpMosHvParams, LV_NMOS, LV_PMOS

from scl_buf_1 import chains, device, net

PORTS = (
    ("IREF", h.Input), ("VREF", h.Input), ("VBN", h.Output), ("VBP", h.Output),
    ("VDD", h.Inout), ("VSS", h.Inout),
)

# Sizes in um. The replicas copy the gate's own devices, so only the amplifiers, the diode,
# the start-up device and the two capacitors are sized here. OTA2's tail is three series segments,
# and each capacitor is the total width of the layout's parallel fingers at their own length.
GATE_PAIR = (0.5, 0.5)
GATE_TAIL = (0.5, 5.335)
GATE_LOAD = (0.7, 1.4)
SIZES = {
    "pair": (0.3, 0.3),
    "tail": (0.5, 3.2),
    "mirror": (0.7, 1.4),
    "diode": (0.5, 4.0),
    "start": (0.3, 8.0),
    "tail2": (0.3, 10.0),
    "cx": (5.1, 3.8),
    "cp": (6.0, 6.8),
}


def series(module, primitive, nodes, gate, size, names, bulk=None):
    """Series devices from nodes[0] down to nodes[-1], one name for each"""
    for top, bottom, name in zip(nodes, nodes[1:], names):
        drain, source = net(module, top), net(module, bottom)
        instance = device(primitive, *size)(d=drain, g=gate, s=source, b=bulk or module.VSS)
        module.add(instance, name=name)


# Build the capacitors from thick oxide. A thin-oxide gate leaks more than IREF at 1 nA.
def gate_capacitor(module, gate, size, name):
    width, length = size
    primitive = HV_NMOS(IhpMosHvParams(w=width * µ, l=length * µ))
    module.add(primitive(d=module.VSS, g=gate, s=module.VSS, b=module.VSS), name=name)


def rbias(name="scl_rbias", sizes=SIZES):
    module = h.Module(name=name)
    for port, direction in PORTS:
        setattr(module, port, direction())
    for inner in ("R", "TN", "TP", "DA", "SN", "D2", "S2"):
        net(module, inner)
    VDD, VSS, VBN, VBP = module.VDD, module.VSS, module.VBN, module.VBP

    # Add the VBN replica under its fully-on input stack
    series(module, LV_NMOS, ["IREF", "RN1", "RN2", "RN3", "TN"], VDD, GATE_PAIR, ["MRN1", "MRN2", "MRN3", "MRN4"])
    chains(module, "TN", "VSS", VBN, 1, 3, *GATE_TAIL, lambda chain, segment: f"MTN{segment}")
    gate_capacitor(module, module.IREF, sizes["cx"], "MCX")

    # Add the first amplifier, its tail on VBN
    pair = sizes["pair"]
    module.add(device(LV_NMOS, *pair)(d=module.DA, g=module.IREF, s=module.SN, b=VSS), name="MNA")
    module.add(device(LV_NMOS, *pair)(d=VDD, g=module.VREF, s=module.SN, b=VSS), name="MNB")
    module.add(device(LV_NMOS, *sizes["tail"])(d=module.SN, g=VBN, s=VSS, b=VSS), name="MNT")
    module.add(device(LV_PMOS, *sizes["mirror"])(d=module.DA, g=module.DA, s=VDD, b=VDD), name="MPA")
    module.add(device(LV_PMOS, *sizes["mirror"])(d=VBN, g=module.DA, s=VDD, b=VDD), name="MPA2")

    # Add the VBN diode and the start-up source
    module.add(device(LV_NMOS, *sizes["diode"])(d=VBN, g=VBN, s=VSS, b=VSS), name="MND")
    module.add(device(LV_PMOS, *sizes["start"])(d=VBN, g=VBP, s=VDD, b=VDD), name="MST")

    # Add the VBP replica half-gate, its load in an island tied to R
    module.add(device(LV_PMOS, *GATE_LOAD)(d=module.R, g=VBP, s=VDD, b=module.R), name="MLP")
    series(module, LV_NMOS, ["R", "RP1", "RP2", "RP3", "TP"], VDD, GATE_PAIR, ["MRP1", "MRP2", "MRP3", "MRP4"])
    chains(module, "TP", "VSS", VBN, 1, 3, *GATE_TAIL, lambda chain, segment: f"MTP{segment}")

    # Add the second amplifier, whose output is VBP itself
    module.add(device(LV_NMOS, *pair)(d=module.D2, g=module.R, s=module.S2, b=VSS), name="MN4")
    module.add(device(LV_NMOS, *pair)(d=VBP, g=module.VREF, s=module.S2, b=VSS), name="MN3")
    module.add(device(LV_PMOS, *GATE_LOAD)(d=module.D2, g=module.D2, s=VDD, b=VDD), name="MPP4")
    module.add(device(LV_PMOS, *GATE_LOAD)(d=VBP, g=module.D2, s=VDD, b=VDD), name="MPP3")
    series(module, LV_NMOS, ["S2", "S21", "S22", "VSS"], VBN, sizes["tail2"], ["MNT2_1", "MNT2_2", "MNT2_3"])
    gate_capacitor(module, VBP, sizes["cp"], "MCP")
    return module


scl_rbias = rbias()
