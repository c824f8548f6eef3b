lna loop gain in run and in reset, Middlebrook double injection at the inverting input of the OTA
.include corner.spice
.include ../../ip/ota_lna.sp
.param reset=0

* supply, reference and bias
vdd vdd 0 {vdd}
vcm_source vcm_ideal 0 {vdd*5/18}
rvcm vcm_ideal vcm 2.5k
ibias ib 0 1u

* electrodes at mid-supply
vmid mid 0 {vdd/2}
re_p mid elec_p 10k
re_n mid elec_n 10k

* calibration controls, both asserted in reset
vshort short 0 {reset*vdd}
vshort_b short_b 0 {vdd-reset*vdd}
vreset reset_gate 0 {reset*vdd}

* input short
xn_short elec_p short elec_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_short elec_p short_b elec_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* capacitor network, Cin as one cell of 40 unit areas
xc_in_n elec_n inv sky130_fd_pr__cap_mim_m3_1 w=99.84 l=99.84
xc_in_p elec_p noninv sky130_fd_pr__cap_mim_m3_1 w=99.84 l=99.84
xc_fb out inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_ref vcm noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* pseudo-resistors, gate at vcm for this test
xn_ps_fb_a out vcm ps_fb vcm sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_ps_fb_b ps_fb vcm inv vcm sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_ps_ref_a vcm vcm ps_ref vcm sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_ps_ref_b ps_ref vcm noninv vcm sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset switches
xn_reset_fb out reset_gate inv vcm sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_reset_ref vcm reset_gate noninv vcm sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wires and the load of stage 2
cw_inv inv 0 20f
cw_noninv noninv 0 20f
cload out 0 120f

* loop opened at the inverting input of the OTA
* vinject injects the voltage and carries the return current, vprobe carries the forward current
xota vdd 0 noninv inv_ota out ib reset_gate ota_lna
vinject node inv dc 0 ac 1
vprobe node inv_ota dc 0
iinject 0 node dc 0 ac 0

.control
set num_threads=1

* run
ac dec 20 10 100meg
let tv_v = -v(inv)/v(node)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 10 100meg
let ti = -ac2.i(vinject)/i(vprobe)
let tv = ac1.tv_v
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0
meas ac phase_run find loop_phase when loop_db=0
let pm_deg = 180 + phase_run

* reset, controls asserted
alterparam reset=1
reset
alter vinject ac = 1
alter iinject ac = 0
ac dec 20 10 100meg
let tv_v = -v(inv)/v(node)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 10 100meg
let ti = -ac4.i(vinject)/i(vprobe)
let tv = ac3.tv_v
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_reset_hz when loop_db=0
meas ac phase_reset find loop_phase when loop_db=0
let pm_reset_deg = 180 + phase_reset
let pm_deg = ac2.pm_deg
print pm_deg pm_reset_deg
.endc
.end
