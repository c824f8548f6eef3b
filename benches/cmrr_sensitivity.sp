kelsense cmrr sensitivity: common-mode gain at 50 Hz from one mismatch at a time
.include ../ip/kelsense.sp
.param ac_diff=1 ac_cm=0 ac_supply=0 electrode_offset=50m
.param state_short=0 state_reset=0 state_search=0 state_precharge=0 code=16
.include fixture_static.sp

* a netlist option, because reset in the control section restores the default gmin of 1e-12
.option gmin=1e-15

.control
set num_threads=1
op
ac lin 1 50 50
let signal = v(vout)
set signal_50 = "$&signal"
echo "signal = $&signal"

alterparam ac_diff=0
alterparam ac_cm=1
reset
op
ac lin 1 50 50
print v(vout)
alter @m.xdut.xlna.xota.xm_inp_1.msky130_fd_pr__pfet_01v8[delvto]=1m
op
ac lin 1 50 50
print v(vout)
.endc
.end
