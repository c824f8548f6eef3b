.subckt vcm_buffer vdd vss vbp inp inn out

* input stage
* gm/ID 17, 0.4 uA: tail, 2 units of the reference mirror
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm/ID 18, 0.2 uA: input pair, 80 um2 each for offset and flicker noise
* the pair sits in its own n-well tied to the tail, which keeps its gate capacitance off the supply
xin_fb mirror inn tail tail sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xin_sig first inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gm/ID 22, 0.2 uA: load mirror, long for matching
xload_d mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload first mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output stage
* gm/ID 22, 1.6 uA: VGS close to the load mirror's, so the systematic offset stays near 0.2 mV
xsink out first vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* gm/ID 17, 1.6 uA: 8 units of the reference mirror
xsource out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* miller compensation with nulling resistor
* 40 kohm, above 1/gm of the sink, moves the right-half-plane zero into the left half plane
xrz first zero vss sky130_fd_pr__res_high_po_0p35 l=40
* 4 pF
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends
