scl_buf_1 and scl_sfbuf_1 chain of four under the replica bias scl_rbias, path delay at 10 fF
.param cload=10f edge=10n ramp=1u settle=120u hold=10u drift_limit=1m
.csparam edge={edge}
.csparam cload={cload}
.csparam settle={settle}
.csparam hold={hold}
.csparam drift_limit={drift_limit}
.csparam input_mid={vdd-vsw/2}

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

* Time both edges between 50% points, after the bias has settled
let output_mid = (y_high + y_low)/2
let at_fall = settle + hold/2
meas tran rise_s trig v(A) val=$&input_mid td=$&at_low_start rise=1 targ v(Y) val=$&output_mid td=$&at_low_start rise=1
meas tran fall_s trig v(A) val=$&input_mid td=$&at_fall fall=1 targ v(Y) val=$&output_mid td=$&at_fall fall=1

let chain_rise_ns = 1e9*rise_s
let chain_fall_ns = 1e9*fall_s
let bias_drift_mv = 1e3*bias_drift
let drift_mv = 1e3*drift
let swing_mv = 1e3*(y_high - y_low)
let vbn_mv = 1e3*vbn
let vbp_mv = 1e3*vbp
print chain_rise_ns chain_fall_ns swing_mv vbn_mv vbp_mv bias_drift_mv drift_mv

* Write the delays, the input edge and the load for the post script
let edge_ns = 1e9*edge
let cload_ff = 1e15*cload
echo "chain_rise_ns = $&chain_rise_ns" > chain_delays.txt
echo "chain_fall_ns = $&chain_fall_ns" >> chain_delays.txt
echo "edge_ns = $&edge_ns" >> chain_delays.txt
echo "cload_ff = $&cload_ff" >> chain_delays.txt
.endc
.end
