kelsense cmrr sensitivity: common-mode gain at 50 Hz from one mismatch at a time, schematic netlists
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
let signal = abs(v(vout))
set signal_50 = "$&signal"

alterparam ac_diff=0
alterparam ac_cm=1
reset
op
ac lin 1 50 50
let base = v(vout)
let base_re = real(base)
let base_im = imag(base)
set base_re = "$&base_re"
set base_im = "$&base_im"
let cmrr_systematic_db = 20*log10($signal_50/abs(base))
echo "cmrr_systematic_db = $&cmrr_systematic_db"

* each step below moves one group by one sigma of the kit's mismatch between the matched halves, so each
* figure is the cmrr that this mismatch alone would give at one sigma, the systematic part removed
* capacitors: 4.7e-3 over the root of the unit's area, 3.0e-4 a unit
* transistors: vth0 mismatch over the root of W L, 5.856 mV um for pfets and 3.356 mV um for nfets

* input capacitors, 40 units a side, 6.7e-5 between the sides: one unit moved by 40 times that
let original_0 = @c.xdut.xlna.xnetwork.xc_in_p_1.c1[capacitance]
set original_0 = "$&original_0"
let moved_0 = original_0*(1+2.7e-3)
alter @c.xdut.xlna.xnetwork.xc_in_p_1.c1[capacitance] = $&moved_0
op
ac lin 1 50 50
let change = abs(v(vout) - ($base_re + j($base_im)))
let cmrr_input_capacitors_db = 20*log10($signal_50/change)
echo "cmrr_input_capacitors_db = $&cmrr_input_capacitors_db"
alter @c.xdut.xlna.xnetwork.xc_in_p_1.c1[capacitance] = $original_0

* feedback against reference unit, 4.2e-4
let original_0 = @c.xdut.xlna.xnetwork.xc_ref.c1[capacitance]
set original_0 = "$&original_0"
let moved_0 = original_0*(1+4.2e-4)
alter @c.xdut.xlna.xnetwork.xc_ref.c1[capacitance] = $&moved_0
op
ac lin 1 50 50
let change = abs(v(vout) - ($base_re + j($base_im)))
let cmrr_feedback_capacitors_db = 20*log10($signal_50/change)
echo "cmrr_feedback_capacitors_db = $&cmrr_feedback_capacitors_db"
alter @c.xdut.xlna.xnetwork.xc_ref.c1[capacitance] = $original_0

* input pair, six 100/1 devices a side, 0.34 mV between the sides
let original_0 = @m.xdut.xlna.xota.xm_inp_1.msky130_fd_pr__pfet_01v8[delvto]
set original_0 = "$&original_0"
let moved_0 = original_0+0.34m
alter @m.xdut.xlna.xota.xm_inp_1.msky130_fd_pr__pfet_01v8[delvto] = $&moved_0
let original_1 = @m.xdut.xlna.xota.xm_inp_2.msky130_fd_pr__pfet_01v8[delvto]
set original_1 = "$&original_1"
let moved_1 = original_1+0.34m
alter @m.xdut.xlna.xota.xm_inp_2.msky130_fd_pr__pfet_01v8[delvto] = $&moved_1
let original_2 = @m.xdut.xlna.xota.xm_inp_3.msky130_fd_pr__pfet_01v8[delvto]
set original_2 = "$&original_2"
let moved_2 = original_2+0.34m
alter @m.xdut.xlna.xota.xm_inp_3.msky130_fd_pr__pfet_01v8[delvto] = $&moved_2
let original_3 = @m.xdut.xlna.xota.xm_inp_4.msky130_fd_pr__pfet_01v8[delvto]
set original_3 = "$&original_3"
let moved_3 = original_3+0.34m
alter @m.xdut.xlna.xota.xm_inp_4.msky130_fd_pr__pfet_01v8[delvto] = $&moved_3
let original_4 = @m.xdut.xlna.xota.xm_inp_5.msky130_fd_pr__pfet_01v8[delvto]
set original_4 = "$&original_4"
let moved_4 = original_4+0.34m
alter @m.xdut.xlna.xota.xm_inp_5.msky130_fd_pr__pfet_01v8[delvto] = $&moved_4
let original_5 = @m.xdut.xlna.xota.xm_inp_6.msky130_fd_pr__pfet_01v8[delvto]
set original_5 = "$&original_5"
let moved_5 = original_5+0.34m
alter @m.xdut.xlna.xota.xm_inp_6.msky130_fd_pr__pfet_01v8[delvto] = $&moved_5
op
ac lin 1 50 50
let change = abs(v(vout) - ($base_re + j($base_im)))
let cmrr_input_pair_db = 20*log10($signal_50/change)
echo "cmrr_input_pair_db = $&cmrr_input_pair_db"
alter @m.xdut.xlna.xota.xm_inp_1.msky130_fd_pr__pfet_01v8[delvto] = $original_0
alter @m.xdut.xlna.xota.xm_inp_2.msky130_fd_pr__pfet_01v8[delvto] = $original_1
alter @m.xdut.xlna.xota.xm_inp_3.msky130_fd_pr__pfet_01v8[delvto] = $original_2
alter @m.xdut.xlna.xota.xm_inp_4.msky130_fd_pr__pfet_01v8[delvto] = $original_3
alter @m.xdut.xlna.xota.xm_inp_5.msky130_fd_pr__pfet_01v8[delvto] = $original_4
alter @m.xdut.xlna.xota.xm_inp_6.msky130_fd_pr__pfet_01v8[delvto] = $original_5

