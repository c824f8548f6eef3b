comparator decision at 1 mV of overdrive of alternating sign, from stage 2's output and the reference's 10 kohm
.include corner.spice
.include ../../ip/comparator.sp

* vout through an estimate of stage 2's output impedance with the adc capacitor, vmid through 10 kohm and 10 pF
* the input changes sign between decisions, which come every 16 us as in the search, so each must undo the one before
vsupply vdd 0 {vdd}
vout_source out_source 0 pulse({vdd/2 + 1m} {vdd/2 - 1m} 16u 2n 2n 15.998u 32u)
rout out_source vout 1k
cout vout 0 2p
vmid_source mid_source 0 {vdd/2}
rmid mid_source vmid 10k
cmid vmid 0 10p
vclk clk 0 pulse(0 {vdd} 8u 2n 2n 0.5u 16u)
xcmp vdd 0 vout vmid clk out comparator
cload out 0 5f

.control
set num_threads=1
tran 1n 44u 0 20n
meas tran idle_current avg i(vsupply) from=30u to=38u
let idle_na = -idle_current*1e9
meas tran first find v(out) at=8.45u
meas tran second find v(out) at=24.45u
meas tran third find v(out) at=40.45u
let correct = (first gt 0.85)*(second lt 0.85)*(third gt 0.85)
meas tran fall_ns trig v(clk) val=0.85 rise=2 targ v(out) val=0.85 fall=last
meas tran rise_ns trig v(clk) val=0.85 rise=3 targ v(out) val=0.85 rise=last
let decision_ns = fall_ns*1e9
if rise_ns > fall_ns
  let decision_ns = rise_ns*1e9
end
print idle_na correct decision_ns
.endc
.end
