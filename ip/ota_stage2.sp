.subckt ota_stage2 vdd vss inp inn out ib

* bias mirror
* gm/ID 16, 1 uA: diode on the sinking bias input
xmref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
* gm/ID 16, 2 uA: tail, 0.08 V saturation voltage for the input headroom at ss
xmtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1

* input pair
* gm/ID 18.5, 1 uA each: weak inversion keeps vsg near 0.95 V at ss and 0 C, 160 um2 for offset
* the pair sits in its own well tied to the common source
xmin n1 inp tail tail sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nf=1
xmsum mirror inn tail tail sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nf=1

* load mirror
* gm/ID 14, 1 uA each: 32 um2 for offset
xmload1 mirror mirror source1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmload2 n1 mirror source2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* load degeneration
* 200 kohm (gm*R near 2.7) divides the load's flicker noise and threshold mismatch by about 3.7.
* Without it the nfet flicker doubles the input noise at 1 kHz.
xrsa_1 source1 rsa_1 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsa_2 rsa_1 rsa_2 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsa_3 rsa_2 rsa_3 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsa_4 rsa_3 rsa_4 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsa_5 rsa_4 rsa_5 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsa_6 rsa_5 rsa_6 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsa_7 rsa_6 rsa_7 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsa_8 rsa_7 vss vss sky130_fd_pr__res_high_po_0p69 l=52
xrsb_1 source2 rsb_1 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsb_2 rsb_1 rsb_2 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsb_3 rsb_2 rsb_3 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsb_4 rsb_3 rsb_4 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsb_5 rsb_4 rsb_5 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsb_6 rsb_5 rsb_6 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsb_7 rsb_6 rsb_7 vss sky130_fd_pr__res_high_po_0p69 l=52
xrsb_8 rsb_7 vss vss sky130_fd_pr__res_high_po_0p69 l=52

* output stage
* gm/ID 14, 3 uA: source current less the 1 uA that the feedback network draws at rest
xmdrive out n1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
* gm/ID 16, 4 uA: covers the feedback current at vdd - 0.1 V with low resistors at ff
xmsource out ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1

* miller compensation
* 50 kohm, twice 1/gm of the driver, moves the zero into the left half plane near 1 MHz.
* 6 pF sets the gbw near 470 kHz.
xrz1 n1 rz vss sky130_fd_pr__res_high_po_0p69 l=52
xrz2 rz cz vss sky130_fd_pr__res_high_po_0p69 l=52
xcc out cz sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* wire loads, estimates
cw_tail tail vss 30f
cw_n1 n1 vss 10f
cw_mirror mirror vss 10f
cw_ib ib vss 10f
.ends
