kelsense cmrr: common-mode against differential gain at 50 Hz
.include ../ip/kelsense.sp
.param ac_diff=1 ac_cm=0 ac_supply=0 electrode_offset=50m
.param state_short=0 state_reset=0 state_search=0 state_precharge=0 code=16
.include fixture_static.sp

* a netlist option, because reset in the control section restores the default gmin of 1e-12
.option gmin=1e-15

.control
set num_threads=1
op
let idd_op_ua = -i(vsupply)*1e6
let latch_out_v = v(xdut.cmp_raw)
let latch_outb_v = v(xdut.xcmp.outb)
let latch_split_v = abs(latch_outb_v - latch_out_v)
echo "idd_op_ua = $&idd_op_ua"
echo "latch_out_v = $&latch_out_v"
echo "latch_outb_v = $&latch_outb_v"
echo "latch_split_v = $&latch_split_v"
ac lin 3 40 60
let signal = mag(v(vout))
meas ac signal_50 find signal at=50
set signal_50 = "$&signal_50"

alterparam ac_diff=0
alterparam ac_cm=1
reset
op
let idd_op_ua = -i(vsupply)*1e6
let latch_out_v = v(xdut.cmp_raw)
let latch_outb_v = v(xdut.xcmp.outb)
let latch_split_v = abs(latch_outb_v - latch_out_v)
echo "idd_op_ua = $&idd_op_ua"
echo "latch_out_v = $&latch_out_v"
echo "latch_outb_v = $&latch_outb_v"
echo "latch_split_v = $&latch_split_v"
ac lin 3 40 60
let common = mag(v(vout))
meas ac common_50 find common at=50

let cmrr_50_db = 20*log10($signal_50/common_50)
echo "cmrr_50_db = $&cmrr_50_db"
.endc
.end
