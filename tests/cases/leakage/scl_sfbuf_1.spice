* scl_sfbuf_1 schematic with island capacitors on its inner nets, a test input of the leakage bench
.SUBCKT scl_sfbuf_1 A A_N Y Y_N VDD VSS VBN VBP
XMT1 TAIL VBN TAIL1 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XMT2 TAIL1 VBN TAIL2 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XMT3 TAIL2 VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XM1A YC_N A YC_N1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM1B YC_N1 A YC_N2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM1C YC_N2 A YC_N3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM1D YC_N3 A TAIL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM2A YC A_N YC1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM2B YC1 A_N YC2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM2C YC2 A_N YC3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM2D YC3 A_N TAIL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XML1 YC VBP VDD YC sg13_lv_pmos w=0.7u l=1.4u ng=1 m=1
XML2 YC_N VBP VDD YC_N sg13_lv_pmos w=0.7u l=1.4u ng=1 m=1
XMF1 VDD YC Y VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XMF2 VDD YC_N Y_N VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XMS1A Y VBN Y1 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XMS1B Y1 VBN Y2 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XMS1C Y2 VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XMS2A Y_N VBN Y_N1 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XMS2B Y_N1 VBN Y_N2 VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
XMS2C Y_N2 VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u ng=1 m=1
Cisland0 YC VSS 7.3f
Cisland1 YC_N VSS 7.3f
.ENDS
