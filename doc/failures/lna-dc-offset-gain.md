# LNA offset gain from junction leakage on the inputs

With every pseudo-resistor and reset switch in one p-well at vcm, each diffusion on inv conducted to vcm, while inv itself sits at vcm plus the OTA offset. That current had to flow through the feedback pseudo-resistors, so the OTA offset reached out with a DC gain of 1 + G·Rps. At ff_1v90_70c the junctions on inv and on the middle node of the feedback pseudo-resistor conducted about 1.5e-11 S against about 3e12 ohm, a gain near 50, and the settled offset at vout was -100 to -320 mV. In the calibration testbench the operating point also carries the simulator's default gmin of 1e-12 S across every junction, which gave a gain of about 6 at tt_1v80_27c and ss_1v70_0c. A smaller junction cannot fix this within the pseudo-resistor floor of 5e11 ohm, because a minimum nfet diffusion alone conducts about 1.8e-12 S at 70 C.

The feedback pseudo-resistors and the feedback reset switch now sit in their own isolated p-well tied to out. Every junction on inv and on the middle node then lies across the feedback network instead of from inv to vcm, and the DC gain on the OTA offset is 1 at every corner and for any junction leakage. The reference side stays in the p-well at vcm, which is the same arrangement seen from its own far end. The drift of out between reset and the settled run state is below 1 uV in a block testbench at all three corners.

The junctions now set the low corner at ff_1v90_70c. The effective feedback resistance there is about 2.2e11 ohm (1.6 Hz), below the pseudo-resistor floor, on both sides. Their share of the input noise is estimated at about 1.2 uVrms, and the noise testbench reads 3.60 uVrms in total there. Note that a positive swing of out forward-biases the junctions on inv into the out well. At 70 C and 160 mV at out this conducts about 2e-11 A, which compares with the signal current through Cf at 20 Hz.
