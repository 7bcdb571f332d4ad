* twin, a test cell whose netlist lacks the net Q
.subckt twin P VDD VSS
XM1 P VDD VSS VSS sg13_lv_nmos w=1u l=1u
.ends twin
