# Release gap too short for dry electrodes

cal_fsm waited 8 cycles between cal_short and cal_reset. Cin charges to the electrodes' offset through the electrodes with R x 20.5 pF, so at 100 kohm 1.4 % of a 50 mV offset was still on its way when the reset opened, about 140 mV at vout. The gap is now 20 cycles, 9.8 time constants at 100 kohm, and calibration ends 109.3 us after release. The own rows offset_100k (4.7 mV worst) and stability_reset_100k (46.4 degrees worst) hold the case at every corner (signoff run, CI).
