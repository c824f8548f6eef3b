* supply ramp from 0 V through its source impedance
* static_run holds it at the disturbed supply's mean (static_supply) for the settled operating point
vsupply supply_ramp 0 pwl(0 {static_run*static_supply} 1u {static_run*static_supply} 6u {vdd})

* cpu spikes on both clock edges and a timer square wave, no edge faster than the clock's
* the spikes need a width of 1 ps, because ngspice reads a width of 0 as the whole period
vspike_rise supply_spiked supply_ramp pulse(0 -16m 0.5u 2n 30n 1p 1u)
vspike_fall supply_cpu supply_spiked pulse(0 -8m 1u 2n 30n 1p 1u)
vtimer supply supply_cpu pulse(0 {timer_level} {timer_delay} 2n 2n 9.998u 20u)
rsupply supply vdd 2

* electrodes at mid-supply, with their offset, the tone and 10 kohm each
velectrode_cm electrode_cm 0 {vdd/2}
velectrode_n electrode_n electrode_cm 0
velectrode_diff electrode_p electrode_n sin({electrode_offset} {tone} 1k {tone_start})
relectrode_p electrode_p inp {r_electrode}
relectrode_n electrode_n inn {r_electrode}

* adc mid-scale reference without the disturbance, and sampling capacitor
vreference_mid reference_mid 0 {vdd/2}
rreference_mid reference_mid vmid 10k
creference_mid vmid 0 10p
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* 1 MHz cpu clock with 2 ns edges, reset released between clock edges
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst_n rst_n 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd})

* calibration logic, verilated, between bridges with set delays
abridge_in [cmp_out rst_n clk] [logic_cmp logic_rst_n logic_clk] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=1.2 rise_delay=1n fall_delay=1n)
afsm [logic_cmp logic_rst_n logic_clk]
+ [logic_done logic_cmp_clk logic_t4 logic_t3 logic_t2 logic_t1 logic_t0 logic_search logic_reset logic_short logic_pre]
+ cal_fsm
.model cal_fsm d_cosim simulation="$ROOT/build/cosim/cal_fsm.so" delay=1n
abridge_out [logic_done logic_cmp_clk logic_t4 logic_t3 logic_t2 logic_t1 logic_t0 logic_search logic_reset logic_short logic_pre]
+ [cal_done fsm_cmp_clk fsm_t4 fsm_t3 fsm_t2 fsm_t1 fsm_t0 fsm_search fsm_reset fsm_short fsm_pre] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* the logic, or in the settled run state the final code
bcmp_clk cmp_clk 0 v = {static_run} > 0.5 ? 0 : v(fsm_cmp_clk)
bshort cal_short 0 v = {static_run} > 0.5 ? 0 : v(fsm_short)
breset cal_reset 0 v = {static_run} > 0.5 ? 0 : v(fsm_reset)
bsearch cal_search 0 v = {static_run} > 0.5 ? 0 : v(fsm_search)
bprecharge vcm_precharge 0 v = {static_run} > 0.5 ? 0 : v(fsm_pre)
btrim4 trim4 0 v = {static_run} > 0.5 ? {vdd*final4} : v(fsm_t4)
btrim3 trim3 0 v = {static_run} > 0.5 ? {vdd*final3} : v(fsm_t3)
btrim2 trim2 0 v = {static_run} > 0.5 ? {vdd*final2} : v(fsm_t2)
btrim1 trim1 0 v = {static_run} > 0.5 ? {vdd*final1} : v(fsm_t1)
btrim0 trim0 0 v = {static_run} > 0.5 ? {vdd*final0} : v(fsm_t0)

xdut vdd 0 inp inn vout vmid cal_short cal_reset cal_search vcm_precharge
+ trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out kelsense
