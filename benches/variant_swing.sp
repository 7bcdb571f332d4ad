Sizing variants' static swing under a replica bias of their own
* Each variant biases a replica of itself: VBN holds the replica's supply current at IREF, and VBP holds its low
* output at VDD - vsw. Two more copies take the bias with A high and with A low.

Vdd VDD 0 {vdd}
Vss VSS 0 0
VA_hi A_hi VSS {vdd}
VA_lo A_lo VSS {vdd-vsw}

* Track U_T at the simulated temperature
Bthermal thermal VSS V = 8.617333262e-5*(temper + 273.15)

* scl_buf_1_min
Vmin_sense VDD min_dd 0
Xmin_rep A_hi A_lo min_ry min_ryn min_dd VSS min_vbn min_vbp scl_buf_1_min
Bmin_n VSS min_vbn I = 1e-3*({iref} - i(Vmin_sense))
Bmin_p VSS min_vbp I = 1e-3*(v(min_ryn) - v(VDD) + {vsw})
Cmin_n min_vbn VSS 10p
Cmin_p min_vbp VSS 10p
Xmin_high A_hi A_lo min_hy min_hyn VDD VSS min_vbn min_vbp scl_buf_1_min
Xmin_low A_lo A_hi min_ly min_lyn VDD VSS min_vbn min_vbp scl_buf_1_min

* scl_buf_1_max
Vmax_sense VDD max_dd 0
Xmax_rep A_hi A_lo max_ry max_ryn max_dd VSS max_vbn max_vbp scl_buf_1_max
Bmax_n VSS max_vbn I = 1e-3*({iref} - i(Vmax_sense))
Bmax_p VSS max_vbp I = 1e-3*(v(max_ryn) - v(VDD) + {vsw})
Cmax_n max_vbn VSS 10p
Cmax_p max_vbp VSS 10p
Xmax_high A_hi A_lo max_hy max_hyn VDD VSS max_vbn max_vbp scl_buf_1_max
Xmax_low A_lo A_hi max_ly max_lyn VDD VSS max_vbn max_vbp scl_buf_1_max

* scl_buf_1_wtail4
Vwtail4_sense VDD wtail4_dd 0
Xwtail4_rep A_hi A_lo wtail4_ry wtail4_ryn wtail4_dd VSS wtail4_vbn wtail4_vbp scl_buf_1_wtail4
Bwtail4_n VSS wtail4_vbn I = 1e-3*({iref} - i(Vwtail4_sense))
Bwtail4_p VSS wtail4_vbp I = 1e-3*(v(wtail4_ryn) - v(VDD) + {vsw})
Cwtail4_n wtail4_vbn VSS 10p
Cwtail4_p wtail4_vbp VSS 10p
Xwtail4_high A_hi A_lo wtail4_hy wtail4_hyn VDD VSS wtail4_vbn wtail4_vbp scl_buf_1_wtail4
Xwtail4_low A_lo A_hi wtail4_ly wtail4_lyn VDD VSS wtail4_vbn wtail4_vbp scl_buf_1_wtail4

* scl_buf_1_ltail8
Vltail8_sense VDD ltail8_dd 0
Xltail8_rep A_hi A_lo ltail8_ry ltail8_ryn ltail8_dd VSS ltail8_vbn ltail8_vbp scl_buf_1_ltail8
Bltail8_n VSS ltail8_vbn I = 1e-3*({iref} - i(Vltail8_sense))
Bltail8_p VSS ltail8_vbp I = 1e-3*(v(ltail8_ryn) - v(VDD) + {vsw})
Cltail8_n ltail8_vbn VSS 10p
Cltail8_p ltail8_vbp VSS 10p
Xltail8_high A_hi A_lo ltail8_hy ltail8_hyn VDD VSS ltail8_vbn ltail8_vbp scl_buf_1_ltail8
Xltail8_low A_lo A_hi ltail8_ly ltail8_lyn VDD VSS ltail8_vbn ltail8_vbp scl_buf_1_ltail8

* scl_buf_1_lpair8
Vlpair8_sense VDD lpair8_dd 0
Xlpair8_rep A_hi A_lo lpair8_ry lpair8_ryn lpair8_dd VSS lpair8_vbn lpair8_vbp scl_buf_1_lpair8
Blpair8_n VSS lpair8_vbn I = 1e-3*({iref} - i(Vlpair8_sense))
Blpair8_p VSS lpair8_vbp I = 1e-3*(v(lpair8_ryn) - v(VDD) + {vsw})
Clpair8_n lpair8_vbn VSS 10p
Clpair8_p lpair8_vbp VSS 10p
Xlpair8_high A_hi A_lo lpair8_hy lpair8_hyn VDD VSS lpair8_vbn lpair8_vbp scl_buf_1_lpair8
Xlpair8_low A_lo A_hi lpair8_ly lpair8_lyn VDD VSS lpair8_vbn lpair8_vbp scl_buf_1_lpair8

.control
set num_threads=1
op
let u_t = v(thermal)
* Take the smaller swing of the two states; a wrong logic sense gives a negative one
let min_high = v(min_hy) - v(min_hyn)
let min_low = v(min_lyn) - v(min_ly)
let min_swing_ut = (min_high lt min_low) * min_high/u_t + (min_high ge min_low) * min_low/u_t
let max_high = v(max_hy) - v(max_hyn)
let max_low = v(max_lyn) - v(max_ly)
let max_swing_ut = (max_high lt max_low) * max_high/u_t + (max_high ge max_low) * max_low/u_t
let wtail4_high = v(wtail4_hy) - v(wtail4_hyn)
let wtail4_low = v(wtail4_lyn) - v(wtail4_ly)
let wtail4_swing_ut = (wtail4_high lt wtail4_low) * wtail4_high/u_t + (wtail4_high ge wtail4_low) * wtail4_low/u_t
let ltail8_high = v(ltail8_hy) - v(ltail8_hyn)
let ltail8_low = v(ltail8_lyn) - v(ltail8_ly)
let ltail8_swing_ut = (ltail8_high lt ltail8_low) * ltail8_high/u_t + (ltail8_high ge ltail8_low) * ltail8_low/u_t
let lpair8_high = v(lpair8_hy) - v(lpair8_hyn)
let lpair8_low = v(lpair8_lyn) - v(lpair8_ly)
let lpair8_swing_ut = (lpair8_high lt lpair8_low) * lpair8_high/u_t + (lpair8_high ge lpair8_low) * lpair8_low/u_t
print min_swing_ut max_swing_ut wtail4_swing_ut ltail8_swing_ut lpair8_swing_ut
.endc
.end
