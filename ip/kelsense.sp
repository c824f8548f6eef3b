* kelsense analog top: the five blocks, the logic buffers in front of them and the estimated wires
.include bias.sp
.include lna.sp
.include stage2.sp
.include trim_dac.sp
.include comparator.sp

.subckt kelsense vdd vss inp inn vout vmid cal_short cal_reset cal_search vcm_precharge
+ trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out

* logic buffers, true and complement for each control
xbuf_short cal_short vss vss vdd vdd short sky130_fd_sc_hd__buf_1
xinv_short cal_short vss vss vdd vdd short_b sky130_fd_sc_hd__inv_1
xbuf_reset cal_reset vss vss vdd vdd reset sky130_fd_sc_hd__buf_1
xinv_reset cal_reset vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1
xbuf_search cal_search vss vss vdd vdd search sky130_fd_sc_hd__buf_1
xinv_search cal_search vss vss vdd vdd search_b sky130_fd_sc_hd__inv_1
xbuf_pre vcm_precharge vss vss vdd vdd pre sky130_fd_sc_hd__buf_1
xinv_pre vcm_precharge vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_1
xbuf_t4 trim4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
xinv_t4 trim4 vss vss vdd vdd t4_b sky130_fd_sc_hd__inv_1
xbuf_t3 trim3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
xinv_t3 trim3 vss vss vdd vdd t3_b sky130_fd_sc_hd__inv_1
xbuf_t2 trim2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xinv_t2 trim2 vss vss vdd vdd t2_b sky130_fd_sc_hd__inv_1
xbuf_t1 trim1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xinv_t1 trim1 vss vss vdd vdd t1_b sky130_fd_sc_hd__inv_1
xbuf_t0 trim0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
xinv_t0 trim0 vss vss vdd vdd t0_b sky130_fd_sc_hd__inv_1
xbuf_clk cmp_clk vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* blocks
xbias vdd vss pre pre_b vcm ib_lna ib_st2 ib_dac bias
xlna vdd vss inp inn vcm lna_out ib_lna short short_b reset reset_b lna
xst2 vdd vss lna_out vcm sum vout ib_st2 stage2
xdac vdd vss sum ib_dac t4 t4_b t3 t3_b t2 t2_b t1 t1_b t0 t0_b search search_b trim_dac
xcmp vdd vss vout vmid clk cmp_raw comparator
xbuf_out cmp_raw vss vss vdd vdd cmp_out sky130_fd_sc_hd__buf_1

* wire loads, estimates until the blocks are drawn
cw_vcm vcm vss 50f
cw_lna_out lna_out vss 20f
cw_sum sum vss 20f
cw_vout vout vss 30f
cw_ib_lna ib_lna vss 10f
cw_ib_st2 ib_st2 vss 10f
cw_ib_dac ib_dac vss 10f
.ends
