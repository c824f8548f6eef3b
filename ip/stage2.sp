.include ota_stage2.sp

.subckt stage2 vdd vss in vcm sum out ib
xota vdd vss in sum out ib ota_stage2

* each resistor is a chain of identical 25 kohm units (0.69 x 52 um), so gain and rest level hold by ratio

* r2, 400 kohm in 16 units
xr2_1 out r2_1 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po_0p69 l=52
xr2_16 r2_15 sum vss sky130_fd_pr__res_high_po_0p69 l=52

* r1, 125 kohm in 5 units
xr1_1 sum r1_1 vss sky130_fd_pr__res_high_po_0p69 l=52
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po_0p69 l=52
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po_0p69 l=52
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po_0p69 l=52
xr1_5 r1_4 vcm vss sky130_fd_pr__res_high_po_0p69 l=52

* r3, 500 kohm in 20 units
xr3_1 sum r3_1 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_4 r3_3 r3_4 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_5 r3_4 r3_5 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_6 r3_5 r3_6 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_7 r3_6 r3_7 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_8 r3_7 r3_8 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_9 r3_8 r3_9 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_10 r3_9 r3_10 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_11 r3_10 r3_11 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_12 r3_11 r3_12 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_13 r3_12 r3_13 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_14 r3_13 r3_14 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_15 r3_14 r3_15 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_16 r3_15 r3_16 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_17 r3_16 r3_17 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_18 r3_17 r3_18 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_19 r3_18 r3_19 vss sky130_fd_pr__res_high_po_0p69 l=52
xr3_20 r3_19 vss vss sky130_fd_pr__res_high_po_0p69 l=52
.ends
