* scl_rbias test netlist whose VBN is driven by no PMOS
.subckt scl_rbias IREF IAMP VREF VBN VBP VDD VSS
X0 DA IREF SN VSS sg13_lv_nmos w=0.3u l=0.3u
X2 VBN VBN vbn1 VSS sg13_lv_nmos w=0.5u l=5.335u
X5 VBP d2 VDD VDD sg13_lv_pmos w=0.7u l=1.4u
.ends
