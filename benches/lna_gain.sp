kelsense lna gain: closed-loop gain of the LNA alone at 1 kHz, between its bias block and stage 2
.include ../ip/lna.sp
.include ../ip/bias.sp
.include ../ip/stage2.sp

* supply through its source impedance
vsupply supply 0 dc {vdd}
rsupply supply vdd 2

* electrodes at mid-supply, 10 kohm each
velectrode_cm electrode_cm 0 {vdd/2}
velectrode_diff electrode_p electrode_cm dc 0 ac 1
relectrode_p electrode_p inp 10k
relectrode_n electrode_cm inn 10k

* run state: short and reset open, vcm filter not pre-charged
vhigh high 0 {vdd}
vlow low 0 0
xbias vdd 0 low high vcm ib_lna ib_st2 ib_dac bias
xlna vdd 0 inp inn vcm lna_out ib_lna low high low high lna

* real load: stage 2 with its feedback and the adc sampling capacitor
xst2 vdd 0 lna_out vcm sum vout ib_st2 stage2
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* trim dac reference diode, which the bias block's dac output feeds in the channel
xdac_reference ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=16

* a netlist option, because reset in the control section restores the default gmin of 1e-12
.option gmin=1e-15

.control
set num_threads=1
op
print v(lna_out) v(vcm)
ac dec 10 100 10k
let gain = db(v(lna_out))
meas ac gain_1k_db find gain at=1k
echo "gain_1k_db = $&gain_1k_db"
.endc
.end
