* lna as its schematic, which the model does not read
.subckt lna vdd vss inp inn vcm out ib cal_short cal_short_b cal_reset cal_reset_b
xota vdd vss noninv inv out ib reset_gate ota_lna
xnetwork vdd vss inp inn vcm out inv noninv ib reset_gate cal_short cal_short_b cal_reset_b lna_network
.ends
