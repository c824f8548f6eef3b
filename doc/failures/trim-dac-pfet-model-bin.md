# Trim DAC unit failed to simulate at ff

The PMOS unit of the trim DAC was first drawn at W/L 0.52/8, as the gm/ID table gave for 11.25 nA. At ff_1v90_70c ngspice stopped at the operating point with "Pclm is not positive" in the kit's pfet_01v8 model bin that covers W from about 0.52 to 0.55 um at L = 8 um. The unit is now 0.5 um wide, which lies in a bin that is valid at every corner, and its gm/ID is 15.8 instead of 16.
