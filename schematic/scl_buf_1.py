# SCL buffer schematic

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS


# Pass sizes with a prefix. A bare number reaches the netlist unscaled, and
# the kit's subcircuits read w and l in metres.
@h.module
class scl_buf_1:
    A = h.Input()
    A_N = h.Input()
    Y = h.Output()
    Y_N = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VBN = h.Input()
    VBP = h.Input()

    TAIL = h.Signal()
    TAIL1 = h.Signal()
    TAIL2 = h.Signal()
    Y_N1 = h.Signal()
    Y_N2 = h.Signal()
    Y_N3 = h.Signal()
    Y1 = h.Signal()
    Y2 = h.Signal()
    Y3 = h.Signal()

    # Tail source, three series segments as the layout folds it
    MT1 = LV_NMOS(IhpMosParams(w=0.5 * µ, l=5.335 * µ))(d=TAIL, g=VBN, s=TAIL1, b=VSS)
    MT2 = LV_NMOS(IhpMosParams(w=0.5 * µ, l=5.335 * µ))(d=TAIL1, g=VBN, s=TAIL2, b=VSS)
    MT3 = LV_NMOS(IhpMosParams(w=0.5 * µ, l=5.335 * µ))(d=TAIL2, g=VBN, s=VSS, b=VSS)

    # Input pair, each device four series segments on one diffusion
    M1A = LV_NMOS(IhpMosParams(w=0.5 * µ, l=0.5 * µ))(d=Y_N, g=A, s=Y_N1, b=VSS)
    M1B = LV_NMOS(IhpMosParams(w=0.5 * µ, l=0.5 * µ))(d=Y_N1, g=A, s=Y_N2, b=VSS)
    M1C = LV_NMOS(IhpMosParams(w=0.5 * µ, l=0.5 * µ))(d=Y_N2, g=A, s=Y_N3, b=VSS)
    M1D = LV_NMOS(IhpMosParams(w=0.5 * µ, l=0.5 * µ))(d=Y_N3, g=A, s=TAIL, b=VSS)
    M2A = LV_NMOS(IhpMosParams(w=0.5 * µ, l=0.5 * µ))(d=Y, g=A_N, s=Y1, b=VSS)
    M2B = LV_NMOS(IhpMosParams(w=0.5 * µ, l=0.5 * µ))(d=Y1, g=A_N, s=Y2, b=VSS)
    M2C = LV_NMOS(IhpMosParams(w=0.5 * µ, l=0.5 * µ))(d=Y2, g=A_N, s=Y3, b=VSS)
    M2D = LV_NMOS(IhpMosParams(w=0.5 * µ, l=0.5 * µ))(d=Y3, g=A_N, s=TAIL, b=VSS)

    # Loads, each bulk tied to its own drain
    ML1 = LV_PMOS(IhpMosParams(w=0.7 * µ, l=1.4 * µ))(d=Y, g=VBP, s=VDD, b=Y)
    ML2 = LV_PMOS(IhpMosParams(w=0.7 * µ, l=1.4 * µ))(d=Y_N, g=VBP, s=VDD, b=Y_N)
