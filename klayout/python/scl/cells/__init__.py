# Cell stick diagrams
from . import buf_1, rbias, sfbuf_1, tap, tie

CELLS = {
    "scl_buf_1": buf_1,
    "scl_rbias": rbias,
    "scl_sfbuf_1": sfbuf_1,
    "scl_tap": tap,
    "scl_tie": tie,
}
