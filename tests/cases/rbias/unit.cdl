* unit load test netlist with M elements
.SUBCKT scl_buf_1 A A_N Y Y_N VDD VSS VBN VBP
MT1 TAIL VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
ML1 Y VBP VDD Y sg13_lv_pmos w=0.7u l=1.4u ng=1 m=1
.ENDS
