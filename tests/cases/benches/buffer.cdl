* scl_buf_1 as the CDL writer gives it

.SUBCKT scl_buf_1 A A_N Y Y_N VDD VSS VBN VBP
MT TAIL VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
ML1 Y VBP VDD Y sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XR1 Y VDD rppd w=0.5u l=1u
.ENDS
