# Supply spikes that were a DC drop

The calibration and channel testbenches drew each CPU spike as a PULSE source with a width of 0, meaning a triangle of 2 ns rise and 30 ns fall on each clock edge. ngspice reads a width of 0 as unset and uses its default, so each spike source stayed at its peak for the whole period. The supply therefore sat 24 mV below vdd with the timer square wave on top, while vmid stayed at vdd/2 of the clean supply. The calibration trimmed the resulting 11 mV at vout away, but the settled operating point, taken at the clean vdd, read an offset about 10 mV higher at every corner and seed.

The spikes now have a width of 1 ps, and the settled operating point is taken at the mean of the disturbed supply over two timer periods, which the calibration testbench measures (supply_mean, 1.8046 V at tt_1v80_27c).
