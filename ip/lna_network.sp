.subckt lna_network vdd vss inp inn vcm out inv noninv ib reset_gate cal_short cal_short_b cal_reset_b

* input capacitors, 40 unit cells of 0.5 pF each
xc_in_n_1 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_2 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_3 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_4 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_5 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_6 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_7 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_8 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_9 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_10 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_11 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_12 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_13 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_14 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_15 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_16 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_17 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_18 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_19 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_20 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_21 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_22 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_23 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_24 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_25 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_26 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_27 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_28 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_29 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_30 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_31 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_32 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_33 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_34 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_35 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_36 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_37 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_38 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_39 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_n_40 inn inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_1 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_2 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_3 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_4 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_5 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_6 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_7 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_8 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_9 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_10 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_11 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_12 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_13 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_14 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_15 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_16 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_17 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_18 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_19 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_20 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_21 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_22 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_23 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_24 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_25 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_26 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_27 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_28 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_29 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_30 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_31 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_32 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_33 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_34 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_35 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_36 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_37 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_38 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_39 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_in_p_40 inp noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* feedback and reference capacitors, one unit cell each
xc_fb out inv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_ref vcm noninv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* pseudo-resistors, about 1.5e12 ohm each
* The feedback side returns to settled, a low-passed copy of out, so that neither its channel nor any
* junction on inv sees the output swing. Its well is tied to settled, which keeps every junction on inv
* across the feedback path, and the amplifier offset reaches out with a DC gain of 1.
* gm/ID 25 at 0 V across, no bias current
xn_ps_fb_a settled pseudo_gate ps_fb settled sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_ps_fb_b ps_fb pseudo_gate inv settled sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_ps_ref_a vcm pseudo_gate ps_ref vcm sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_ps_ref_b ps_ref pseudo_gate noninv vcm sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output low-pass, about 12 ms
* Two equal halves meet at their sources (middle) in a p-well tied to middle, with the gates held a fixed
* replica voltage above middle. The pair then conducts K tanh(V/2UT) with V from out to settled, an odd
* function, so the output swing leaves no DC across it. Each half is four devices in series for matching.
* weak inversion, K near 11 pA, a quarter of the gate replica's current
xn_lp_out_1 out lp_gate lp_out_1 middle sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_lp_out_2 lp_out_1 lp_gate lp_out_2 middle sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_lp_out_3 lp_out_2 lp_gate lp_out_3 middle sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_lp_out_4 lp_out_3 lp_gate middle middle sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_lp_settled_1 settled lp_gate lp_settled_1 middle sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_lp_settled_2 lp_settled_1 lp_gate lp_settled_2 middle sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_lp_settled_3 lp_settled_2 lp_gate lp_settled_3 middle sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_lp_settled_4 lp_settled_3 lp_gate middle middle sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2.5 pF, so that settled stays within about 9 mV of inv under a full-scale tone
xc_settled settled vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* floating gate bias of the low-pass pair
* A pfet follower and a matched pfet diode copy middle to middle_copy without drawing current from it,
* and a replica of one pair device, diode-connected on middle_copy in its own p-well, sets lp_gate.
* gm/ID 25, 174 pA
xp_lp_feed lp_feed ps_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
* gm/ID 25, 87 pA each
xp_lp_follower vss middle lp_feed lp_feed sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_lp_copy middle_copy middle_copy lp_feed lp_feed sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 24, 130 pA: takes the copy diode's current and the replica's
xn_lp_sink middle_copy ps_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gm/ID 27, 43 pA
xp_lp_gate lp_gate ps_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* gm/ID 26, 43 pA: replica
xn_lp_replica lp_gate lp_gate middle_copy middle_copy sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pseudo-resistor gate bias
* The replica carries 21 pA with its source at vcm, and the pseudo-resistors share its gate, so their
* resistance stays near UT over a fixed fraction of the ib current at every corner.
* gm/ID 9, 47 nA
xp_ps_1 ps_1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gm/ID 26, 47 nA
xn_ps_1 ps_1 ps_1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* gm/ID 24, 130 pA
xn_ps_2 ps_2 ps_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gm/ID 27, 130 pA, six units against one
xp_ps_2 ps_2 ps_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
* gm/ID 27, 21 pA
xp_ps_3 replica_drain ps_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 27, 21 pA: replica
xn_replica replica_drain pseudo_gate vcm vcm sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* The follower keeps the replica saturated. As a plain diode it would see only a few mV across it at
* ff_1v90_70c and conduct a quarter of its saturated current.
* gm/ID 31, 70 pA
xn_follower vdd replica_drain pseudo_gate vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID 25, 70 pA
xn_follower_sink_a pseudo_gate ps_1 follower_sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_follower_sink_b follower_sink ps_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pseudo_gate has a source impedance near 1e9 ohm, so it is held to vcm here to keep the pseudo-resistor
* channel from coupling out to inv across the band
xc_pseudo_gate pseudo_gate vcm sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* input short, switches with no bias current
xn_short inp cal_short inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_short inp cal_short_b inn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback reset, switches with no bias current, minimum size on inv for the least charge and junction there
* The feedback side is reset through settled, one switch in the low-pass pair's well and one in the
* well at settled, so that in run no diffusion of either sees the swing against its own well. The
* switch at out is five times wider, which keeps its pole with the settled capacitor well above the
* pole of the inv switch with Cin while reset_gate falls.
* The reference switch equals the feedback switch. With the drawn parasitics a wider one left a larger
* step at release at every corner (see the failure note on the release offset).
xn_reset_out out reset_gate settled middle sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xn_reset_fb settled reset_gate inv settled sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_reset_ref vcm reset_gate noninv vcm sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slow release of the reset switches
* cal_reset_b drives a starved inverter so that reset_gate falls over about 2.5 us. cal_reset itself is
* not needed inside the block.
* switch, no bias current
xp_release reset_gate cal_reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch, no bias current
xn_release reset_gate cal_reset_b starve vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID 26, 47 nA while reset_gate falls, none otherwise
xn_starve starve ps_1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xc_release reset_gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends
