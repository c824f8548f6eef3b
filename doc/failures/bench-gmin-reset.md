# gmin lost at reset

The channel testbenches first set gmin to 1e-15 S with an option command in the control section. ngspice's reset, which the testbenches call after alterparam, restores the default of 1e-12 S. The settled operating point of the calibration testbench therefore put 1e-12 S across every junction, which against the pseudo-resistors' 1e12 ohm read offsets of -28 to +11 mV at tt_1v80_27c that the circuit did not have. gmin is now a netlist option (.option gmin=1e-15), which every reset reads again.
