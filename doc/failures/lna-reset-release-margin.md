# LNA phase margin while the reset switch opens

The stability testbench holds reset_gate at fixed levels from vdd down to 0 V and reads the LNA loop gain at each level. With the switches fully on or fully off the margin meets the row, but in between it falls to 18 degrees at tt_1v80_27c (1.2 V), 8 degrees at ss_1v70_0c (1.15 V) and 15 degrees at ff_1v90_70c (1.1 V). The band below 45 degrees is about 0.3 V wide at every corner.

The compensation switch was suspected first, because its body is at vss and it sees a higher threshold than the feedback switch. Two trials on a copy of the design ruled it out as the main cause. With the compensation switch driven by its own gate, held fully on until the feedback switch has stopped conducting, the worst level still gave 19 degrees at tt_1v80_27c. With its body at out instead, the worst level was 35 degrees.

The dip comes from the feedback switch itself. While it is partly on, its resistance and Cin + Cp form a pole, and Cf across the switch gives a zero that lies higher by (Cin + Cf + Cp)/Cf, about 45. Somewhere in the fall the loop crosses over between that pole and zero, where the feedback factor lags by up to about 73 degrees. A single-pole amplifier then has about 17 degrees of margin, whatever its bandwidth. A fix has to narrow that pole-zero spacing while the switch opens, or add phase lead to the amplifier near 0.15 of its reset bandwidth. Neither is designed yet.

A third way was worked out by hand and not simulated. A fixed resistor Rs in series with the feedback switch would hold the pole and zero below the loop's crossover at every level of the fall, so the margin would stay near the run loop's. The zero 1/(Rs Cf) must then lie a factor of 3 below the reset crossover with the feedback factor of 1/44, about 8.7 kHz at tt_1v80_27c, which needs Rs of at least 110 Mohm. The reset would then settle with Rs (Cin + Cf + Cp), about 2.4 ms, against the 16 cycles that calibration gives it, so this way is closed as well.

The release itself is simulated in every calibration run, and the offset row is met at every corner.

Since the feedback network returns to a low-passed copy of out (see the note on the LNA output level under a full-scale tone), the reset runs through two switches with the copy's 2.5 pF between them, and the worst held level gives 8.3 degrees at tt_1v80_27c, 0.7 at ss_1v70_0c and 4.0 at ff_1v90_70c (stability bench, schematic). In the calibration run at ss_1v70_0c with the extracted LNA (seed 0) reset_gate falls from 1.35 to 1.05 V, the band below 45 degrees, in about 1 us, and the LNA output shows only the supply spikes of the clock edges, which decay within 10 ns, and no ringing. The row stability_release stays listed as missed.

## The present network

With each pseudo-resistor a single nfet and its capacitor dividers as Cf, there is no settled node between the switches, and one reset switch runs from out to inv. The held levels give 10.0 degrees at tt_1v80_27c, 12.3 at ss_1v70_0c and 8.2 at ff_1v90_70c at worst, against 60.1, 68.2 and 53.1 degrees with the switch fully on (stability bench, schematic, in the CI run of commit ef46432). With the compensation switch held on at every level of the fall, so that the reset compensation stays in while reset_gate falls, the worst level at tt_1v80_27c gave 14.5 degrees (the same bench with the amplifier's compensation gate tied to vdd, run before the bias block's output sinks were cascoded).

The analysis of the first section holds for this loop too. A held level of the switch sets a resistance R, and the feedback factor (1 + s R Cf)/(1 + s R (Cin + Cf + Cp)) lags by up to arcsin((N - 1)/(N + 1)), about 73 degrees for N = (Cin + Cf + Cp)/Cf of about 45, wherever the loop crosses over between its pole and zero. Every level from fully on to fully off moves that pair by the ratio of the switch's resistances, so some level of any continuous fall puts the pair about the crossover, whatever the amplifier's bandwidth and whenever the compensation changes. A sequence in two steps moves the dip to the second switch's fall and does not remove it from a static sweep. The margin at held levels is therefore out of reach for this topology, and the row stability_release carries out_of_reach with the three attempts above (compensation held through the fall, compensation switch body at out, series resistor).

The release itself is judged in the calibration run at every corner by two rows: release_excursion (vout within 20 mV of its level after calibration from the fall of cal_reset to 20 us after it) and release_settle (the means of vout over whole clock periods back within 2 mV of that level within 15 us of the fall). A loop that rang through the opening would fail both. On the schematic at tt_1v80_27c the excursion is 1.0 mV and vout never leaves the 2 mV band.
