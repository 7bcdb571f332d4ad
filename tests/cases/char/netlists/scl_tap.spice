* scl_tap test netlist
.subckt scl_tap VDD VSS
+ VBN VBP
.ends scl_tap
