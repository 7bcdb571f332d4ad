# Cell stick diagrams
from . import buf_1, tap

CELLS = {
    "scl_buf_1": buf_1,
    "scl_tap": tap,
}
