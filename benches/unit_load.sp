scl_buf_1 as a unit load: its small-signal capacitance on VBN and on VBP
.param frequency={1e4*iref/1n}
.csparam frequency={frequency}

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

* Hold both copies in one static state, and move each rail of its own copy through a series source. The
* admittance is the current over the copy's own rail voltage, so the fixture's finite servo drops out.
VA A VSS {vdd}
VA_N A_N VSS {vdd - vsw}
Vac_n VBN VBN_N dc 0 ac 1
Xload_n A A_N Y_1 Y_N_1 VDD VSS VBN_N VBP scl_buf_1
Vac_p VBP VBP_P dc 0 ac 1
Xload_p A A_N Y_2 Y_N_2 VDD VSS VBN VBP_P scl_buf_1

.control
set num_threads=1
op
alter vac_p acmag=0
ac lin 1 $&frequency $&frequency
let c_vbn_ff = real(1e15*imag(i(vac_n)/v(VBN_N))/(2*pi*frequency))
print c_vbn_ff
alter vac_n acmag=0
alter vac_p acmag=1
ac lin 1 $&frequency $&frequency
let c_vbp_ff = real(1e15*imag(i(vac_p)/v(VBP_P))/(2*pi*frequency))
print c_vbp_ff
.endc
.end
