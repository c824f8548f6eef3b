kelsense ac: differential gain of the whole channel in run, trim at mid-code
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
ac dec 20 0.01 10k
let gain = db(v(vout))
set wr_singlescale
set wr_vecnames
wrdata gain_curve.txt gain

meas ac gain_20hz_db find gain at=20
meas ac gain_1k_db find gain at=1k
meas ac gain_5k_db find gain at=5k
meas ac band_min min gain from=20 to=5k
meas ac band_max max gain from=20 to=5k
let corner_level = gain_1k_db - 3
meas ac hp_corner_hz when gain=corner_level rise=1

* the band's lowest and highest gain, both held to the row
echo "gain_db = $&band_min"
echo "gain_db = $&band_max"
.endc
.end
