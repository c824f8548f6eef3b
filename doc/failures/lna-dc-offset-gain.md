# LNA offset gain at high temperature (open)

The diffusions on inv are at zero bias against the vcm well, but the zero-bias conductance of a junction (Is/UT) grows about a hundredfold from 27 C to 70 C. At ff_1v90_70c the reset switch and pseudo-resistor junctions on inv conduct about 1.6e-11 S to vcm, about 40 times more than the feedback pseudo-resistor. The DC noise gain is then about 80 instead of 1, and the OTA's systematic offset of 0.57 mV appears as -46 mV at out (-54 mV with the default gmin). At tt_1v80_27c and ss_1v70_0c the output is within 0.6 mV of vcm.

The calibration sees none of this, because the DC level settles with Rps·Cf (about 1.4 s) after cal_reset is released. Until it is fixed, the drift after calibration at 70 C is the OTA offset times (1 + Rps/Rj), up to about 250 mV at vout for a 1 mV offset. The candidate fixes are a smaller reset switch diffusion on inv (W = 0.42 um would cut it about sixfold), equal drain voltages on the load mirror (n1 at 0.71 V against d1 at 0.86 V causes most of the systematic offset), and bodies of the feedback-side devices tied to out, which puts the junctions in parallel with the pseudo-resistor and takes Rps at ff_1v90_70c below 5e11 ohm.
