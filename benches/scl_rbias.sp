scl_rbias power-up, a victim gate's current and swing, and settling
.param cload=10f share=0.01 iamp_ratio=1 scale={1e-8/iref} ramp={10u*scale} hold={2m*scale} after={0.5m*scale}
.csparam ramp={ramp}
.csparam hold={hold}
.csparam after={after}
.csparam share={share}
.csparam i_ref={iref}

* Ramp VDD, IREF and IAMP together from zero, VREF follows VDD - vsw
Vdd VDD 0 PWL(0 0 {ramp} {vdd})
Vss VSS 0 0
Bref VREF VSS V = max(v(VDD) - {vsw}, 0)
Iref VDD IREF PWL(0 0 {ramp} {iref})
Iamp VDD IAMP PWL(0 0 {ramp} {iamp_ratio*iref})
Xbias IREF IAMP VREF VBN VBP VDD VSS scl_rbias

* Feed the victim through its own source
Vcell VDD VDD_cell 0
Xdut A A_N Y Y_N VDD_cell VSS VBN VBP scl_buf_1
Cload_y Y VSS {cload}
Cload_y_n Y_N VSS {cload}

* Hold A high until hold, then switch the victim once
VA A VSS PWL(0 0 {ramp} {vdd} {hold} {vdd} {hold + 10n} {vdd - vsw})
VA_N A_N VSS PWL(0 0 {ramp} {vdd - vsw} {hold} {vdd - vsw} {hold + 10n} {vdd})

* Track U_T at the simulated temperature
Bthermal thermal VSS V = 8.617333262e-5*(temper + 273.15)

.control
set num_threads=1
let tstop = hold + after
* Step at tstop/20000, at least twenty points in each period near either loop's crossover. The crossover
* scales with IREF as tstop does, so the step stays tied to the loops at every IREF.
let tmax = tstop/20000
tran $&tmax $&tstop 0 $&tmax

* Read the settled state before the switch
let at_static = 0.999*hold
meas tran vbn_set find v(VBN) at=$&at_static
meas tran vbp_set find v(VBP) at=$&at_static
meas tran y_high find v(Y) at=$&at_static
meas tran y_n_low find v(Y_N) at=$&at_static
meas tran idd find i(Vcell) at=$&at_static
meas tran u_t find v(thermal) at=$&at_static

* Read the state after the switch
let at_end = 0.999*tstop
meas tran vbn_end find v(VBN) at=$&at_end
meas tran vbp_end find v(VBP) at=$&at_end
meas tran y_low find v(Y) at=$&at_end
meas tran y_n_high find v(Y_N) at=$&at_end
meas tran idd_end find i(Vcell) at=$&at_end

* Time the last exit of each rail from its band about the settled value
let band_n = share*vbn_set
let band_p = share*vbp_set
let error_n = abs(v(VBN) - vbn_set) - band_n
let error_p = abs(v(VBP) - vbp_set) - band_p
let settle_n_s = 0
let settle_p_s = 0
let k = 0
let points = length(time) - 1
while k < points
  if time[k] < hold
    if error_n[k] > 0
      let settle_n_s = time[k + 1]
    end
    if error_p[k] > 0
      let settle_p_s = time[k + 1]
    end
  end
  let k = k + 1
end

let vbn_mv = 1e3*vbn_set
let vbp_mv = 1e3*vbp_set
let swing_ut = (y_high - y_n_low)/u_t
let gate_current_err_pct = 100*(idd/i_ref - 1)
let settle_us = 1e6*((settle_n_s + settle_p_s)/2 + abs(settle_n_s - settle_p_s)/2)
let switched_vbn_mv = 1e3*vbn_end
let switched_vbp_mv = 1e3*vbp_end
let switched_swing_ut = (y_n_high - y_low)/u_t
let switched_gate_current_err_pct = 100*(idd_end/i_ref - 1)
print gate_current_err_pct swing_ut vbn_mv vbp_mv settle_us
print switched_gate_current_err_pct switched_swing_ut switched_vbn_mv switched_vbp_mv
.endc
.end
