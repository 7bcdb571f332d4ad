* twin, a test cell with two ground ports
.subckt twin P Q VDD VSS GND
XM1 P VDD VSS GND sg13_lv_nmos w=1u l=1u
.ends twin
