kelsense psrr: supply to output against the signal gain, referred to the input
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
ac dec 20 100 200k
let signal = mag(v(vout))
set signal_plot = $curplot
meas ac signal_1k find signal at=1k
meas ac signal_100k find signal at=100k
set signal_1k = "$&signal_1k"
set signal_100k = "$&signal_100k"

alterparam ac_diff=0
alterparam ac_supply=1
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
ac dec 20 100 200k
let supply_gain = mag(v(vout))
let vcm_gain = mag(v(xdut.vcm))
meas ac supply_1k find supply_gain at=1k
meas ac supply_100k find supply_gain at=100k
meas ac vcm_1k find vcm_gain at=1k

let psrr_1k_db = 20*log10($signal_1k/supply_1k)
let psrr_100k_db = 20*log10($signal_100k/supply_100k)
let vcm_supply_1k_db = 20*log10(vcm_1k)
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "vcm_supply_1k_db = $&vcm_supply_1k_db"

* input-referred rejection against frequency, for the datasheet
let psrr_db = 20*log10({$signal_plot}.signal/supply_gain)
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt psrr_db
.endc
.end
