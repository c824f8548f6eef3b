model bench: lna and stage 2 amplifiers open loop, extracted and schematic lna, vcm, passive units
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/ota_lna.sp
.include @ROOT@/ip/lna_network.sp

* extracted lna in run, the channel's electrodes, vcm held, bias from its own bias block
vdd_l vdd_l 0 dc {vdd} ac 0
xbias_l vdd_l 0 0 vdd_l vcm_spare_l ib_l vdd_l vdd_l bias
vvcm_l vcm_l 0 {vdd*5/18}
velectrode_l electrode_l 0 {vdd/2}
vdiff_l electrode_p_l electrode_l dc 0 ac 0
relectrode_p_l electrode_p_l inp_l 10k noisy=0
relectrode_n_l electrode_l inn_l 10k noisy=0
* logic levels: the complements follow the supply as an inverter's output does
vshort_l short_l 0 0
vshort_b_l vdd_l short_b_l 0
vreset_l reset_l 0 0
vreset_b_l vdd_l reset_b_l 0
xlna_l vdd_l 0 inp_l inn_l vcm_l out_l ib_l short_l short_b_l reset_l reset_b_l lna
* stage 2 input and wire, an estimate
cload_l out_l 0 0.5p

* schematic amplifier open loop: dc feedback through 1e9 ohm and 1 F, so the loop is open above 1e-9 Hz
vdd_o vdd_o 0 dc {vdd}
xbias_o vdd_o 0 0 vdd_o vcm_spare_o ib_o vdd_o vdd_o bias
vin_o in_o 0 dc {vdd*5/18} ac 0
xota_o vdd_o 0 in_o fb_o out_o ib_o 0 ota_lna
rfb_o out_o fb_o 1e9 noisy=0
cfb_o fb_o 0 1
* feedback capacitor in series with cin and cp, the next stage and wire
cload_o out_o 0 1p

* the same amplifier with its reset compensation on, loaded as in reset
vdd_r vdd_r 0 dc {vdd}
xbias_r vdd_r 0 0 vdd_r vcm_spare_r ib_r vdd_r vdd_r bias
vin_r in_r 0 dc {vdd*5/18} ac 0
xota_r vdd_r 0 in_r fb_r out_r ib_r vdd_r ota_lna
rfb_r out_r fb_r 1e9 noisy=0
cfb_r fb_r 0 1
cload_r out_r 0 22p

* schematic lna in run, for the pseudo-resistors' operating point
vdd_n vdd_n 0 dc {vdd}
xbias_n vdd_n 0 0 vdd_n vcm_spare_n ib_n vdd_n vdd_n bias
vvcm_n vcm_n 0 {vdd*5/18}
velectrode_n electrode_n 0 {vdd/2}
relectrode_p_n electrode_n inp_n 10k noisy=0
relectrode_n_n electrode_n inn_n 10k noisy=0
xota_n vdd_n 0 noninv_n inv_n out_n ib_n reset_gate_n ota_lna
xnetwork_n vdd_n 0 inp_n inn_n vcm_n out_n inv_n noninv_n ib_n reset_gate_n 0 vdd_n vdd_n lna_network
cload_n out_n 0 0.5p

* amplifier open loop with its feedback network as load: the network closes the loop at dc only
vdd_a vdd_a 0 dc {vdd}
xbias_a vdd_a 0 0 vdd_a vcm_spare_a vdd_a ib_a vdd_a bias
vvcm_a vcm_a 0 {vdd*5/18}
vin_a in_a vcm_a dc 0 ac 0
xota_a vdd_a 0 in_a inn_a out_a ib_a ota_stage2
xfeedback_a out_a sum_a vcm_a 0 stage2_feedback
rdc_a sum_a inn_a 1e9 noisy=0
cac_a inn_a 0 1
xadc_a out_a 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* vcm from its own bias block, loaded by r1 to a node at its level
vdd_v vdd_v 0 dc {vdd} ac 0
xbias_v vdd_v 0 0 vdd_v vcm_v vdd_v vdd_v vdd_v bias
vload_v load_v 0 {vdd*5/18}
rload_v vcm_v load_v 125k noisy=0

* one resistor unit of the feedback network
vunit unit 0 0.4
xunit unit unit_end 0 sky130_fd_pr__res_high_po_0p69 l=52
vunit_end unit_end 0 0

