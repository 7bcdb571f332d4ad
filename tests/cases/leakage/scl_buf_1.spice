* scl_buf_1 with island capacitors, a test input of the leakage bench
.subckt scl_buf_1 A A_N Y Y_N VDD VSS VBN VBP
XMT TAIL VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XM1 Y_N A TAIL VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 Y A_N TAIL VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XML1 Y VBP VDD Y sg13_lv_pmos w=1u l=2u ng=1 m=1
XML2 Y_N VBP VDD Y_N sg13_lv_pmos w=1u l=2u ng=1 m=1
Cisland0 Y VSS 8.2f
Cisland1 Y_N VSS 8.2f
.ends scl_buf_1
