* scl_rbias test netlist in the form that Magic writes, with a parasitic capacitor on each rail
.subckt scl_rbias IREF IAMP VREF VBN VBP VDD VSS
X0 DA IREF SN VSS sg13_lv_nmos w=0.3u l=0.3u
X1 VBN DA VDD VDD sg13_lv_pmos w=0.7u l=1.4u
X2 VBN VBN vbn1 VSS sg13_lv_nmos w=0.5u l=5.335u
X3 VBN VBP VDD VDD sg13_lv_pmos w=0.3u l=8u
X4 VBP VREF S2 VSS sg13_lv_nmos w=0.3u l=0.3u
X5 VBP d2 VDD VDD sg13_lv_pmos w=0.7u l=1.4u
X6 VSS VBP VSS VSS sg13_lv_nmos w=17.9u l=17.9u
X7 R VBP VDD R sg13_lv_pmos w=0.7u l=1.4u
Cw0 VBN VSS 1.5e-16
Cw1 VBP VSS 2.5e-16
.ends
