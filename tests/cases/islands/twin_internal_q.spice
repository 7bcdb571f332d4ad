* twin, a test cell with Q as an internal net
.subckt twin P VDD VSS
XM1 P VDD VSS VSS sg13_lv_nmos w=1u l=1u
XM2 Q P VSS VSS sg13_lv_nmos w=1u
+ l=1u
.ends twin
