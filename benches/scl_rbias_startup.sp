scl_rbias power-up in three orders, with a slice on the rails
.param order=0 units=32 cload=10f iamp_ratio=1 share=0.01 scale={1e-8/iref} ramp={10u*scale} hold={2m*scale}
.param delay={order == 1 ? 100u : 0} vdd_ramp={order == 2 ? 10*ramp : ramp}
.csparam hold={hold}
.csparam delay={delay}
.csparam vdd_ramp={vdd_ramp}
.csparam ramp={ramp}
.csparam share={share}
.csparam i_ref={iref}

* Order 0 ramps VDD, IREF and IAMP together, order 1 starts both currents 100 us after VDD, and order 2 ramps
* VDD ten times slower than the currents. IREF and IAMP come from one generator.
Vdd VDD 0 PWL(0 0 {vdd_ramp} {vdd})
Vss VSS 0 0
Bref VREF VSS V = max(v(VDD) - {vsw}, 0)
Iref VDD IREF PWL(0 0 {delay} 0 {delay + ramp} {iref})
Iamp VDD IAMP PWL(0 0 {delay} 0 {delay + ramp} {iamp_ratio*iref})
Xbias IREF IAMP VREF VBN VBP VDD VSS scl_rbias

* Lump the slice as one scl_buf_1 whose devices are units wide, held in one state
XT1 TAIL VBN TAIL1 VSS sg13_lv_nmos w=0.5u l=5.335u m={units}
XT2 TAIL1 VBN TAIL2 VSS sg13_lv_nmos w=0.5u l=5.335u m={units}
XT3 TAIL2 VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u m={units}
X1A S_N VDD S_N1 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X1B S_N1 VDD S_N2 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X1C S_N2 VDD S_N3 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X1D S_N3 VDD TAIL VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X2A S S_LOW S1 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X2B S1 S_LOW S2 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X2C S2 S_LOW S3 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X2D S3 S_LOW TAIL VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
XL1 S VBP VDD S sg13_lv_pmos w=0.7u l=1.4u m={units}
XL2 S_N VBP VDD S_N sg13_lv_pmos w=0.7u l=1.4u m={units}
Cslice S VSS {units*cload}
Cslice_n S_N VSS {units*cload}
Bslice_low S_LOW VSS V = max(v(VDD) - {vsw}, 0)

* Feed the victim through its own source, A high
Vcell VDD VDD_cell 0
Xdut A A_N Y Y_N VDD_cell VSS VBN VBP scl_buf_1
Cload_y Y VSS {cload}
Cload_y_n Y_N VSS {cload}
BA A VSS V = v(VDD)
BA_N A_N VSS V = max(v(VDD) - {vsw}, 0)

* Track U_T at the simulated temperature
Bthermal thermal VSS V = 8.617333262e-5*(temper + 273.15)

.control
set num_threads=1
let start = max(delay + ramp, vdd_ramp)
let tstop = start + hold
let tmax = tstop/10000
tran $&tmax $&tstop 0 $&tmax

* Read the state at the end of the hold
let at_end = 0.999*tstop
meas tran vbn_end find v(VBN) at=$&at_end
meas tran vbp_end find v(VBP) at=$&at_end
meas tran y_high find v(Y) at=$&at_end
meas tran y_n_low find v(Y_N) at=$&at_end
meas tran idd find i(Vcell) at=$&at_end
meas tran u_t find v(thermal) at=$&at_end

* Time the last exit of each rail from its band about the final value, from the end of the ramps
let band_n = share*vbn_end
let band_p = share*vbp_end
let error_n = abs(v(VBN) - vbn_end) - band_n
let error_p = abs(v(VBP) - vbp_end) - band_p
let settle_s = 0
let k = 0
let points = length(time) - 1
while k < points
  if error_n[k] > 0
    let settle_s = time[k + 1]
  end
  if error_p[k] > 0
    let settle_s = time[k + 1]
  end
  let k = k + 1
end

let startup_current_err_pct = 100*(idd/i_ref - 1)
let startup_swing_ut = (y_high - y_n_low)/u_t
let late_s = settle_s - start
let startup_settle_share = (late_s + abs(late_s))/(2*hold)
let startup_vbn_mv = 1e3*vbn_end
let startup_vbp_mv = 1e3*vbp_end
print startup_current_err_pct startup_swing_ut startup_settle_share startup_vbn_mv startup_vbp_mv
.endc
.end
