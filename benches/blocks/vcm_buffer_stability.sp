* vcm buffer loop gain in operation and in calibration
.include corner.spice
.include ../../ip/vcm_buffer.sp

vsup vdd 0 {vdd}
vin inp 0 {vdd*5/18}
vsum sum 0 {vdd*5/18}

* operation: Cf with its wire and R1 to the stage 2 summing node
iref_run vbp_run 0 1u
xdiode_run vbp_run vbp_run vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbuf_run vdd 0 vbp_run inp inn_run out_run vcm_buffer
vloop_run inn_run out_run dc 0 ac 1
ccf_run out_run 0 0.5p
cwire_run out_run 0 50f
rr1_run out_run sum 125k

* calibration: Cin behind the reference-side reset switch
iref_cal vbp_cal 0 1u
xdiode_cal vbp_cal vbp_cal vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbuf_cal vdd 0 vbp_cal inp inn_cal out_cal vcm_buffer
vloop_cal inn_cal out_cal dc 0 ac 1
ccf_cal out_cal 0 0.5p
cwire_cal out_cal 0 50f
rr1_cal out_cal sum 125k
rswitch_cal out_cal cin_cal 2k
ccin_cal cin_cal 0 20p

.control
set num_threads=1
save v(inn_run) v(out_run) v(inn_cal) v(out_cal)
ac dec 40 1 1e8

* the injection sits in front of a gate, so -v(out)/v(inn) is the loop gain
let loop_run = -v(out_run)/v(inn_run)
let loop_cal = -v(out_cal)/v(inn_cal)
let gain_run = db(loop_run)
let gain_cal = db(loop_cal)
let phase_run = 180/pi*cph(loop_run)
let phase_cal = 180/pi*cph(loop_cal)
meas ac unity_run_hz when gain_run=0
meas ac unity_cal_hz when gain_cal=0
meas ac crossing_run find phase_run when gain_run=0
meas ac crossing_cal find phase_cal when gain_cal=0
let pm_deg = 180 + crossing_run
let pm_reset_deg = 180 + crossing_cal
print unity_run_hz pm_deg unity_cal_hz pm_reset_deg
.endc
.end
