# SCL buffer schematic

import string

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

from sizing import NMOS_FINGER_UM, PMOS_FINGER_UM, fingers, sizes

PORTS = (
    ("A", h.Input), ("A_N", h.Input), ("Y", h.Output), ("Y_N", h.Output),
    ("VDD", h.Inout), ("VSS", h.Inout), ("VBN", h.Input), ("VBP", h.Input),
)
SEGMENT_LETTERS = string.ascii_uppercase


# Pass sizes with a prefix. A bare number reaches the netlist unscaled, and
# the kit's subcircuits read w and l in metres. A thick-oxide primitive takes
# its own parameter class.
def device(primitive, width, length, count=1, params=IhpMosParams):
    return primitive(params(w=width * µ, l=length * µ, m=count))


def net(module, name):
    if not hasattr(module, name):
        setattr(module, name, h.Signal())
    return getattr(module, name)


def chains(module, top, bottom, gate, count, segments, width, length, name):
    """count parallel chains of series NMOS segments from top to bottom, bulk on VSS, named by name(chain, segment)"""
    for chain in range(1, count + 1):
        nodes = [top]
        for node in range(1, segments):
            nodes.append(f"{top}{node}" if count == 1 else f"{top}{chain}_{node}")
        nodes.append(bottom)

        # Add the chain's segments from the top down
        for segment in range(1, segments + 1):
            drain, source = net(module, nodes[segment - 1]), net(module, nodes[segment])
            instance = device(LV_NMOS, width, length)(d=drain, g=gate, s=source, b=module.VSS)
            module.add(instance, name=name(chain, segment))


# Fold every device past its finger limit into parallel fingers: NMOS chains at 1.0 um, PMOS loads at 0.8 um.
# Names with one finger are those of the signed-off cell; with more, MT2_3 is tail chain 2, segment 3,
# M1_2C is input device 1, chain 2, segment C, and ML1_2 is load 1, finger 2. The nets between segments
# follow the same pattern (TAIL2_1, Y_N2_1).
def buf_1(name="scl_buf_1", **params):
    size = sizes("scl_buf_1", params)
    if size["pair_segments"] > len(SEGMENT_LETTERS):
        raise ValueError(f"pair_segments = {size['pair_segments']}: each segment takes a letter, "
                         f"so {len(SEGMENT_LETTERS)} at most")
    tail_count, tail_width = fingers(size["w_tail"], NMOS_FINGER_UM)
    pair_count, pair_width = fingers(size["w_pair"], NMOS_FINGER_UM)
    load_count, load_width = fingers(size["w_load"], PMOS_FINGER_UM)

    module = h.Module(name=name)
    for port, direction in PORTS:
        setattr(module, port, direction())
    net(module, "TAIL")

    # Add the tail source
    def tail_name(chain, segment):
        return f"MT{segment}" if tail_count == 1 else f"MT{chain}_{segment}"

    chains(module, "TAIL", "VSS", module.VBN, tail_count, size["tail_segments"], tail_width, size["l_tail"], tail_name)

    # Add the input pair, each device from its output down to the tail
    for number, (gate, output) in enumerate((("A", "Y_N"), ("A_N", "Y")), 1):
        def pair_name(chain, segment, device=f"M{number}"):
            letter = SEGMENT_LETTERS[segment - 1]
            return f"{device}{letter}" if pair_count == 1 else f"{device}_{chain}{letter}"

        chains(module, output, "TAIL", getattr(module, gate), pair_count, size["pair_segments"], pair_width,
               size["l_pair"], pair_name)

    # Add the loads, each bulk tied to its own drain
    for number, output in enumerate(("Y", "Y_N"), 1):
        drain = getattr(module, output)
        for finger in range(1, load_count + 1):
            instance = device(LV_PMOS, load_width, size["l_load"])(d=drain, g=module.VBP, s=module.VDD, b=drain)
            module.add(instance, name=f"ML{number}" if load_count == 1 else f"ML{number}_{finger}")
    return module


scl_buf_1 = buf_1()
