model bench: stage 2 with the trim dac
.include @HEADER@
.include @NETLIST@

* stage 2 in run with the trim dac and the adc load, vcm held, input at vcm
vdd_s vdd_s 0 dc {vdd} ac 0
xbias_s vdd_s 0 0 vdd_s vcm_spare_s vdd_s ib_st2_s ib_dac_s bias
vvcm_s vcm_s 0 {vdd*5/18}
vin_s in_s vcm_s dc 0 ac 0
vt4 t4 0 @VDD@
vt4_b t4_b 0 0
vt3 t3 0 0
vt3_b t3_b 0 @VDD@
vt2 t2 0 0
vt2_b t2_b 0 @VDD@
vt1 t1 0 0
vt1_b t1_b 0 @VDD@
vt0 t0 0 0
vt0_b t0_b 0 @VDD@
vsearch search 0 0
vsearch_b search_b 0 @VDD@
xdac_s vdd_s 0 sum_s ib_dac_s t4 t4_b t3 t3_b t2 t2_b t1 t1_b t0 t0_b search search_b trim_dac
xst2_s vdd_s 0 in_s vcm_s sum_s vout_s ib_st2_s stage2
xadc_s vout_s 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.option gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at code 16 in run
op
let vout_rest_v = v(vout_s)
let st2_ib_a = abs(@m.xst2_s.xota.xmref.msky130_fd_pr__pfet_01v8[id])
echo "vout_rest_v = $&vout_rest_v"
echo "st2_ib_a = $&st2_ib_a"

* trim codes, with the half-step cell off and on
setplot const
let code = 0
while const.code < 32
  foreach bit 4 3 2 1 0
    let level = @VDD@*(floor(const.code/2^$bit) - 2*floor(const.code/2^($bit + 1)))
    alter vt{$bit} dc = $&level
    let level = @VDD@ - level
    alter vt{$bit}_b dc = $&level
  end
  op
  let vout = v(vout_s)
  echo "trim_off = $&const.code $&vout"
  let const.code = const.code + 1
end
alter vsearch dc = @VDD@
alter vsearch_b dc = 0
setplot const
let code = 0
while const.code < 32
  foreach bit 4 3 2 1 0
    let level = @VDD@*(floor(const.code/2^$bit) - 2*floor(const.code/2^($bit + 1)))
    alter vt{$bit} dc = $&level
    let level = @VDD@ - level
    alter vt{$bit}_b dc = $&level
  end
  op
  let vout = v(vout_s)
  echo "trim_on = $&const.code $&vout"
  let const.code = const.code + 1
end

* back to code 16 in run
alter vsearch dc = 0
alter vsearch_b dc = @VDD@
alter vt4 dc = @VDD@
alter vt4_b dc = 0
foreach bit 3 2 1 0
  alter vt{$bit} dc = 0
  alter vt{$bit}_b dc = @VDD@
end

* signal gain of stage 2 and of its amplifier open loop
alter vin_s ac = 1
ac dec 20 1 10meg
let st2_gain = mag(v(vout_s))
meas ac st2_gain_1k find st2_gain at=1k
echo "st2_gain_1k = $&st2_gain_1k"

* stage 2 input noise with the dac and its bias
noise v(vout_s) vin_s dec 20 10 5k
setplot previous
wrdata stage2_noise.txt inoise_spectrum
alter vin_s ac = 0

* supply gain at 1 kHz, vcm held
alter vdd_s ac = 1
ac lin 1 1k 1k
let st2_supply_1k = mag(v(vout_s))
echo "st2_supply_1k = $&st2_supply_1k"
.endc
.end
