scl_sfbuf_1 swing, supply current, delay at 10 fF, and the followers' gain and shift
.param cload=10f edge=10n hold=5u drift_limit=1m
.csparam hold={hold}
.csparam drift_limit={drift_limit}
.csparam input_mid={vdd-vsw/2}
.csparam vdd_corner={vdd}

Vdd VDD 0 {vdd}
Vss VSS 0 0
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

* Feed the cell through its own source, so that i(Vcell) leaves out the fixture's replica branches
* and takes in the followers and the sinks
Vcell VDD VDD_cell 0
Xdut A A_N Y Y_N VDD_cell VSS VBN VBP scl_sfbuf_1
Cload_y Y VSS {cload}
Cload_y_n Y_N VSS {cload}

* Drive the inputs differentially
* A rises at hold and falls at 2*hold, and the run ends at 3*hold.
VA A VSS PULSE({vdd-vsw} {vdd} {hold} {edge} {edge} {hold-edge} {2*hold})
VA_N A_N VSS PULSE({vdd} {vdd-vsw} {hold} {edge} {edge} {hold-edge} {2*hold})

* Track U_T at the simulated temperature
Bthermal thermal VSS V = 8.617333262e-5*(temper + 273.15)

.control
set num_threads=1
let tmax = hold/2000
let tstop = 3*hold
tran $&tmax $&tstop 0 $&tmax

* Read levels before each edge
let at_low_start = 0.99*hold
let at_high_early = 1.5*hold
let at_high = 1.99*hold
let at_low = 2.99*hold
meas tran y_low_start find v(Y) at=$&at_low_start
meas tran y_high_early find v(Y) at=$&at_high_early
meas tran y_high find v(Y) at=$&at_high
meas tran y_low find v(Y) at=$&at_low
meas tran yc_high find v(xdut.YC) at=$&at_high
meas tran yc_low find v(xdut.YC) at=$&at_low
meas tran idd_high find i(Vcell) at=$&at_high
meas tran idd_low find i(Vcell) at=$&at_low
meas tran u_t find v(thermal) at=$&at_low
meas tran vbn find v(VBN) at=$&at_low

* Refuse unsettled levels
let drift = abs(y_low - y_low_start) + abs(y_high - y_high_early)
if drift > drift_limit
  echo "Error: Y has not settled within hold, it drifts by $&drift V"
end

* Time both edges between 50% points
let output_mid = (y_high + y_low)/2
meas tran rise_s trig v(A) val=$&input_mid rise=1 targ v(Y) val=$&output_mid rise=1
meas tran fall_s trig v(A) val=$&input_mid fall=1 targ v(Y) val=$&output_mid fall=1

* Take the greater current and delay
let drift_mv = 1e3*drift
let swing_mv = 1e3*(y_high - y_low)
let swing_ut = (y_high - y_low)/u_t
let idd_na = 1e9*((idd_high + idd_low)/2 + abs(idd_high - idd_low)/2)
let delay_rise_ns = 1e9*rise_s
let delay_fall_ns = 1e9*fall_s
let delay_ns = (delay_rise_ns + delay_fall_ns)/2 + abs(delay_rise_ns - delay_fall_ns)/2
let vbn_mv = 1e3*vbn

* Take the follower's gain over the swing and its shift at both levels
let core_swing_ut = (yc_high - yc_low)/u_t
let gain = (y_high - y_low)/(yc_high - yc_low)
let shift_high_mv = 1e3*(yc_high - y_high)
let shift_low_mv = 1e3*(yc_low - y_low)
let high_drop_mv = 1e3*(vdd_corner - y_high)
print drift_mv swing_mv swing_ut idd_na delay_rise_ns delay_fall_ns delay_ns vbn_mv
print core_swing_ut gain shift_high_mv shift_low_mv high_drop_mv
.endc
.end
