* bias start-up from supply ramps of 1 us and 100 us
.include corner.spice
.include ../../ip/bias.sp

.param ramp=1u

* supply, and reset held through the ramp
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vreset reset 0 pwl(0 0 {ramp} {vdd})
rprecharge reset precharge 1k
rprecharge_b precharge_b 0 1k

xbias vdd 0 precharge precharge_b vcm ib_lna ib_st2 ib_dac bias

* diode loads of the other blocks, ib_lna measured through vsense
vsense vdd load 0
xload_lna ib_lna ib_lna load load sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_st2 ib_st2 ib_st2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_dac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload vcm 0 0.55p

.control
set num_threads=1
save v(vdd) i(vsense)

* half of the typical 1 uA, counted from 90 % of the supply; an earlier start counts as zero
tran 20n 40u
let level = 0.9*vecmax(v(vdd))
meas tran t90 when v(vdd)=$&level cross=1
meas tran tstart when i(vsense)=0.5u cross=1
meas tran ib_end find i(vsense) at=39u
let start_fast_us = (tstart - t90)*1e6
if start_fast_us < 0
  let start_fast_us = 0
end
set start_fast = $&start_fast_us
set ib_end = $&ib_end

alterparam ramp=100u
reset
tran 50n 140u
let level = 0.9*vecmax(v(vdd))
meas tran t90 when v(vdd)=$&level cross=1
meas tran tstart when i(vsense)=0.5u cross=1
let start_slow_us = (tstart - t90)*1e6
if start_slow_us < 0
  let start_slow_us = 0
end

let start_fast_us = $start_fast
let ib_end = $ib_end
let start_us = start_fast_us
if start_slow_us > start_us
  let start_us = start_slow_us
end
print start_fast_us start_slow_us start_us ib_end
.endc
.end
