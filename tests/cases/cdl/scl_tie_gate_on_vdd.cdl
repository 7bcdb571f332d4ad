* scl_tie with the off device's gate on VDD, a test input of the schematic tests
.SUBCKT scl_tie HI LO VDD VSS VBN VBP
MT1 TAIL VBN TAIL1 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
MT2 TAIL1 VBN TAIL2 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
MT3 TAIL2 VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
M1A HI VDD HI1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M1B HI1 TAIL HI2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M1C HI2 TAIL HI3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M1D HI3 TAIL TAIL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M2A LO HI LO1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M2B LO1 HI LO2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M2C LO2 HI LO3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
M2D LO3 HI TAIL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
ML1 LO VBP VDD LO sg13_lv_pmos w=0.7u l=1.4u ng=1 m=1
ML2 HI VBP VDD HI sg13_lv_pmos w=0.7u l=1.4u ng=1 m=1
.ENDS
