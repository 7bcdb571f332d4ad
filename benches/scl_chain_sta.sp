scl_buf_1 and scl_sfbuf_1 chain of four under the replica bias scl_rbias, path delay against OpenSTA
.param cload=10f edge=10n ramp=1u settle=120u hold=10u drift_limit=1m
.csparam edge={edge}
.csparam cload={cload}
.csparam settle={settle}
.csparam hold={hold}
.csparam drift_limit={drift_limit}

* Power up from zero, then start IREF and IAMP from one generator
* Every source starts at zero, so that the replica bias must start by itself as on the chip, and settle
* covers its start-up.
Vdd VDD 0 PWL(0 0 {ramp} {vdd})
Vss VSS 0 0
Iref VDD IREF PWL(0 0 {2*ramp} 0 {3*ramp} {iref})
Iamp VDD IAMP PWL(0 0 {2*ramp} 0 {3*ramp} {iref})
Vref VREF VSS PWL(0 0 {ramp} {vdd-vsw})

* Bias the row from one replica bias
Xbias IREF IAMP VREF VBN VBP VDD VSS scl_rbias

* Chain the four stages
X1 A A_N s1 s1_n VDD VSS VBN VBP scl_buf_1
X2 s1 s1_n s2 s2_n VDD VSS VBN VBP scl_sfbuf_1
X3 s2 s2_n s3 s3_n VDD VSS VBN VBP scl_buf_1
X4 s3 s3_n Y Y_N VDD VSS VBN VBP scl_sfbuf_1
Cload_y Y VSS {cload}
Cload_y_n Y_N VSS {cload}

* Drive the inputs differentially
* A rises at settle and falls at settle + hold, and the run ends at settle + 2*hold.
* The sources stand on VDD, so that the inputs follow the supply's ramp.
VA A VDD PULSE({-vsw} 0 {settle} {edge} {edge} {hold-edge} {2*hold})
VA_N A_N VDD PULSE(0 {-vsw} {settle} {edge} {edge} {hold-edge} {2*hold})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let tmax = hold/2000
let tstop = settle + 2*hold
tran $&tmax $&tstop 0 $&tmax

* Read the bias over the second half of settle, and the levels before each edge
let at_bias_early = settle/2
let at_low_start = settle - hold/100
let at_high_early = settle + hold/2
let at_high = settle + 0.99*hold
let at_low = settle + 1.99*hold
meas tran vbn_pp pp v(VBN) from=$&at_bias_early to=$&at_low_start
meas tran vbp_pp pp v(VBP) from=$&at_bias_early to=$&at_low_start
meas tran vbn find v(VBN) at=$&at_low_start
meas tran vbp find v(VBP) at=$&at_low_start
meas tran y_low_early find v(Y) at=$&at_bias_early
meas tran y_low_start find v(Y) at=$&at_low_start
meas tran y_high_early find v(Y) at=$&at_high_early
meas tran y_high find v(Y) at=$&at_high
meas tran y_low find v(Y) at=$&at_low

* Refuse a bias that still moves or rings, and levels that drift
let bias_drift = vbn_pp + vbp_pp
let drift = abs(y_low_start - y_low_early) + abs(y_low - y_low_start) + abs(y_high - y_high_early)
if bias_drift > drift_limit
  echo "Error: the bias moves by $&bias_drift V over the second half of settle"
end
if drift > drift_limit
  echo "Error: Y has not settled, it drifts by $&drift V"
end

let bias_drift_mv = 1e3*bias_drift
let drift_mv = 1e3*drift
let swing_mv = 1e3*(y_high - y_low)
let vbn_mv = 1e3*vbn
let vbp_mv = 1e3*vbp
print swing_mv vbn_mv vbp_mv bias_drift_mv drift_mv

* Write the waves and the edges' times for the post script
wrdata chain_waves.txt v(A) v(A_N) v(s1) v(s1_n) v(s2) v(s2_n) v(s3) v(s3_n) v(Y) v(Y_N)
let edge_ns = 1e9*edge
let cload_ff = 1e15*cload
let rise_at_ns = 1e9*settle
let fall_at_ns = 1e9*(settle + hold)
echo "edge_ns = $&edge_ns" > chain_setup.txt
echo "cload_ff = $&cload_ff" >> chain_setup.txt
echo "rise_at_ns = $&rise_at_ns" >> chain_setup.txt
echo "fall_at_ns = $&fall_at_ns" >> chain_setup.txt
.endc
.end
