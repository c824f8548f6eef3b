stage2 loop gain and phase margin with the adc load, by tian's double injection
.include corner.spice
.include ../../ip/ota_stage2.sp
.include ../../ip/stage2_feedback.sp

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
xota vdd vss in sum out ib ota_stage2
vprobe out top dc 0 ac 0
iprobe 0 out dc 0 ac 0
xfeedback top sum vcm vss stage2_feedback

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
