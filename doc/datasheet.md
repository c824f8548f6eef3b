# kelsense datasheet

kelsense is one surface-EMG channel for a SKY130 microcontroller. The differential electrode signal is amplified by 200 (46 dB) from 20 Hz to 5 kHz and presented to the ADC around its mid-scale. A capacitive-feedback LNA with a gain of 40 is followed by a non-inverting stage of gain 5. The LNA's reference vcm is 5/18 of the supply, filtered below 1 Hz and buffered, and stage 2 restores the output to 1.8 vcm, which is vdd/2. The LNA's feedback pseudo-resistors return to a copy of its output low-passed with about 12 ms, so that they never see the signal swing. At reset release the calibration logic trims the remaining output offset with a bipolar 5-bit current DAC into stage 2's summing node, and the channel then runs with the code held.

The LNA core is drawn and every channel figure below is simulated with its extracted netlist, while the other blocks are schematic netlists with junction areas and estimated wire loads. The stability figures are the exception: their bench splits the LNA amplifier from its network and so uses the LNA's schematic. Each table names the run that made it.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | shared digital supply and ground |
| inp, inn | input | electrodes of up to 100 kohm each, AC-coupled inside | differential EMG input |
| vout | output | vdd/2 at rest | to the ADC and the comparator |
| vmid | input | vdd/2, DC | the ADC's mid-scale reference, read only by the comparator |
| cal_short, cal_reset | input | logic, active high | input short and feedback-capacitor reset |
| cal_search | input | logic, active high | half-step cell of the trim DAC, on during the search |
| vcm_precharge | input | logic, active high | charges the vcm filter while the chip is in reset |
| trim4 to trim0 | input | logic | DAC code, trim4 is the MSB; a higher code raises vout |
| cmp_clk | input | logic | comparator clock; the comparator draws no current while it is low |
| cmp_out | output | logic | high when vout is above vmid |

The complete IP adds cal_fsm (rtl/cal_fsm.sv), with clk (1 MHz) and rst_n in and cal_done out. Logic levels reach the analog blocks through sky130_fd_sc_hd buffers and inverters.

## Operating sequence

| Step | Cycles of the 1 MHz clock | What happens |
|---|---|---|
| reset | while rst_n is low | vcm_precharge is high, so the vcm filter follows the divider through 100 kohm; cal_short and cal_reset are high, so the LNA holds vcm |
| start | 16 | vcm_precharge opens, the code is 10000 with cal_search high |
| search | 5 times 16 | the comparator fires on the falling clock edge, and the trial bit is cleared when vout is above vmid; the next bit is set and settles for 14 cycles |
| release | 20 + 8 | cal_search and cal_short fall; 20 cycles later cal_reset falls on a falling clock edge and the reset switches open over about 4 us; cal_done rises 8 cycles later |
| run | | code held, cmp_clk low, cal_done high |

The 20 cycles between cal_short and cal_reset let Cin charge to the electrodes' offset through electrodes of up to 100 kohm (9.8 time constants of 100 kohm and 20.5 pF). The calibration ends 109.3 us after reset release.

## Characteristics

From the clean-clone run of `bash .ci/run` (`make check`: `signoff run signoff/kelsense.toml` and `signoff run signoff/lna.toml`) on commit 6ce0982, with the LNA extracted and the other blocks schematic; the stability rows use the LNA's schematic. A range is the spread over the 8 mismatch seeds (offset, cal_time, cmrr_50) or over the figures that one run prints (gain band, loop margins).

