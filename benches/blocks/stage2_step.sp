stage2 step of 8 lsb from the trim current, settling to a quarter lsb with the adc load
.include corner.spice
.include ../../ip/stage2.sp

.param vcm_level={vdd*5/18}
.param step_current=90n

* supply and references
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
vground vss 0 0
vreference reference 0 dc {vcm_level}
* vcm buffer output impedance, the largest allowed
rvcm reference vcm 2.5k
vlna lna 0 dc {vcm_level}
rlna lna in 1k

* bias current, sunk by an nmos mirror as in the bias block
iref 0 bias_gate dc 1u
xmbias_diode bias_gate bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmbias_out ib bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* trim current into the summing node, up at 20 us and back at 60 us with 10 ns edges
itrim vss sum dc 0 pwl(0 0 20u 0 20.01u {step_current} 60u {step_current} 60.01u 0)
* trim dac output and wire, estimates
cdac sum vss 100f
cwire_sum sum vss 20f

xstage vdd vss in vcm sum out ib stage2

* adc sampling capacitor, comparator gate and wire (estimates for the last two)
xadc out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
ccomparator out vss 10f
cwire_out out vss 30f

.control
set num_threads=1
save v(out) v(supply) i(vsupply)
tran 10n 100u 0 20n

meas tran idd_ua avg i(vsupply) from=10u to=19u
let idd_ua = -idd_ua*1e6
meas tran out_rest find v(out) at=19.9u
meas tran out_low find v(out) at=59.9u
meas tran out_high find v(out) at=99.9u
let step_mv = (out_rest - out_low)*1e3

* fall step: last exit from the quarter-lsb band after the edge
let error_fall = abs(v(out) - out_low)
meas tran exit_fall when error_fall=1.1m fall=last from=20u to=59u
meas tran error_fall_window find error_fall at=34.01u
let settle_fall_us = (exit_fall - 20.01u)*1e6

* rise step
let error_rise = abs(v(out) - out_high)
meas tran exit_rise when error_rise=1.1m fall=last from=60u to=99u
meas tran error_rise_window find error_rise at=74.01u
let settle_rise_us = (exit_rise - 60.01u)*1e6

* worst of the two, against a quarter lsb (1.1 mV) after 14 us
let settle_us = settle_fall_us
if settle_rise_us > settle_fall_us
  let settle_us = settle_rise_us
end
let error_window_mv = error_fall_window*1e3
if error_rise_window > error_fall_window
  let error_window_mv = error_rise_window*1e3
end
meas tran supply_level find v(supply) at=19.9u
let rest_error_mv = (out_rest - supply_level/2)*1e3
print idd_ua step_mv settle_fall_us settle_rise_us settle_us error_window_mv rest_error_mv
.endc
.end
