stage2 step of 8 lsb from the trim dac, settling to a quarter lsb with the adc load
.include corner.spice
.include ../../ip/stage2.sp
.include ../../ip/trim_dac.sp
.include ../../ip/bias.sp

.param vcm_level={vdd*5/18}

* supply and references
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
vground vss 0 0
vreference reference 0 dc {vcm_level}
* vcm buffer output impedance, the largest allowed
rvcm reference vcm 2.5k
vlna lna 0 dc {vcm_level}
rlna lna in 1k

* bias currents from the bias block, its own vcm unused here
vprecharge precharge 0 0
vprecharge_b precharge_b 0 {vdd}
xbias vdd vss precharge precharge_b vcm_spare ib_lna ib ib_dac bias
xload_lna ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=4 nf=1 ad=3.05 as=3.05 pd=21.58 ps=21.58

* trim dac stepped by 8 codes, 16 to 24 at 20 us and back at 60 us, with 2 ns logic edges
vt4 t4 0 {vdd}
vt4_b t4_b 0 0
vt3 t3 0 pwl(0 0 20u 0 20.002u {vdd} 60u {vdd} 60.002u 0)
vt3_b t3_b 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 60u 0 60.002u {vdd})
vt2 t2 0 0
vt2_b t2_b 0 {vdd}
vt1 t1 0 0
vt1_b t1_b 0 {vdd}
vt0 t0 0 0
vt0_b t0_b 0 {vdd}
vsearch search 0 {vdd}
vsearch_b search_b 0 0
xdac vdd vss sum ib_dac t4 t4_b t3 t3_b t2 t2_b t1 t1_b t0 t0_b search search_b trim_dac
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
let step_mv = abs(out_rest - out_low)*1e3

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
