* scl_buf_1 test netlist, written from the device table of the first landing
.subckt scl_buf_1 A A_N Y Y_N VDD VSS VBN VBP
XMT tail VBN VSS VSS sg13_lv_nmos w=1u l=2u
XM1 Y_N A tail VSS sg13_lv_nmos w=1u l=1u
XM2 Y A_N tail VSS sg13_lv_nmos w=1u l=1u
XML1 Y VBP VDD Y sg13_lv_pmos w=0.5u l=1u
XML2 Y_N VBP VDD Y_N sg13_lv_pmos w=0.5u l=1u
.ends scl_buf_1
