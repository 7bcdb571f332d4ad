* scl_tap alone, with no buffer

.SUBCKT scl_tap VDD VSS
.ENDS
