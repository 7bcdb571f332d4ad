* twin, a test cell with two islands on P and Q
.subckt twin P Q VDD VSS
XM1 P VDD VSS VSS sg13_lv_nmos w=1u l=1u
Cw0 Q VSS 1.5e-16
.ends twin
