scl_rbias kick of the largest slice switching at once, against a victim under the ideal fixture
.param cload=10f units=32 iamp_ratio=1 cdec_n=0 cdec_p=0 edge=10n scale={1e-8/iref} hold={2m*scale} after={0.2m*scale}
.csparam hold={hold}
.csparam after={after}
.csparam input_mid={vdd-vsw/2}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Bref VREF VSS V = v(VDD) - {vsw}
Iref VDD IREF {iref}
Iamp VDD IAMP {iamp_ratio*iref}
Xbias IREF IAMP VREF VBN VBP VDD VSS scl_rbias
Cdec_n VBN VSS {cdec_n}
Cdec_p VBP VSS {cdec_p}

* Lump the slice as one scl_buf_1 whose devices are units wide, all inputs switching at hold
XT1 TAIL VBN TAIL1 VSS sg13_lv_nmos w=0.5u l=5.335u m={units}
XT2 TAIL1 VBN TAIL2 VSS sg13_lv_nmos w=0.5u l=5.335u m={units}
XT3 TAIL2 VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u m={units}
X1A S_N S_A S_N1 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X1B S_N1 S_A S_N2 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X1C S_N2 S_A S_N3 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X1D S_N3 S_A TAIL VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X2A S S_A_N S1 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X2B S1 S_A_N S2 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X2C S2 S_A_N S3 VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
X2D S3 S_A_N TAIL VSS sg13_lv_nmos w=0.5u l=0.5u m={units}
XL1 S VBP VDD S sg13_lv_pmos w=0.7u l=1.4u m={units}
XL2 S_N VBP VDD S_N sg13_lv_pmos w=0.7u l=1.4u m={units}
Cslice S VSS {units*cload}
Cslice_n S_N VSS {units*cload}
VS_A S_A VSS PULSE({vdd-vsw} {vdd} {hold} {edge} {edge} {2*after} {4*after})
VS_A_N S_A_N VSS PULSE({vdd} {vdd-vsw} {hold} {edge} {edge} {2*after} {4*after})

* Switch the victim on the same edge
Xdut A A_N Y Y_N VDD VSS VBN VBP scl_buf_1
Cload_y Y VSS {cload}
Cload_y_n Y_N VSS {cload}
VA A VSS PULSE({vdd-vsw} {vdd} {hold} {edge} {edge} {2*after} {4*after})
VA_N A_N VSS PULSE({vdd} {vdd-vsw} {hold} {edge} {edge} {2*after} {4*after})

* Run the same victim under the ideal fixture on rails of its own
Vfx_dd fx_dd VSS {vdd}
Ifx_ref fx_dd fx_x {4*iref}
Xfx_i1a fx_x VDD fx_i1b VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i1b fx_i1b VDD fx_i1c VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i1c fx_i1c VDD fx_i1d VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i1d fx_i1d VDD fx_t1 VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_t1a fx_t1 VBN_FX fx_t1b VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t1b fx_t1b VBN_FX fx_t1c VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t1c fx_t1c VBN_FX VSS VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Bfx_ref fx_ref VSS V = v(VDD) - {vsw}
Gfx_n VSS VBN_FX fx_x fx_ref 1n
Cfx_n VBN_FX VSS 10p
Rfx_n VBN_FX VSS 1T
Xfx_l fx_r VBP_FX fx_dd fx_r sg13_lv_pmos w=0.7u l=1.4u m=4
Xfx_i2a fx_r VDD fx_i2b VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i2b fx_i2b VDD fx_i2c VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i2c fx_i2c VDD fx_i2d VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i2d fx_i2d VDD fx_t2 VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_t2a fx_t2 VBN_FX fx_t2b VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t2b fx_t2b VBN_FX fx_t2c VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t2c fx_t2c VBN_FX VSS VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Gfx_p VSS VBP_FX fx_r fx_ref 1n
Cfx_p VBP_FX VSS 10p
Rfx_p VBP_FX VSS 1T
Xref A A_N Y_REF Y_N_REF VDD VSS VBN_FX VBP_FX scl_buf_1
Cload_ref Y_REF VSS {cload}
Cload_ref_n Y_N_REF VSS {cload}

.control
set num_threads=1
let tstop = hold + after
let tmax = after/2000
tran $&tmax $&tstop 0 $&tmax

* Read the rails and both victims just before the edge
let before = 0.999*hold
meas tran vbn_before find v(VBN) at=$&before
meas tran vbp_before find v(VBP) at=$&before
meas tran y_start find v(Y) at=$&before
meas tran y_ref_start find v(Y_REF) at=$&before
let from = hold
meas tran vbn_top max v(VBN) from=$&from to=$&tstop
meas tran vbn_bottom min v(VBN) from=$&from to=$&tstop
meas tran vbp_top max v(VBP) from=$&from to=$&tstop
meas tran vbp_bottom min v(VBP) from=$&from to=$&tstop

* Read both victims at the end
let at_end = 0.999*tstop
meas tran y_end find v(Y) at=$&at_end
meas tran y_ref_end find v(Y_REF) at=$&at_end
let mid = (y_start + y_end)/2
let mid_ref = (y_ref_start + y_ref_end)/2
meas tran delay_s trig v(A) val=$&input_mid rise=1 targ v(Y) val=$&mid rise=1
meas tran delay_ref_s trig v(A) val=$&input_mid rise=1 targ v(Y_REF) val=$&mid_ref rise=1

* Take the greater excursion of each rail
let up_n = vbn_top - vbn_before
let down_n = vbn_before - vbn_bottom
let up_p = vbp_top - vbp_before
let down_p = vbp_before - vbp_bottom
let kick_vbn_mv = 1e3*((up_n + down_n)/2 + abs(up_n - down_n)/2)
let kick_vbp_mv = 1e3*((up_p + down_p)/2 + abs(up_p - down_p)/2)
let victim_swing_err_pct = 100*((y_end - y_start)/(y_ref_end - y_ref_start) - 1)
let victim_delay_err_pct = 100*(delay_s/delay_ref_s - 1)
let victim_delay_ns = 1e9*delay_s
let reference_delay_ns = 1e9*delay_ref_s
print kick_vbn_mv kick_vbp_mv victim_swing_err_pct victim_delay_err_pct victim_delay_ns reference_delay_ns
.endc
.end
