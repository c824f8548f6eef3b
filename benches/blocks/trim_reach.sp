trim dac steps, reach and half step at vout through stage 2, with the bias block's currents
.include corner.spice
.include ../../ip/stage2.sp
.include ../../ip/trim_dac.sp
.include ../../ip/bias.sp

.param code=16 search_level=0

* supply, bias and the vcm that stage 2 and the lna share
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
vprecharge precharge 0 0
vprecharge_b precharge_b 0 {vdd}
xbias vdd 0 precharge precharge_b vcm ib_lna ib_st2 ib_dac bias
xload_lna ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=4 nf=1 ad=3.05 as=3.05 pd=21.58 ps=21.58
rlna vcm in 1k

* the code on the trim inputs
vt4 t4 0 {vdd*floor(code/16)}
vt4_b t4_b 0 {vdd*(1-floor(code/16))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt3_b t3_b 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt2_b t2_b 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt1_b t1_b 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt0_b t0_b 0 {vdd*(1-code+2*floor(code/2))}
vsearch search 0 {vdd*search_level}
vsearch_b search_b 0 {vdd*(1-search_level)}

xdac vdd 0 sum ib_dac t4 t4_b t3 t3_b t2 t2_b t1 t1_b t0 t0_b search search_b trim_dac
xst2 vdd 0 in vcm sum vout ib_st2 stage2
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
let outputs = vector(32)
let code = 0
let vdd_level = 0
op
let const.vdd_level = v(supply)
while const.code < 32
  foreach bit 4 3 2 1 0
    let level = vdd_level*(floor(const.code/2^$bit) - 2*floor(const.code/2^($bit + 1)))
    alter vt{$bit} = $&level
    let level = vdd_level - level
    alter vt{$bit}_b = $&level
  end
  op
  let const.outputs[const.code] = v(vout)
  let const.code = const.code + 1
end
let steps = outputs[1,31] - outputs[0,30]
let lsb_mv = (outputs[31] - outputs[0])/31*1e3
let smallest_step_mv = vecmin(steps)*1e3
let largest_step_mv = vecmax(steps)*1e3
let reach_low_mv = (outputs[0] - outputs[16])*1e3
let reach_high_mv = (outputs[31] - outputs[16])*1e3
let middle = outputs[16]
set middle = "$&middle"
print lsb_mv smallest_step_mv largest_step_mv reach_low_mv reach_high_mv

* code 16 with the half-step cell on
alter vt4 = $&vdd_level
alter vt4_b = 0
foreach bit 3 2 1 0
  alter vt{$bit} = 0
  alter vt{$bit}_b = $&vdd_level
end
alter vsearch = $&vdd_level
alter vsearch_b = 0
op
let half_step_mv = ($middle - v(vout))*1e3
print half_step_mv
.endc
.end
