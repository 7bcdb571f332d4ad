* scl_buf_1 with a three-terminal tail device, for the schematic tests

.SUBCKT scl_buf_1 A A_N Y Y_N VDD VSS VBN VBP
MT1 TAIL VBN TAIL1 sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
MT2 TAIL1 VBN TAIL2 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
MT3 TAIL2 VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
M1A Y_N A Y_N1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M1B Y_N1 A Y_N2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M1C Y_N2 A Y_N3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M1D Y_N3 A TAIL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M2A Y A_N Y1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M2B Y1 A_N Y2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M2C Y2 A_N Y3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M2D Y3 A_N TAIL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
ML1 Y VBP VDD Y sg13_lv_pmos w=0.7u l=1.4u ng=1 m=1
ML2 Y_N VBP VDD Y_N sg13_lv_pmos w=0.7u l=1.4u ng=1 m=1
.ENDS
