scl_sfbuf_1 maximum rate at 10 fF
.param cload=10f edge=10n periods=10 rate=1meg
* The bracket scales with IREF, because the delay scales as 1/IREF: 100 kHz to 10 MHz at 10 nA
.param rate_low={100k*(iref/10n)} rate_high={10meg*(iref/10n)} steps=8
.csparam rate_low={rate_low}
.csparam rate_high={rate_high}
.csparam steps={steps}
.csparam periods={periods}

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

Xdut A A_N Y Y_N VDD VSS VBN VBP scl_sfbuf_1
Cload_y Y VSS {cload}
Cload_y_n Y_N VSS {cload}

* Drive the inputs with a square wave
* Above 25 MHz, at the top of the 100 nA bracket, the edges shrink to a quarter of the period; no rate that passes is that fast.
.param rate_edge={min(edge, 0.25/rate)}
VA A VSS PULSE({vdd-vsw} {vdd} 0 {rate_edge} {rate_edge} {0.5/rate-rate_edge} {1/rate})
VA_N A_N VSS PULSE({vdd} {vdd-vsw} 0 {rate_edge} {rate_edge} {0.5/rate-rate_edge} {1/rate})

.control
set num_threads=1

* Take the static swing
* At the operating point Y is low and Y_N is high, and both halves of the cell are alike.
op
let static_swing = v(Y_N) - v(Y)

* Keep the search in shell variables, because each transient opens a plot of its own.
set static = $&static_swing
set low = $&rate_low
set high = $&rate_high
set stage = 0
let rounds = steps + 2

repeat $&rounds
  * Try both ends, then the middle
  let try_rate = sqrt($low*$high)
  if $stage = 0
    let try_rate = $low
  end
  if $stage = 1
    let try_rate = $high
  end
  let tstop_value = (periods + 0.25)/try_rate
  let at_high_value = (periods - 0.5)/try_rate
  let at_low_value = periods/try_rate
  let tmax_value = 1/(400*try_rate)
  set try = $&try_rate
  set tstop = $&tstop_value
  set at_high = $&at_high_value
  set at_low = $&at_low_value
  set tmax = $&tmax_value
  alterparam rate = $try
  reset
  tran $tmax $tstop 0 $tmax

  * Read Y before the last two input edges
  * Each input edge kicks Y through the gate-drain capacitance, so a peak-to-peak reading would be too large.
  meas tran y_reached_high find v(Y) at=$at_high
  meas tran y_reached_low find v(Y) at=$at_low
  let reached = (y_reached_high - y_reached_low)/$static

  * Stop on a bracket without the answer
  if $stage = 0
    if reached < 0.9
      echo "Error: Y reaches only $&reached of its static swing at rate_low = $low Hz"
      break
    end
  end
  if $stage = 1
    if reached >= 0.9
      echo "Error: Y still reaches $&reached of its static swing at rate_high = $high Hz"
      break
    end
  end

  * Narrow the bracket
  if $stage > 1
    if reached >= 0.9
      set low = $try
    else
      set high = $try
    end
  end
  let next_stage = $stage + 1
  set stage = $&next_stage
end

* Print the highest passing rate
let unfinished = steps + 2 - $stage
if unfinished = 0
  let fmax_mhz = $low/1e6
  print fmax_mhz
end
.endc
.end
