# SCL buffer with source-follower outputs

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

from scl_buf_1 import PORTS, SEGMENT_LETTERS, chains, device, net
from sizing import NMOS_FINGER_UM, fingers, sizes

SINK_WIDTH_UM = 0.5
SINK_LENGTH_UM = 5.335
SINK_SEGMENTS = 3


def core(module, gates, outputs):
    """The core of scl_buf_1 at its default sizes: the A device (M1) with its gate on gates[0] and its drain on
    outputs[1] with ML2, the A_N device (M2) with its gate on gates[1] and its drain on outputs[0] with ML1"""
    size = sizes("scl_buf_1", {})
    net(module, "TAIL")

    # Add the tail source
    chains(module, "TAIL", "VSS", module.VBN, 1, size["tail_segments"], size["w_tail"], size["l_tail"],
           lambda chain, segment: f"MT{segment}")

    # Add the input pair, each device from its drain down to the tail
    for number, (gate, drain) in enumerate(((gates[0], outputs[1]), (gates[1], outputs[0])), 1):
        chains(module, drain, "TAIL", net(module, gate), 1, size["pair_segments"], size["w_pair"], size["l_pair"],
               lambda chain, segment, number=number: f"M{number}{SEGMENT_LETTERS[segment - 1]}")

    # Add the loads, each bulk tied to its own drain
    for number, drain in enumerate(outputs, 1):
        drain = net(module, drain)
        module.add(device(LV_PMOS, size["w_load"], size["l_load"])(d=drain, g=module.VBP, s=module.VDD, b=drain),
                   name=f"ML{number}")


# Names with one sink chain are MS1A to MS1C on Y and MS2A to MS2C on Y_N; with more, MS1_2B is
# sink 1, chain 2, segment B, and the nets between segments are Y1_1 or Y_N2_1.
def sfbuf_1(name="scl_sfbuf_1", **params):
    size = sizes("scl_sfbuf_1", params)
    follow_count, follow_width = fingers(size["w_follow"], NMOS_FINGER_UM)
    if follow_count != 1:
        raise ValueError(f"w_follow = {size['w_follow']} um needs {follow_count} fingers; the follower has one")

    module = h.Module(name=name)
    for port, direction in PORTS:
        setattr(module, port, direction())
    core(module, ("A", "A_N"), ("YC", "YC_N"))

    # Add the followers, drain on VDD and bulk on VSS
    for number, (gate, output) in enumerate((("YC", "Y"), ("YC_N", "Y_N")), 1):
        instance = device(LV_NMOS, follow_width, size["l_follow"])(
            d=module.VDD, g=net(module, gate), s=getattr(module, output), b=module.VSS)
        module.add(instance, name=f"MF{number}")

    # Add the sinks, sink_ratio chains of tail segments from each output to VSS
    for number, output in enumerate(("Y", "Y_N"), 1):
        def sink_name(chain, segment, number=number):
            letter = SEGMENT_LETTERS[segment - 1]
            return f"MS{number}{letter}" if size["sink_ratio"] == 1 else f"MS{number}_{chain}{letter}"

        chains(module, output, "VSS", module.VBN, size["sink_ratio"], SINK_SEGMENTS, SINK_WIDTH_UM, SINK_LENGTH_UM,
               sink_name)
    return module


scl_sfbuf_1 = sfbuf_1()
