# High-pass corner at the fast, hot corner

The model takes the LNA's high-pass corner as 1/(2 pi Rps Cf), with Rps the series resistance of the two feedback pseudo-resistors from their gds in the schematic's operating point. At tt_1v80_27c and ss_1v70_0c this gives 0.197 and 0.201 Hz against 0.216 and 0.209 Hz from the extracted LNA's own ac response in the same bench. At ff_1v90_70c it gives 0.141 Hz (Rps 2.4e12 ohm), while the extracted LNA shows 1.51 Hz and the schematic LNA about 1 Hz, with the gain rising to 42.6 at 10 Hz. The feedback path there is not a single pseudo-resistor: it returns through settled, which the low-pass pair and its 2.5 pF hold to the output, and that path is not in the model's equation. The model's hp_corner_hz and frozen_decay_s are therefore not valid at ff_1v90_70c. Its noise is not affected within the row, because the pseudo-resistors' share is below 0.4 uVrms at every corner and the model stays within 3.6 % of the channel's .noise.
