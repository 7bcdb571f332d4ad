# Replica bias schematic

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS, IhpMosHvParams, LV_NMOS, LV_PMOS

from scl_buf_1 import chains, device, net

PORTS = (
    ("IREF", h.Input), ("IAMP", h.Input), ("VREF", h.Input), ("VBN", h.Output), ("VBP", h.Output),
    ("VDD", h.Inout), ("VSS", h.Inout),
)

# Sizes in um as (width, length, parallel devices). The replicas copy the gate's own devices, so only the
# amplifiers, the mirrors, the diode, the lead resistor and the two capacitors are sized here. The lead
# resistor and OTA2's tail are series devices of this size, and each capacitor is its layout's gate fingers
# in parallel.
GATE_PAIR = (0.5, 0.5)
GATE_TAIL = (0.5, 5.335)
GATE_LOAD = (0.7, 1.4)
SIZES = {
    "pair": (1.0, 1.0, 1),
    "pair_ref": (1.0, 1.0, 2),
    "mirror_n": (0.5, 2.0, 1),
    "tail1": (0.5, 2.0, 6),
    "mirror_p": (0.3, 0.5, 1),
    "out_p": (0.6, 0.5, 4),
    "diode": (3.0, 5.335, 1),
    "lead": (0.5, 5.335, 1),
    "pair2": (0.3, 0.3, 1),
    "tail2": (0.3, 10.0, 1),
    "cx": (4.315, 15.02, 1),
    "cp": (4.675, 18.485, 1),
}


# Build the capacitors and OTA1's pair from thick oxide: a thin-oxide gate leaks about 144 pA per um2 at 1 V,
# against an IREF of 1 nA.
def thick(size):
    return device(HV_NMOS, *size, params=IhpMosHvParams)


def series(module, primitive, nodes, gate, size, names, bulk=None):
    """Series devices from nodes[0] down to nodes[-1], one name for each"""
    for top, bottom, name in zip(nodes, nodes[1:], names):
        drain, source = net(module, top), net(module, bottom)
        instance = device(primitive, *size)(d=drain, g=gate, s=source, b=bulk or module.VSS)
        module.add(instance, name=name)


def rbias(name="scl_rbias", sizes=SIZES):
    module = h.Module(name=name)
    for port, direction in PORTS:
        setattr(module, port, direction())
    for inner in ("R", "TN", "TP", "CB", "DA", "DB", "SN", "D2", "S2"):
        net(module, inner)
    VDD, VSS, VBN, VBP = module.VDD, module.VSS, module.VBN, module.VBP

    # Add the VBN replica under its fully-on input stack
    series(module, LV_NMOS, ["IREF", "RN1", "RN2", "RN3", "TN"], VDD, GATE_PAIR, ["MRN1", "MRN2", "MRN3", "MRN4"])
    chains(module, "TN", "VSS", VBN, 1, 3, *GATE_TAIL, lambda chain, segment: f"MTN{segment}")

    # Add the replica's capacitor over a lead resistor of tail segments on VBN, whose zero follows IREF
    module.add(thick(sizes["cx"])(d=module.CB, g=module.IREF, s=module.CB, b=VSS), name="MCX")
    series(module, LV_NMOS, ["CB", "CB1", "VSS"], VBN, sizes["lead"], ["MRZ1", "MRZ2"])

    # Add the first amplifier: a thick-oxide pair on a tail mirrored from IAMP
    module.add(device(LV_NMOS, *sizes["mirror_n"])(d=module.IAMP, g=module.IAMP, s=VSS, b=VSS), name="MIA")
    module.add(device(LV_NMOS, *sizes["tail1"])(d=module.SN, g=module.IAMP, s=VSS, b=VSS), name="MNT")
    module.add(thick(sizes["pair"])(d=module.DA, g=module.IREF, s=module.SN, b=VSS), name="MNA")
    module.add(thick(sizes["pair_ref"])(d=module.DB, g=module.VREF, s=module.SN, b=VSS),
               name="MNB")
    module.add(device(LV_PMOS, *sizes["mirror_p"])(d=module.DA, g=module.DA, s=VDD, b=VDD), name="MPA")
    module.add(device(LV_PMOS, *sizes["mirror_p"])(d=module.DB, g=module.DB, s=VDD, b=VDD), name="MPB")
    module.add(device(LV_PMOS, *sizes["out_p"])(d=VBN, g=module.DA, s=VDD, b=VDD), name="MPA2")

    # Add the VBN diode
    module.add(device(LV_NMOS, *sizes["diode"])(d=VBN, g=VBN, s=VSS, b=VSS), name="MND")

    # Add the VBP replica half-gate, its load in an island tied to R
    module.add(device(LV_PMOS, *GATE_LOAD)(d=module.R, g=VBP, s=VDD, b=module.R), name="MLP")
    series(module, LV_NMOS, ["R", "RP1", "RP2", "RP3", "TP"], VDD, GATE_PAIR, ["MRP1", "MRP2", "MRP3", "MRP4"])
    chains(module, "TP", "VSS", VBN, 1, 3, *GATE_TAIL, lambda chain, segment: f"MTP{segment}")

    # Add the second amplifier, whose output is VBP itself
    pair2 = sizes["pair2"]
    module.add(device(LV_NMOS, *pair2)(d=module.D2, g=module.R, s=module.S2, b=VSS), name="MN4")
    module.add(device(LV_NMOS, *pair2)(d=VBP, g=module.VREF, s=module.S2, b=VSS), name="MN3")
    module.add(device(LV_PMOS, *GATE_LOAD)(d=module.D2, g=module.D2, s=VDD, b=VDD), name="MPP4")
    module.add(device(LV_PMOS, *GATE_LOAD)(d=VBP, g=module.D2, s=VDD, b=VDD), name="MPP3")
    series(module, LV_NMOS, ["S2", "S21", "S22", "VSS"], VBN, sizes["tail2"], ["MNT2_1", "MNT2_2", "MNT2_3"])
    module.add(thick(sizes["cp"])(d=VSS, g=VBP, s=VSS, b=VSS), name="MCP")
    return module


scl_rbias = rbias()