* one capacitor unit of the lna, and the comparator's input capacitor
vcap cap_top 0 dc 0 ac 1
xcap cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
vcap_filter cap_filter_top 0 dc 0 ac 1
xcap_filter cap_filter_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.option gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating points, lna in run
op
let lna_rest_v = v(out_l) - v(vcm_l)
echo "lna_rest_v = $&lna_rest_v"
let ps_fb_ohm = 1/@m.xnetwork_n.xn_ps_fb_a.msky130_fd_pr__nfet_01v8[gds] + 1/@m.xnetwork_n.xn_ps_fb_b.msky130_fd_pr__nfet_01v8[gds]
let ps_ref_ohm = 1/@m.xnetwork_n.xn_ps_ref_a.msky130_fd_pr__nfet_01v8[gds] + 1/@m.xnetwork_n.xn_ps_ref_b.msky130_fd_pr__nfet_01v8[gds]
echo "ps_fb_ohm = $&ps_fb_ohm"
echo "ps_ref_ohm = $&ps_ref_ohm"
let pair_cgg_f = 6*abs(@m.xota_n.xm_inn_1.msky130_fd_pr__pfet_01v8[cgg])
echo "pair_cgg_f = $&pair_cgg_f"
let lna_ib_a = abs(@m.xota_n.xp_bias.msky130_fd_pr__pfet_01v8[id])
echo "lna_ib_a = $&lna_ib_a"
let vcm_v = v(vcm_v)
let vcm_tap_v = v(xbias_v.tap)
let vcm_filter_v = v(xbias_v.filt)
let unit_ohm = 0.4/abs(i(vunit_end))
echo "vcm_v = $&vcm_v"
echo "vcm_tap_v = $&vcm_tap_v"
echo "vcm_filter_v = $&vcm_filter_v"
echo "unit_ohm = $&unit_ohm"

* amplifier gain, open loop
alter vin_o ac = 1
alter vin_r ac = 1
alter vin_a ac = 1
ac dec 20 0.01 100meg
let ota_gain = mag(v(out_o))
let ota_reset_gain = mag(v(out_r))
meas ac ota_dc_gain find ota_gain at=0.01
* gain-bandwidth from the single-pole part of the curve, below the second pole
meas ac ota_gain_10k find ota_gain at=10k
let ota_gbw_hz = ota_gain_10k*10k
meas ac ota_reset_gbw_hz when ota_reset_gain=1 fall=1
echo "ota_dc_gain = $&ota_dc_gain"
echo "ota_gbw_hz = $&ota_gbw_hz"
echo "ota_reset_gbw_hz = $&ota_reset_gbw_hz"
let st2_ota_gain = mag(v(out_a))
meas ac st2_ota_dc_gain find st2_ota_gain at=0.01
meas ac st2_ota_gain_10k find st2_ota_gain at=10k
let st2_ota_gbw_hz = st2_ota_gain_10k*10k
echo "st2_ota_dc_gain = $&st2_ota_dc_gain"
echo "st2_ota_gbw_hz = $&st2_ota_gbw_hz"
let cap_unit_f = mag(i(vcap))/(2*pi*1e3)
meas ac cap_unit_f find cap_unit_f at=1e3
echo "cap_unit_f = $&cap_unit_f"
let cap_filter_f = mag(i(vcap_filter))/(2*pi*1e3)
meas ac cap_filter_f find cap_filter_f at=1e3
echo "cap_filter_f = $&cap_filter_f"

* amplifier input noise, open loop
noise v(out_o) vin_o dec 20 1 1meg
setplot previous
wrdata ota_noise.txt inoise_spectrum
alter vin_o ac = 0
alter vin_r ac = 0
alter vin_a ac = 0

* vcm noise
noise v(vcm_v) vdd_v dec 20 10 5k
setplot previous
wrdata vcm_noise.txt onoise_spectrum

* extracted lna, signal gain and its own noise
alter vdiff_l ac = 1
ac dec 20 0.01 1meg
let lna_gain = mag(v(out_l))
wrdata lna_response.txt v(out_l)
meas ac lna_gain_1k find lna_gain at=1k
let lna_half = lna_gain_1k/sqrt(2)
meas ac lna_hp_hz when lna_gain=lna_half rise=1
meas ac lna_lp_hz when lna_gain=lna_half fall=last
echo "lna_gain_1k = $&lna_gain_1k"
echo "lna_hp_hz = $&lna_hp_hz"
echo "lna_lp_hz = $&lna_lp_hz"
noise v(out_l) vdiff_l dec 20 10 5k
setplot previous
wrdata lna_noise.txt inoise_spectrum
alter vdiff_l ac = 0

* supply gains at 1 kHz: extracted lna with vcm held, and vcm itself
alter vdd_l ac = 1
alter vdd_v ac = 1
ac lin 1 1k 1k
let lna_supply_1k = mag(v(out_l))
let vcm_supply_1k = mag(v(vcm_v))
echo "lna_supply_1k = $&lna_supply_1k"
echo "vcm_supply_1k = $&vcm_supply_1k"
alter vdd_l ac = 0
alter vdd_v ac = 0

* extracted lna in reset, the level that the search sees
alter vshort_l dc = @VDD@
alter vshort_b_l dc = @VDD@
alter vreset_l dc = @VDD@
alter vreset_b_l dc = @VDD@
op
let lna_reset_v = v(out_l) - v(vcm_l)
echo "lna_reset_v = $&lna_reset_v"
.endc
.end
