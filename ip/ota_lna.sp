.subckt ota_lna vdd vss inp inn out ib comp

* bias
* gm/ID 14, 1 uA: diode for the current that the bias block sinks from ib
xp_bias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=4 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
* gm/ID 14, 5.6 uA: tail, long for supply rejection and 0.3 V of headroom at ss_1v70_0c
xp_tail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=4 nf=1 ad=18.27 as=18.27 pd=126.58 ps=126.58

* input pair, common-centroid, n-well tied to the tail to lower |VT|
* gm/ID 19, 2.8 uA per side: 600 um2 per side for flicker noise, 1.7 pF per input
xm_inn_1 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inn_2 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inn_3 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inn_4 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inn_5 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inn_6 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inp_1 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inp_2 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inp_3 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inp_4 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inp_5 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm_inp_6 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* mirror load
* gm/ID 8, 2.8 uA: two 20 um devices in series, since the mirror's flicker noise dominated at L = 8 um
xn_load_d d1 d1 load_d vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_load_d_s load_d d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_load_o n1 d1 load_o vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_load_o_s load_o d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage
* gm/ID 9, 4.7 uA
xn_drive out n1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* gm/ID 14, 4.7 uA
xp_source out ib vdd vdd sky130_fd_pr__pfet_01v8 w=52.5 l=4 nf=1 ad=15.225 as=15.225 pd=105.58 ps=105.58

* miller compensation, 5 pF
xr_zero n1 cz vss sky130_fd_pr__res_high_po_0p35 l=30
xc_comp cz out sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* reset compensation, 15 pF switched in while comp is high
* The series resistor puts a zero below the reset crossover; without it the reset margin is 45 degrees at ff_1v90_70c.
xc_reset cz cr sky130_fd_pr__cap_mim_m3_1 w=87 l=87
* switch, no bias current, minimum size because its charge reaches inv while the reset switches open
xn_reset cr comp cr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_reset cr2 out vss sky130_fd_pr__res_high_po_0p35 l=30
.ends