* mirror load, two 8/20 devices in series a side, 0.27 mV between the sides
let original_0 = @m.xdut.xlna.xota.xn_load_o.msky130_fd_pr__nfet_01v8[delvto]
set original_0 = "$&original_0"
let moved_0 = original_0+0.27m
alter @m.xdut.xlna.xota.xn_load_o.msky130_fd_pr__nfet_01v8[delvto] = $&moved_0
let original_1 = @m.xdut.xlna.xota.xn_load_o_s.msky130_fd_pr__nfet_01v8[delvto]
set original_1 = "$&original_1"
let moved_1 = original_1+0.27m
alter @m.xdut.xlna.xota.xn_load_o_s.msky130_fd_pr__nfet_01v8[delvto] = $&moved_1
op
ac lin 1 50 50
let change = abs(v(vout) - ($base_re + j($base_im)))
let cmrr_mirror_load_db = 20*log10($signal_50/change)
echo "cmrr_mirror_load_db = $&cmrr_mirror_load_db"
alter @m.xdut.xlna.xota.xn_load_o.msky130_fd_pr__nfet_01v8[delvto] = $original_0
alter @m.xdut.xlna.xota.xn_load_o_s.msky130_fd_pr__nfet_01v8[delvto] = $original_1

* feedback against reference pseudo-resistors, two 0.5/20 devices in series a side, 1.06 mV
let original_0 = @m.xdut.xlna.xnetwork.xn_ps_ref_a.msky130_fd_pr__nfet_01v8[delvto]
set original_0 = "$&original_0"
let moved_0 = original_0+1.06m
alter @m.xdut.xlna.xnetwork.xn_ps_ref_a.msky130_fd_pr__nfet_01v8[delvto] = $&moved_0
let original_1 = @m.xdut.xlna.xnetwork.xn_ps_ref_b.msky130_fd_pr__nfet_01v8[delvto]
set original_1 = "$&original_1"
let moved_1 = original_1+1.06m
alter @m.xdut.xlna.xnetwork.xn_ps_ref_b.msky130_fd_pr__nfet_01v8[delvto] = $&moved_1
op
ac lin 1 50 50
let change = abs(v(vout) - ($base_re + j($base_im)))
let cmrr_pseudo_resistors_db = 20*log10($signal_50/change)
echo "cmrr_pseudo_resistors_db = $&cmrr_pseudo_resistors_db"
alter @m.xdut.xlna.xnetwork.xn_ps_ref_a.msky130_fd_pr__nfet_01v8[delvto] = $original_0
alter @m.xdut.xlna.xnetwork.xn_ps_ref_b.msky130_fd_pr__nfet_01v8[delvto] = $original_1
.endc
.end