| Parameter | Bench | tt_1v80_27c | ss_1v70_0c | ff_1v90_70c | Limit |
|---|---|---|---|---|---|
| gain, 20 Hz to 5 kHz (dB) | ac | 45.88 to 45.98 | 45.84 to 45.98 | 45.90 to 46.26 | 45 to 47 |
| high-pass corner (Hz) | ac | 0.22 | 0.21 | 1.50 | at least 0.08 (own row) |
| input noise, 10 Hz to 5 kHz (uVrms) | noise | 3.78 | 3.90 | 3.63 | at most 6 |
| supply rejection at 1 kHz (dB) | psrr | 81.5 | 81.5 | 78.8 | at least 66 |
| the same at 1.7 and 1.9 V (dB) | psrr | 78.1, 81.9 | 81.5, 83.7 | 76.9, 78.8 | at least 66 (own row) |
| supply rejection at 100 kHz (dB) | psrr | 62.3 | 59.4 | 63.1 | at least 40 (stretch) |
| CMRR at 50 Hz (dB) | cmrr | 61.5 to 88.7 | 70.1 to 82.4 | 59.0 to 60.1 | at least 70 (stretch) |
| offset after calibration (mV) | calibration | 2.1 to 13.0 | 2.5 to 12.9 | 1.9 to 13.2 | at most 20 |
| offset with 100 kohm electrodes (mV) | calibration | 2.8 | 3.0 | 4.7 | at most 20 (own row) |
| calibration time (us) | calibration | 109.3 | 109.3 | 109.3 | at most 150 |
| supply current after calibration (uA) | calibration | 23.8 | | | at most 40 |
| tone gain after calibration (dB) | channel | 45.94 | 45.95 | 45.94 | 45 to 47 |
| phase margin in run (deg) | stability | 88.3 to 92.8 | 88.6 to 93.2 | 87.9 to 92.1 | at least 45 |
| phase margin in calibration (deg) | stability | 58.9 to 66.1 | 66.7 to 67.1 | 51.9 to 64.8 | at least 45 |
| the same with 100 kohm electrodes (deg) | stability | 53.9 to 79.2 | 64.4 to 78.9 | 46.4 to 79.4 | at least 45 (own row) |
| bias start-up after 90 % of the supply, 1.7 and 1.9 V (us) | startup | 0 to 1.23 | 0 to 2.28 | 0 to 0.68 | at most 20 |
| start-up switch current against the diode branch | startup | about 1e-17 | below 1e-19 | 1.2e-14 | at most 0.01 (own row) |
| LNA alone, closed-loop gain at 1 kHz (dB) | lna_gain | 31.97 | 31.97 | 31.96 | 31.5 to 32.5 (own row, lna.toml) |

The trim DAC's step at vout is 4.56, 4.18 and 5.18 mV at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c, its reach from mid-code -73/+68, -67/+63 and -83/+78 mV, and its half step 2.42, 2.22 and 2.74 mV (make blocks, trim_reach, schematic block benches, doc/records/blocks.txt, recorded on the first cut; those blocks are unchanged since, apart from the bias start-up). Stage 2 settles an 8-step change of the trim code to within 1.1 mV in 4.5 to 7.8 us with the ADC load (stage2_step, same record), against the 14 cycles that the search allows. The comparator decides 1 mV of alternating sign correctly within 16 ns (comparator_decision, same record).

## Crossings of the ranges

`make crossings` runs every channel bench once at the crossings that the ranges allow (benches/records.toml), with the LNA extracted and no mismatch, and records each figure with its command in doc/records/crossings.txt. Every row is met there except those listed as missed at the corners too.

| Figure | ss devices, 1.9 V, 0 C | ff devices, 1.7 V, 70 C | ss devices, low R and C | ff devices, high R and C |
|---|---|---|---|---|
| gain, 20 Hz to 5 kHz (dB) | 45.85 to 45.99 | 45.91 to 46.26 | 45.89 to 45.99 | 45.87 to 46.17 |
| input noise (uVrms) | 3.88 | 3.64 | 3.78 | 3.72 |
| supply rejection at 1 kHz (dB) | 83.7 | 76.9 | 78.8 | 81.9 |
| offset after calibration, 10 kohm electrodes (mV) | 15.9 | 17.2 | 9.5 | 10.6 |
| offset after calibration, 100 kohm electrodes (mV) | 3.5 | 3.0 | 7.3 | 3.0 |
| tone gain after calibration (dB) | 45.95 | 45.96 | 45.93 | 45.97 |
| phase margin in run, in calibration (deg) | 88.5, 63.4 | 87.9, 52.5 | 88.2, 59.4 | 88.4, 59.4 |
| bias start-up (us) | 2.28 | 0.68 | 1.65 | 3.76 |
| CMRR at 50 Hz, 8 seeds (dB, stretch) | 72.6 | 55.7 | 67.1 | 63.0 |
| supply current after calibration (uA) | 20.4 | 29.8 | 26.9 | 22.6 |

The margin while reset_gate is held partly on falls below zero at ss_1v90_0c and at ss devices with low passives (-1.1 degrees), which is part of the listed row stability_release. The block benches at the same crossings are in the same record.

## Offset before and after trim

