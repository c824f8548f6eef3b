kelsense comparator offset: a bisection on the input of single decisions from rest
.include ../ip/comparator.sp
.param input=0

* vout through an estimate of stage 2's output impedance with the adc capacitor, vmid through 10 kohm and 10 pF
* every decision starts from the operating point, so no kickback of an earlier one is left on the inputs
vsupply vdd 0 {vdd}
vout_source out_source 0 {vdd/2 + input}
rout out_source vout 1k
cout vout 0 2p
vmid_source mid_source 0 {vdd/2}
rmid mid_source vmid 10k
cmid vmid 0 10p
vclk clk 0 pulse(0 {vdd} 2u 2n 2n 0.5u 16u)
xcmp vdd 0 vout vmid clk out comparator
cload out 0 5f

.control
set num_threads=1
let low = -16m
let high = 16m
let steps = 0
let undecided = 0

* outm falls when vout is above vmid
while steps < 10
  let middle = (low + high)/2
  alterparam input = $&middle
  reset
  tran 1n 2.5u 0 10n
  meas tran outm_end find v(xcmp.outm) at=2.45u
  meas tran outp_end find v(xcmp.outp) at=2.45u
  if abs(outm_end - outp_end) lt 1.2
    let undecided = undecided + 1
  end
  if outm_end lt outp_end
    let high = middle
  else
    let low = middle
  end
  let steps = steps + 1
end

let offset_mv = (low + high)/2*1e3
if undecided = 0
  echo "offset_mv = $&offset_mv"
else
  echo "undecided decisions: $&undecided"
end
.endc
.end
