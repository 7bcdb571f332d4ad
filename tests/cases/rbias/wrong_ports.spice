* scl_rbias test netlist with VBN and VBP exchanged in the port list
.subckt scl_rbias IREF IAMP VREF VBP VBN VDD VSS
X1 VBN DA VDD VDD sg13_lv_pmos w=0.7u l=1.4u
.ends