`make mismatch` runs the calibration bench over 30 fixed seeds at each corner with the LNA extracted (doc/records/mismatch.txt). The error before trim (untrimmed_mv) is read at the end of the first 16 cycles, where mid-code with the half-step cell gives no DAC current. offset_mv is the worse of the error 20 to 30 us after calibration and the error in the settled operating point (final code held, supply at its disturbed mean, gmin 1e-15), and each seed also places a timer edge of one polarity inside the opening of cal_reset.

| Corner, 30 seeds | Before trim, mean and sigma (mV) | Before trim, worst (mV) | Final code, mean and sigma | After trim, mean and sigma (mV) | After trim, worst (mV) |
|---|---|---|---|---|---|
| tt_1v80_27c | -4.0, 5.8 | -14.7 (seed 2) | 16.4, 1.2 | 7.1, 5.2 | 19.7 (seed 17) |
| ss_1v70_0c | -3.3, 5.7 | -13.8 (seed 2) | 16.3, 1.4 | 5.9, 3.3 | 15.0 (seed 19) |
| ff_1v90_70c | -5.9, 5.8 | -16.4 (seed 2) | 16.6, 1.2 | 7.3, 5.1 | 19.0 (seed 17) |

Every seed meets the 20 mV row, but the margin is small. The largest errors are read 20 us after release and are not in the settled operating point, which stays within 5 mV: with the extracted LNA the release leaves 10 to 20 mV more on Cf than the schematic does, and that charge decays with Rps Cf (about 0.7 s at tt_1v80_27c). About half of it comes from supply disturbance reaching the LNA while the reset opens. Its path has not been found (see the failure note on the reset line's coupling).

The comparator's own input offset over the same seeds (comparator_offset bench, a bisection on single decisions from rest, schematic) has a sigma of 0.91, 0.80 and 0.89 mV at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c, with a worst of 2.5, 2.4 and 3.0 mV. Half a trim step at vout, which is also the comparator's input, is 2.42, 2.22 and 2.74 mV there (make blocks, trim_reach), so the comparator's sigma is about a third of half a step.

## Limits of the present design

These are listed in signoff/pending and are not met:

| Case | Figure | Run |
|---|---|---|
| shift of vout's mean under a full-scale 200 Hz tone (own row, at most 20 mV) | +93, +100 and +147 mV at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c, and up to 186 mV over 30 seeds at ff_1v90_70c | fullscale, extracted LNA; make mismatch |
| phase margin with reset_gate held at levels of its fall (own row, at least 45 degrees) | 8, 0.7 and 4 degrees | stability, LNA schematic |
| CMRR at 50 Hz under mismatch (stretch, at least 70 dB) | worst 61.1, 69.5 and 58.7 dB over 30 seeds | make mismatch, extracted LNA |

The full-scale shift comes from the 126 fF of the low-pass pair's well to its deep n-well, which unbalances the pair in layout (it is +7 to +12 mV on the schematic). Large EMG bursts therefore move the output's DC level by up to about 150 mV until they stop, after which it returns with the feedback time constant. The release margin is a snapshot with the switches held partly on: the release transient, which every calibration run simulates, shows no ringing. CMRR at 50 Hz is limited at ff_1v90_70c by the LNA amplifier's own common-mode rejection through its tail (doc/design_review.rst, common-mode rejection).

## Frozen reset noise

The noise on the LNA inputs at the moment cal_reset opens is held on Cin and appears at vout, where it decays with Rps Cf (about 0.7 s at tt). ngspice's devices are silent in a transient, so this term is an estimate from .noise in the reset configuration (noise bench, frozen_noise_mv, in the CI run above with the LNA extracted): about 65 uVrms between the LNA inputs over 1 Hz to 100 MHz at tt_1v80_27c, which is 14.5, 14.0 and 15.7 mVrms at vout at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c. It counts the reset loop's whole noise bandwidth and not the narrowing while the switches open slowly, so it is an upper estimate. It is not part of the offset row, because no transient can show it.

## Layout

![LNA layout](plots/lna_layout.png)

The LNA core (layout/lna.tcl, `make layout`) is 140,986 um2 with 6,964 fF of extracted wiring capacitance (signoff run signoff/lna.toml). It passes DRC and LVS, and its closed-loop gain at 1 kHz with the real bias block and stage 2 is 31.96 to 31.97 dB at the three corners.

## Curves

From `make plots` at tt_1v80_27c with the LNA extracted.

![gain](plots/gain.png) ![noise](plots/noise.png) ![calibration](plots/calibration.png)
