* lna, extracted by Magic, shortened to three input units
.subckt lna vdd vss inp inn vcm out ib cal_short cal_short_b cal_reset cal_reset_b
X0 xota_d1 inv xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=7.25 ps=50.58 w=25 l=1
X4 inp noninv sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X5 inn inv sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X7 inv inn sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X9 inn inv sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X11 out inv sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X12 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
Cw51 inn inv 9.3e-13
Cw87 inv out 2.8e-14
Cw91 inv vss 3.2e-13
Cw96 xota_tail inv 5.9e-14
Cw101 noninv vss 3.2462e-13
.ends
