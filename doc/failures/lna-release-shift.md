# LNA output shift at the release of cal_reset

After cal_reset opened, out moved by about 2 mV within 20 us in the block testbench (-1.7 mV in the channel), which is five times the budget of 0.4 mV. The reset switches were not the main cause. Halving or doubling their width changed the shift by less than 0.4 mV. The reset compensation switch inside the OTA (W = 4 um) opens on the same slowly falling gate as the reset switches. Its channel charge kicks the Miller node while the feedback reset switch still conducts weakly, and part of the resulting step at out is stored on inv.

The compensation switch is now of minimum size (W = 0.42 um, L = 0.15 um), which cut the shift to 0.4 to 0.6 mV. The remainder came from the feedback reset switch, which sends more of its charge into inv than the reference switch sends into noninv, because its other end is the OTA output rather than the stiff vcm. The reference switch is now 0.75 um wide against 0.42 um. In the block testbench the shift is 0.09, -0.10 and 0.22 mV at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c. In the channel at tt_1v80_27c it is about -0.7 mV, because the supply step that the calibration testbench places inside the opening is also held.
