# kelsense datasheet

kelsense is one surface-EMG channel for a SKY130 microcontroller. The differential electrode signal is amplified by 200 (46 dB) from 20 Hz to 5 kHz and presented to the ADC around its mid-scale. A capacitive-feedback LNA with a gain of 40 is followed by a non-inverting stage of gain 5. The LNA's reference vcm is 5/18 of the supply, filtered below 1 Hz and buffered, and stage 2 restores the output to 1.8 vcm, which is vdd/2. At reset release the calibration logic trims the remaining output offset with a bipolar 5-bit current DAC into stage 2's summing node, and the channel then runs with the code held.

Every figure in this datasheet comes from schematic netlists (with junction areas and estimated wire loads) of the named run. No layout has been drawn.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | shared digital supply and ground |
| inp, inn | input | electrodes, AC-coupled inside | differential EMG input |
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
| release | 8 + 8 | cal_search and cal_short fall; 8 cycles later cal_reset falls on a falling clock edge and the reset switches open over about 2.5 us; cal_done rises 8 cycles later |
| run | | code held, cmp_clk low, cal_done high |

The calibration ends 97.3 us after reset release.

## Characteristics

From `signoff run signoff/kelsense.toml` on schematic netlists, as `make check` runs it. A range is the spread over the 8 mismatch seeds (offset, cal_time, cmrr_50) or over the figures that one run prints (gain band, loop margins).

| Parameter | Bench | tt_1v80_27c | ss_1v70_0c | ff_1v90_70c | Limit |
|---|---|---|---|---|---|
| gain, 20 Hz to 5 kHz (dB) | ac | 45.92 to 46.07 | 45.88 to 46.07 | 45.96 to 46.07 | 45 to 47 |
| high-pass corner (Hz) | ac | 0.22 | 0.21 | 1.67 | at least 0.08 (own row) |
| input noise, 10 Hz to 5 kHz (uVrms) | noise | 3.77 | 3.90 | 3.60 | at most 6 |
| of which the LNA amplifier (uVrms) | noise | 3.75 | 3.89 | 3.58 | |
| of which the pseudo-resistors (uVrms) | noise | 0.03 | 0.02 | 0.05 | |
| supply rejection at 1 kHz (dB) | psrr | 83.3 | 83.9 | 81.0 | at least 66 |
| supply rejection at 100 kHz (dB) | psrr | 62.8 | 60.2 | 63.2 | at least 40 (stretch) |
| vcm against the supply at 1 kHz (dB) | psrr | -69.0 | -68.2 | -69.0 | |
| CMRR at 50 Hz (dB) | cmrr | 65.1 to 77.9 | 68.2 to 97.5 | 59.0 to 63.7 | at least 70 (stretch) |
| offset after calibration (mV) | calibration | 2.0 to 6.3 | 4.5 to 9.8 | 2.7 to 7.8 | at most 20 |
| calibration time (us) | calibration | 97.3 | 97.3 | 97.3 | at most 150 |
| supply current after calibration (uA) | calibration | 23.2 | | | at most 40 |
| tone gain after calibration (dB) | channel | 46.00 | 46.01 | 46.00 | 45 to 47 |
| phase margin in run (deg) | stability | 88.3 to 92.8 | 88.5 to 93.2 | 87.9 to 92.1 | at least 45 |
| phase margin in calibration (deg) | stability | 61.5 to 66.1 | 66.8 to 69.9 | 54.3 to 64.9 | at least 45 |
| bias start-up after 90 % of the supply (us) | startup | 0 to 0.62 | 1.06 to 5.60 | 0 to 0.43 | at most 20 |

The trim DAC's step at vout is 4.56, 4.18 and 5.18 mV at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c, its reach from mid-code -73/+68, -67/+63 and -83/+78 mV, and its half step 2.42, 2.22 and 2.74 mV (make blocks, trim_reach, doc/records/blocks.txt). The half step exceeds the planned 2.6 mV at ff_1v90_70c, and 3.24 mV at the crossing of ff devices with high resistors (doc/records/crossings.txt).

The comparator decides 1 mV of alternating sign correctly within 16 ns at the three corners and the four crossings, and draws 0.4 to 101 nA of leakage while its clock is low (make blocks and make crossings, comparator_decision). Its offset over seeds 1 to 8 at ss_1v70_0c lies between -1.6 and 1.1 mV (block testbench, not kept). Stage 2 settles an 8-step change of the trim code to within 1.1 mV in 4.5 to 7.8 us with the ADC load (stage2_step), against the 14 cycles that the search allows.

## Offset before and after trim

The calibration bench prints the output error before the search (untrimmed_mv, read at the end of the first 16 cycles, where mid-code with the half-step cell gives no DAC current) and after it. offset_mv is the worse of the error 10 to 20 us after calibration and the error in the settled operating point (final code held, supply at its disturbed mean, gmin 1e-15), where the leakage through the pseudo-resistors has acted. Each seed also places a timer edge of one polarity inside the opening of cal_reset.

| Corner | Before trim (mV) | Final code | After trim (mV) |
|---|---|---|---|
| tt_1v80_27c, 8 seeds | -13.2 to +0.6 | 16 to 18 | 2.0 to 6.3 |
| ss_1v70_0c, 8 seeds | -12.3 to +1.1 | 15 to 18 | 4.5 to 9.8 |
| ff_1v90_70c, 8 seeds | -15.0 to -1.2 | 16 to 18 | 2.7 to 7.8 |

## Frozen reset noise

The noise on the LNA inputs at the moment cal_reset opens is held on Cin and appears at vout, where it decays with Rps Cf (about 0.7 s at tt). ngspice's devices are silent in a transient, so this term is an estimate from .noise in the reset configuration (noise bench, frozen_noise_mv): about 70 to 75 uVrms between the LNA inputs over 1 Hz to 100 MHz, which is 15.5, 16.6 and 16.3 mVrms at vout at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c. It counts the reset loop's whole noise bandwidth and not the narrowing while the switches open slowly, so it is an upper estimate. The plan's own estimate was 5 to 12 mVrms. It is not part of the offset row, because no transient can show it.

## Curves

![gain](plots/gain.png) ![noise](plots/noise.png) ![calibration](plots/calibration.png)
