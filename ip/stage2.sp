.include ota_stage2.sp
.include stage2_feedback.sp

.subckt stage2 vdd vss in vcm sum out ib
xota vdd vss in sum out ib ota_stage2

xfeedback out sum vcm vss stage2_feedback
.ends
