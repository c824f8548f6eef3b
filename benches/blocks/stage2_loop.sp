stage2 loop gain and phase margin with the adc load, by tian's double injection
.include corner.spice
.include ../../ip/ota_stage2.sp

.param vcm_level={vdd*5/18}

* supply and references
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
vground vss 0 0
vreference reference 0 dc {vcm_level}
rvcm reference vcm 2.5k
vlna lna 0 dc {vcm_level}
rlna lna in 1k

* bias current, sunk by an nmos mirror as in the bias block
iref 0 bias_gate dc 1u
xmbias_diode bias_gate bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmbias_out ib bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* the stage with its loop broken between the ota output and r2
* the feedback network repeats the one in stage2 unit for unit, because the block has no node to break
xota vdd vss in sum out ib ota_stage2
vprobe out top dc 0 ac 0
iprobe 0 out dc 0 ac 0

* r2
xr2_1 top r2_1 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_16 r2_15 sum vss sky130_fd_pr__res_high_po_0p69 l=52

* r1
xr1_1 sum r1_1 vss sky130_fd_pr__res_high_po_0p69 l=52
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po_0p69 l=52
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po_0p69 l=52
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po_0p69 l=52
xr1_5 r1_4 vcm vss sky130_fd_pr__res_high_po_0p69 l=52

* r3
xr3_1 sum r3_1 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_4 r3_3 r3_4 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_5 r3_4 r3_5 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_6 r3_5 r3_6 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_7 r3_6 r3_7 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_8 r3_7 r3_8 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_9 r3_8 r3_9 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_10 r3_9 r3_10 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_11 r3_10 r3_11 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_12 r3_11 r3_12 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_13 r3_12 r3_13 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_14 r3_13 r3_14 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_15 r3_14 r3_15 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_16 r3_15 r3_16 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_17 r3_16 r3_17 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_18 r3_17 r3_18 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_19 r3_18 r3_19 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_20 r3_19 vss vss sky130_fd_pr__res_high_po_0p69 l=52

* trim dac output and wire, estimates
cdac sum vss 100f
cwire_sum sum vss 20f

* adc sampling capacitor, comparator gate and wire (estimates for the last two)
xadc out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
ccomparator out vss 10f
cwire_out out vss 30f

.control
set num_threads=1
save v(out) v(top) i(vprobe)
op

* voltage injection
alter @vprobe[acmag]=1
ac dec 40 10 100meg
let loop_voltage = -v(out)/v(top)

* current injection
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10 100meg
let loop_current = (1 - i(vprobe))/i(vprobe)

let loop = (ac1.loop_voltage*loop_current - 1)/(ac1.loop_voltage + loop_current + 2)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac loop_dc_db find loop_db at=10
meas ac crossover_hz when loop_db=0
meas ac phase_crossover find loop_phase at=crossover_hz
meas ac phase_180_hz when loop_phase=-180
meas ac gain_180_db find loop_db at=phase_180_hz
let pm_deg = 180 + phase_crossover
let gm_db = -gain_180_db
print loop_dc_db crossover_hz pm_deg gm_db
.endc
.end
