.subckt comparator vdd vss inp inm clk out

* equal rc on both inputs, 100 kohm and 2 pF
* the kickback of the input pair then lands on equal local capacitors and stays common mode
xr_inp_1 inp inp_r1 vss sky130_fd_pr__res_high_po_0p69 l=52
xr_inp_2 inp_r1 inp_r2 vss sky130_fd_pr__res_high_po_0p69 l=52
xr_inp_3 inp_r2 inp_r3 vss sky130_fd_pr__res_high_po_0p69 l=52
xr_inp_4 inp_r3 gate_p vss sky130_fd_pr__res_high_po_0p69 l=52
xc_inp gate_p vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xr_inm_1 inm inm_r1 vss sky130_fd_pr__res_high_po_0p69 l=52
xr_inm_2 inm_r1 inm_r2 vss sky130_fd_pr__res_high_po_0p69 l=52
xr_inm_3 inm_r2 inm_r3 vss sky130_fd_pr__res_high_po_0p69 l=52
xr_inm_4 inm_r3 gate_m vss sky130_fd_pr__res_high_po_0p69 l=52
xc_inm gate_m vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* input pair, gm/ID 18 at 10 uA each when evaluation starts, 44 um2 each for offset
* L = 2 um keeps the width, and so the gate-drain overlap that kicks the inputs while the latch regenerates, small
xn_inp dp gate_p tail vss sky130_fd_pr__nfet_01v8 w=22.0 l=2.0 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
xn_inm dm gate_m tail vss sky130_fd_pr__nfet_01v8 w=22.0 l=2.0 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58

* clocked tail, about 21 uA at gm/ID 3 when evaluation starts, none while clk is low
* it is kept long so that the pair integrates before the latch regenerates
xn_tail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.14 as=0.14 pd=1.58 ps=1.58

* regenerative latch, gm/ID 10 (n) and 8 (p) at 10 uA
xn_latch_m outm outp dp vss sky130_fd_pr__nfet_01v8 w=1.13 l=0.5 nf=1 ad=0.33 as=0.33 pd=2.84 ps=2.84
xn_latch_p outp outm dm vss sky130_fd_pr__nfet_01v8 w=1.13 l=0.5 nf=1 ad=0.33 as=0.33 pd=2.84 ps=2.84
xp_latch_m outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.62 l=0.5 nf=1 ad=0.76 as=0.76 pd=5.82 ps=5.82
xp_latch_p outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=2.62 l=0.5 nf=1 ad=0.76 as=0.76 pd=5.82 ps=5.82

* precharge while clk is low, switches
xp_pre_outm outm clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_outp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_dp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_dm dm clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equal inverters on both latch outputs, so that the load does not depend on the held state
xp_buf_m set outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_buf_m set outm vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp_buf_p reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_buf_p reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

* nor set-reset latch, logic sizes
* outm falls when inp is above inm, which sets out
xp_q_a q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_q_b out outb q_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_q_a out reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn_q_b out outb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp_qb_a qb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_qb_b outb out qb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_qb_a outb set vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn_qb_b outb out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

* wire loads, estimates
cw_outm outm vss 5f
cw_outp outp vss 5f
cw_out out vss 5f
.ends
