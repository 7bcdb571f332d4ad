* scl_tap with a device, for the schematic tests

.SUBCKT scl_tap VDD VSS
MD VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ENDS
