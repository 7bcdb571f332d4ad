scl_buf_1 chain of five under the ideal fixture, path delay against OpenSTA
.param cload=10f edge=50n hold=10u drift_limit=1m
.csparam edge={edge}
.csparam cload={cload}
.csparam hold={hold}
.csparam drift_limit={drift_limit}

Vdd VDD 0 {vdd}
Vss VSS 0 0
* Ideal replica bias from its own supply. The replica has four of the gate's devices in parallel at
* 4 x IREF (m=4 on every series segment), so its mismatch counts half. VBN holds the replica tail at
* that current, and VBP holds the replica output at VDD - vsw.
Vfx_dd fx_dd VSS {vdd}
Ifx_ref fx_dd fx_x {4*iref}
Xfx_i1a fx_x VDD fx_i1b VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i1b fx_i1b VDD fx_i1c VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i1c fx_i1c VDD fx_i1d VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i1d fx_i1d VDD fx_t1 VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_t1a fx_t1 VBN fx_t1b VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t1b fx_t1b VBN fx_t1c VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t1c fx_t1c VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Bfx_ref fx_ref VSS V = v(VDD) - {vsw}
Gfx_n VSS VBN fx_x fx_ref 1n
Cfx_n VBN VSS 10p
Rfx_n VBN VSS 1T
Xfx_l fx_r VBP fx_dd fx_r sg13_lv_pmos w=0.7u l=1.4u m=4
Xfx_i2a fx_r VDD fx_i2b VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i2b fx_i2b VDD fx_i2c VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i2c fx_i2c VDD fx_i2d VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i2d fx_i2d VDD fx_t2 VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_t2a fx_t2 VBN fx_t2b VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t2b fx_t2b VBN fx_t2c VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t2c fx_t2c VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Gfx_p VSS VBP fx_r fx_ref 1n
Cfx_p VBP VSS 10p
Rfx_p VBP VSS 1T

* Drive the inputs differentially from VDD
* A rises at hold and falls at 2*hold, and the run ends at 3*hold.
VA A VDD PULSE({-vsw} 0 {hold} {edge} {edge} {hold-edge} {2*hold})
VA_N A_N VDD PULSE(0 {-vsw} {hold} {edge} {edge} {hold-edge} {2*hold})

* Chain the five stages
X1 A A_N s1 s1_n VDD VSS VBN VBP scl_buf_1
X2 s1 s1_n s2 s2_n VDD VSS VBN VBP scl_buf_1
X3 s2 s2_n s3 s3_n VDD VSS VBN VBP scl_buf_1
X4 s3 s3_n s4 s4_n VDD VSS VBN VBP scl_buf_1
X5 s4 s4_n Y Y_N VDD VSS VBN VBP scl_buf_1
Cload_y Y VSS {cload}
Cload_y_n Y_N VSS {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let tmax = hold/4000
let tstop = 3*hold
tran $&tmax $&tstop 0 $&tmax

* Refuse levels that still drift before each edge
let at_low_early = hold/2
let at_low_start = 0.99*hold
let at_high_early = 1.5*hold
let at_high = 1.99*hold
let at_low = 2.99*hold
meas tran y_low_early find v(Y) at=$&at_low_early
meas tran y_low_start find v(Y) at=$&at_low_start
meas tran y_high_early find v(Y) at=$&at_high_early
meas tran y_high find v(Y) at=$&at_high
meas tran y_low find v(Y) at=$&at_low
let drift = abs(y_low_start - y_low_early) + abs(y_low - y_low_start) + abs(y_high - y_high_early)
let drift_mv = 1e3*drift
let swing_mv = 1e3*(y_high - y_low)
print drift_mv swing_mv
if drift > drift_limit
  echo "Error: Y has not settled, it drifts by $&drift V"
end

* Write the waves and the edges' times for the post script
wrdata chain_waves.txt v(A) v(A_N) v(s1) v(s1_n) v(s2) v(s2_n) v(s3) v(s3_n) v(s4) v(s4_n) v(Y) v(Y_N)
let edge_ns = 1e9*edge
let cload_ff = 1e15*cload
let rise_at_ns = 1e9*hold
let fall_at_ns = 2e9*hold
echo "edge_ns = $&edge_ns" > chain_setup.txt
echo "cload_ff = $&cload_ff" >> chain_setup.txt
echo "rise_at_ns = $&rise_at_ns" >> chain_setup.txt
echo "fall_at_ns = $&fall_at_ns" >> chain_setup.txt
.endc
.end
