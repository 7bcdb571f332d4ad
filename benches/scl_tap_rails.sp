* scl_tap rail isolation
* Hold each rail at its own voltage and print the current that leaves it, in pA.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vbn VBN 0 {0.15}
Vbp VBP 0 {vdd - 0.3}
X1 VDD VSS VBN VBP scl_tap

.control
op
let vdd_leak_pa = abs(i(Vdd)) * 1e12
let vbn_leak_pa = abs(i(Vbn)) * 1e12
let vbp_leak_pa = abs(i(Vbp)) * 1e12
print vdd_leak_pa vbn_leak_pa vbp_leak_pa
.endc
.end
