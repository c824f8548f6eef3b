# High-pass corner at the fast, hot corner

The model took the LNA's high-pass corner as 1/(2 pi Rps Cf), with Rps the series resistance of the two feedback pseudo-resistors from their gds in the schematic's operating point. At tt_1v80_27c and ss_1v70_0c this gave 0.197 and 0.201 Hz against 0.216 and 0.209 Hz from the extracted LNA's own ac response in the same bench. At ff_1v90_70c it gave 0.141 Hz (Rps 2.4e12 ohm), while the extracted LNA shows 1.51 Hz, with the gain rising to 41.7 at 10 Hz. The feedback returns through settled, which the low-pass pair and its 2.5 pF hold to the output, and that path was not in the equation.

The gain equation now has the network. From out to inv the pair (Glp), settled (Cs) and the pseudo-resistor (Gps) form the admittance Cf b/(s + z), with z = (Glp + Gps)/Cs and b = Gps Glp/(Cf Cs). The input drives inp with inn held, so the LNA is a non-inverting gain 1 + s (Cin + Cp)/(s Cf + Y) behind the reference side's first-order high-pass at rate q. The three rates are fitted to the extracted LNA's ac response below 100 Hz in the model bench (largest error 0.3, 0.4 and 0.8 % at tt, ss and ff, and the bench fails above 3 %).

| Corner (model bench, extracted LNA) | z (1/s) | b (1/s2) | q (1/s) | hp_corner_hz, model | ac.hp_corner_hz | frozen_decay_s |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 66 | 92 | 0.031 | 0.216 | 0.22 | 0.71 |
| ss_1v70_0c | 61 | 81 | 0.030 | 0.209 | 0.21 | 0.73 |
| ff_1v90_70c | 131 | 1344 | 0.28 | 1.52 | 1.50 | 0.089 |

At ff_1v90_70c b/z gives a series conductance of 4.8e-12 S and q a reference-side conductance of 6.5e-12 S, about ten times the pseudo-resistors' gds. The junctions on inv and noninv to their wells at 70 C are the likely cause, which the gds alone leave out. The frozen noise decays with the slower pole of s² + z s + b. The pseudo-resistor noise term still uses the gds, which is below 0.4 uVrms at every corner.
