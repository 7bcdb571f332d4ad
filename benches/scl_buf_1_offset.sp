scl_buf_1 input offset
.param points=400
.csparam points={points}
.csparam vsw_corner={vsw}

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

Xdut A A_N Y Y_N VDD VSS VBN VBP scl_buf_1

* Drive the inputs differentially around VDD - vsw/2
* VA sets half of A - A_N, and EA_N mirrors it about the common level.
Vcm CM VSS {vdd-vsw/2}
VA A CM 0
EA_N A_N CM CM A 1

.control
set num_threads=1

* Sweep the legal input range in a fixed count of steps
let half_low = -vsw_corner/2
let half_high = vsw_corner/2
let half_step = vsw_corner/points
dc VA $&half_low $&half_high $&half_step

* Find where Y equals Y_N
let y_minus_y_n = v(Y) - v(Y_N)
let sweep_points = length(y_minus_y_n)
if sweep_points ne points + 1
  echo "Error: the sweep has $&sweep_points points, not points + 1"
  quit 1
end
let crossings = 0
let before = 0
let k = 1
repeat $&points
  let negative_before = y_minus_y_n[k-1] lt 0
  let negative_after = y_minus_y_n[k] lt 0
  if negative_before ne negative_after
    let crossings = crossings + 1
    let before = k - 1
  end
  let k = k + 1
end

* Refuse a sweep without exactly one crossing
* Zero counts as positive, so a point that lands exactly on the crossing is counted once.
if crossings = 1
  let low_value = y_minus_y_n[before]
  let high_value = y_minus_y_n[before+1]
  let offset_half = half_low + half_step*(before - low_value/(high_value - low_value))
  let offset_mv = 2e3*offset_half
  let step_mv = 2e3*half_step
  print step_mv offset_mv
else
  echo "Error: Y equals Y_N $&crossings times over the legal input range"
end
.endc
.end
