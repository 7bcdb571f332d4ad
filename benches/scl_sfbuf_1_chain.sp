scl_sfbuf_1 swing and logic sense after a settled chain of scl_sfbuf_1
* Two chains of three stages from an ideal source at the library's input levels, one with A high and one
* with A low, share the fixture's bias. The last stage's outputs are read at the operating point.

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

* Drive the first stages at the library's input levels
VA_hi A_hi VSS {vdd}
VA_lo A_lo VSS {vdd-vsw}

* Chain with A high
Xh1 A_hi A_lo h1 h1_n VDD VSS VBN VBP scl_sfbuf_1
Xh2 h1 h1_n h2 h2_n VDD VSS VBN VBP scl_sfbuf_1
Xh3 h2 h2_n h3 h3_n VDD VSS VBN VBP scl_sfbuf_1

* Chain with A low
Xl1 A_lo A_hi l1 l1_n VDD VSS VBN VBP scl_sfbuf_1
Xl2 l1 l1_n l2 l2_n VDD VSS VBN VBP scl_sfbuf_1
Xl3 l2 l2_n l3 l3_n VDD VSS VBN VBP scl_sfbuf_1

* Track U_T at the simulated temperature
Bthermal thermal VSS V = 8.617333262e-5*(temper + 273.15)

.control
set num_threads=1
op
let u_t = v(thermal)

* Take the swing of each stage at Y and at Y_N, signed by the logic sense, so a wrong sense reads negative
let stage1_swing_ut = v(h1)/u_t - v(l1)/u_t
let stage2_swing_ut = v(h2)/u_t - v(l2)/u_t
let swing_y_ut = v(h3)/u_t - v(l3)/u_t
let swing_y_n_ut = v(l3_n)/u_t - v(h3_n)/u_t

* Take the smaller of the last stage's two swings
let swing_ut = (swing_y_ut lt swing_y_n_ut) * swing_y_ut + (swing_y_ut ge swing_y_n_ut) * swing_y_n_ut
let high_v = v(h3)
let low_v = v(l3)
print stage1_swing_ut stage2_swing_ut swing_y_ut swing_y_n_ut swing_ut high_v low_v
.endc
.end
