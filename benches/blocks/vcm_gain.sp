vcm to vout: an ac source on vcm through the lna, stage 2 and the trim dac at mid-code
.include corner.spice
.include ../../ip/lna.sp
.include ../../ip/stage2.sp
.include ../../ip/trim_dac.sp
.include ../../ip/bias.sp

* supply and bias currents; vcm comes from a source with the buffer's output impedance
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
vprecharge precharge 0 0
vprecharge_b precharge_b 0 {vdd}
xbias vdd 0 precharge precharge_b vcm_spare ib_lna ib_st2 ib_dac bias
vvcm vcm_source 0 dc {vdd*5/18} ac 1
rvcm vcm_source vcm 1k

* electrodes at mid-supply, run state, code 16
velectrode electrode 0 {vdd/2}
relectrode_p electrode inp 10k
relectrode_n electrode inn 10k
vhigh high 0 {vdd}
vlow low 0 0
xlna vdd 0 inp inn vcm lna_out ib_lna low high low high lna
xst2 vdd 0 lna_out vcm sum vout ib_st2 stage2
xdac vdd 0 sum ib_dac high low low high low high low high low high low high trim_dac
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
option gmin=1e-15
op
ac dec 10 1 10k
let gain = mag(v(vout))
meas ac vcm_gain_10 find gain at=10
meas ac vcm_gain_1k find gain at=1k
print vcm_gain_10 vcm_gain_1k
.endc
.end
