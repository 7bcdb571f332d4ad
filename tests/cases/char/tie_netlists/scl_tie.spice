* scl_tie schematic with the kit's devices called as subcircuits, a test input of the characteriser
.SUBCKT scl_tie HI LO VDD VSS VBN VBP
XMT1 TAIL VBN TAIL1 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XMT2 TAIL1 VBN TAIL2 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XMT3 TAIL2 VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XM1A HI TAIL HI1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM1B HI1 TAIL HI2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM1C HI2 TAIL HI3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM1D HI3 TAIL TAIL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM2A LO HI LO1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM2B LO1 HI LO2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM2C LO2 HI LO3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM2D LO3 HI TAIL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XML1 LO VBP VDD LO sg13_lv_pmos w=0.7u l=1.4u ng=1 m=1
XML2 HI VBP VDD HI sg13_lv_pmos w=0.7u l=1.4u ng=1 m=1
.ENDS
