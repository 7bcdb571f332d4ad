* scl_buf_1 with the ML1 bulk on VDD, for the schematic tests

.SUBCKT scl_buf_1 A A_N Y Y_N VDD VSS VBN VBP
MT1 TAIL VBN TAIL1 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
MT2 TAIL1 VBN TAIL2 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
MT3 TAIL2 VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
M1 Y_N A TAIL VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
M2 Y A_N TAIL VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
ML1 Y VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
ML2 Y_N VBP VDD Y_N sg13_lv_pmos w=1u l=2u ng=1 m=1
.ENDS
