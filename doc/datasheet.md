# kelsense datasheet

kelsense is one surface-EMG channel for a SKY130 microcontroller. The differential electrode signal is amplified by 200 (46 dB) from 20 Hz to 5 kHz and presented to the ADC around its mid-scale. A capacitive-feedback LNA with a gain of 40 is followed by a non-inverting stage of gain 5. The LNA's reference vcm is 5/18 of the supply, filtered below 1 Hz and buffered, and stage 2 restores the output to 1.8 vcm, which is vdd/2. Each of the LNA's pseudo-resistors is one nfet whose gate and well sit at the capacitive midpoint of its two terminals, so its current is an odd function of the voltage across it and a full-scale signal leaves no mean current in it. The two capacitor dividers form the feedback capacitor. At reset release the calibration logic trims the remaining output offset with a bipolar 5-bit current DAC into stage 2's summing node, and the channel then runs with the code held.

The LNA core is drawn, and every channel figure below is simulated with its extracted netlist while the other blocks are schematic netlists with junction areas and estimated wire loads. The stability figures are the exception: their testbench splits the LNA amplifier from its network and so uses the LNA's schematic. The calibration logic is judged as RTL and as a routed layout, and the model takes its parameters from block simulations of the same netlists. Each table names the run that made it.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | shared digital supply and ground |
| inp, inn | input | electrodes of up to 100 kohm each, AC-coupled inside; the body (reference) electrode is held between the rails at a level free of supply ripple, and the testbenches hold it at vdd/2 from a clean source | differential EMG input |
| vout | output | vdd/2 at rest | to the ADC and the comparator |
| vmid | input | vdd/2, DC | the ADC's mid-scale reference, read only by the comparator |
| clk | input | logic, 1 MHz | clock of cal_fsm; the comparator fires on its falling edge |
| rst_n | input | logic, active low | chip reset; calibration starts when it rises |
| cal_done | output | logic, active high | the trim code is held and the channel runs |

Inside the IP, cal_fsm (rtl/cal_fsm.sv) drives the analog top (ip/kelsense.sp) through sky130_fd_sc_hd buffers and inverters:

| Net | From cal_fsm | Function |
|---|---|---|
| cal_short, cal_reset | active high | input short and feedback-capacitor reset |
| cal_search | active high | half-step cell of the trim DAC, on during the search |
| vcm_precharge | active high | charges the vcm filter while the chip is in reset |
| trim4 to trim0 | binary, trim4 is the MSB | DAC code; a higher code raises vout |
| cmp_clk | | comparator clock; the comparator draws no current while it is low |
| cmp_out | to cal_fsm | high when vout is above vmid |

## Operating sequence

| Step | Cycles of the 1 MHz clock | What happens |
|---|---|---|
| reset | while rst_n is low, at least 30 us after the supply ramp | vcm_precharge is high, so the vcm filter follows the divider through 100 kohm; cal_short and cal_reset are high, so the LNA holds vcm |
| start | 16 | vcm_precharge opens, the code is 10000 with cal_search high |
| search | 5 times 16 | the comparator fires on the falling clock edge, and the trial bit is cleared when vout is above vmid; the next bit is set and settles for 14 cycles |
| release | 20 + 8 | cal_search and cal_short fall, which also frees the pseudo-resistors' gates from their pins; 20 cycles later cal_reset falls on a falling clock edge and the reset switches' gate falls at about 0.3 V/us (80 to 20 % of the supply in about 3.5 us); cal_done rises 8 cycles later |
| run | | code held, cmp_clk low, cal_done high |

The 20 cycles between cal_short and cal_reset let Cin charge to the electrodes' offset through electrodes of up to 100 kohm (9.8 time constants of 100 kohm and 20.5 pF). The calibration ends 109.3 us after reset release (cal_time in the CI run, LNA extracted, every corner and seed).

![calibration](plots/calibration.png)

The bias starts within 3.4 us of the supply reaching 90 % of its value at every corner and at both ends of the supply (startup testbench in the CI run, LNA extracted).

## Characteristics

From the clean-clone run of `bash .ci/run` (`make check`: `signoff run signoff/kelsense.toml` and `signoff run signoff/lna.toml`) on commit ef46432. Each cell gives the spread at that corner over the figures that the run prints for the row: the 8 mismatch seeds (offset, cal_time, cmrr_50), the band (gain), the loops (stability), both supply ends (rows at 1.7 and 1.9 V) or the held levels of reset_gate (stability_release). Rows of one corner are stated at tt_1v80_27c only. The Netlist column gives the source: LNA extracted with the other blocks schematic, the schematic (the stability testbench splits the LNA amplifier from its network), the model, the RTL or the routed layout, and for the last row the extracted LNA alone.

| Row | Limit | tt_1v80_27c | ss_1v70_0c | ff_1v90_70c | Netlist |
|---|---|---|---|---|---|
| Gain from 20 Hz to 5 kHz (dB) | 45 to 47 | 45.78 to 45.85 | 45.75 to 45.86 | 45.8 to 45.88 | LNA extracted, other blocks schematic |
| Input-referred noise from 10 Hz to 5 kHz, electrode noise excluded (uVrms) | at most 6 | 3.781 | 3.897 | 3.631 | LNA extracted, other blocks schematic |
| Input-referred supply rejection at 1 kHz (dB) | at least 66 | 93.98 | 90.86 | 93.08 | LNA extracted, other blocks schematic |
| Output offset from mid-scale after calibration, worst mismatch sample (mV) | at most 20 | 0.07465 to 4.776 | 1.342 to 4.69 | 1.237 to 7.681 | LNA extracted, other blocks schematic |
| Calibration done after reset release, 1 MHz clock (us) | at most 150 | 109.3 | 109.3 | 109.3 | LNA extracted, other blocks schematic |
| Supply current after calibration (uA) | at most 40 | 24.15 |  |  | LNA extracted, other blocks schematic |
| Tone gain after self-calibration, whole channel with its logic, typical corner (dB) | 45 to 47 | 45.88 |  |  | LNA extracted, other blocks schematic |
| Tone gain after self-calibration, whole channel with its logic (dB) | 45 to 47 | 45.88 | 45.89 | 45.87 | LNA extracted, other blocks schematic |
| Phase margin in calibration: the LNA amplifier at unity feedback in reset, and the vcm buffer at its calibration load (deg) | at least 45 | 60.12 to 66.64 | 67.47 to 68.19 | 53.07 to 65.42 | schematic |
| Phase margin of every feedback amplifier in normal operation (deg) | at least 45 | 88.4 to 92.59 | 88.65 to 93.03 | 88.05 to 91.9 | schematic |
| Bias start-up after the supply reaches 90 % of its value (us) | at most 20 | 0 to 1.352 | 1.46 to 3.422 | 0 to 0.7821 | LNA extracted, other blocks schematic |
| Model integrated noise against the transistors (%) | at most 15 | 4.209 | 4.259 | 5.736 | model, from block runs with the LNA extracted |
| Calibration logic, self-checking bench failures | at most 0 | 0 |  |  | RTL (Verilator and Icarus) |
| Calibration logic, unknown outputs after reset in Icarus | at most 0 | 0 |  |  | RTL (Verilator and Icarus) |
| Calibration logic, routing violations after the stock flow | at most 0 | 0 |  |  | routed layout (OpenROAD, sky130_fd_sc_hd) |
| Calibration logic, worst setup slack at the slow and fast corners, 5 % derate (ns) | at least 0 | 297.4 |  |  | routed layout (OpenROAD, sky130_fd_sc_hd) |
| Calibration logic, worst hold slack at the slow and fast corners, 5 % derate (ns) | at least 0 | 0.1803 |  |  | routed layout (OpenROAD, sky130_fd_sc_hd) |
| CMRR at 50 Hz under mismatch (dB) | at least 70 (stretch) | 66.68 to 67.92 | 70.24 to 71.83 | 59.11 to 60.52 | LNA extracted, other blocks schematic |
| Input-referred supply rejection at 100 kHz (dB) | at least 40 (stretch) | 70.97 | 67.99 | 71.31 | LNA extracted, other blocks schematic |
| Input-referred noise from 10 Hz to 5 kHz with the pseudo-resistors' thermal noise added as an estimate from the high-pass corner (uVrms) | at most 6 | 3.819 | 3.934 | 3.743 | LNA extracted, other blocks schematic |
| Bias start-up after the supply reaches 90 % of its value, at both ends of the supply (us) | at most 20 | 0 to 2.172 | 0 to 3.422 | 0 to 1.192 | LNA extracted, other blocks schematic |
| Start-up switch current once the reference runs, as a share of the beta multiplier's diode branch | at most 0.01 | 7.644e-18 to 9.618e-18 | 9.041e-21 to 1.996e-20 | 9.077e-15 to 1.071e-14 | LNA extracted, other blocks schematic |
| Input-referred supply rejection at 1 kHz, at both ends of the supply (dB) | at least 66 | 90.78 to 96.48 | 90.86 to 97.91 | 88.36 to 93.08 | LNA extracted, other blocks schematic |
| Difference between the comparator's latch outputs in the operating point of the ac bench (V) | at least 1.5 | 1.8 | 1.7 | 1.9 | LNA extracted, other blocks schematic |
| Difference between the comparator's latch outputs in the operating points of the noise bench (V) | at least 1.5 | 1.8 | 1.7 | 1.9 | LNA extracted, other blocks schematic |
| Difference between the comparator's latch outputs in the operating points of the psrr bench (V) | at least 1.5 | 1.8 | 1.7 | 1.9 | LNA extracted, other blocks schematic |
| Difference between the comparator's latch outputs in the operating points of the cmrr bench (V) | at least 1.5 | 1.8 | 1.7 | 1.9 | LNA extracted, other blocks schematic |
| High-pass corner of the LNA, no lower than 1/(2 pi 2 s), so that Rps Cf stays under 2 s (Hz) | at least 0.08 | 0.4305 | 0.4827 | 1.104 | LNA extracted, other blocks schematic |
| Output offset from mid-scale after calibration, electrodes of 100 kohm each (mV) | at most 20 | 2.79 | 3.004 | 1.952 | LNA extracted, other blocks schematic |
| Output offset from mid-scale after calibration, a rising or falling timer edge placed from 3 us before to 2.5 us after the clock edge that opens cal_reset, nominal devices (mV) | at most 20 | 1.764 to 7.016 | 1.283 to 6.852 | 1.976 to 5.413 | LNA extracted, other blocks schematic |
| Shift of the output's mean under a full-scale 200 Hz tone, the last four periods of 3.5 s against four before the tone (mV) | -20 to 20 | -0.9331 | -0.6437 | -1.433 | LNA extracted, other blocks schematic |
| Phase margin of the LNA amplifier in reset with reset_gate held at each level of its fall (deg) | at least 45 | 10.02 to 87.91 | 12.3 to 88.4 | 8.191 to 87.48 | schematic |
| Fall of the LNA's reset_gate from 80 to 20 % of the supply when cal_reset opens (V/us) | 0.2 to 0.4 | 0.3016 | 0.2854 | 0.326 | LNA extracted, other blocks schematic |
| Largest excursion of vout from its level after calibration, from the fall of cal_reset to 20 us after it (mV) | at most 20 | 5.006 | 2.384 | 4.89 | LNA extracted, other blocks schematic |
| Time from the fall of cal_reset after which vout's means over whole clock periods stay within 2 mV of its level after calibration (us) | at most 15 | 7 | 2 | 5 | LNA extracted, other blocks schematic |
| Phase margin in calibration with electrodes of 100 kohm each (deg) | at least 45 | 56.41 to 79.69 | 66.56 to 79.55 | 49.24 to 79.75 | schematic |
| What is left of a charge kick on vcm from 9 to 11 s after it, against 1.5 to 3.5 s after it, RMS, whole channel in run | at most 0.5 | 0.313 | 0.1506 | 0.3004 | LNA extracted, other blocks schematic |
| Model: share of 20,000 seeded mismatch draws whose offset after the trim is within 20 mV, with the comparator's offset, the DAC's step errors and the release step of a timer edge anywhere in its span; as a transient simulation shows it, the devices without noise (%) | at least 99 | 100 | 100 | 100 | model, from block runs with the LNA extracted |
| Model: cal_yield with the frozen reset noise added to each draw's released offset; the noise is an upper estimate from the reset loop and decays with the feedback time constant (%) | at least 99 (stretch) | 99.59 | 99.8 | 99.54 | model, from block runs with the LNA extracted |
| Model: largest step of the trim DAC between adjacent codes at vout, from the block simulation (mV) | at most 6 | 4.53 | 4.175 | 5.13 | model, from block runs with the LNA extracted |
| Model: smallest step of the trim DAC between adjacent codes at vout, negative where it is not monotonic (mV) | at least 0 | 4.456 | 4.111 | 5.055 | model, from block runs with the LNA extracted |
| LNA closed-loop gain at 1 kHz, electrode resistors, bias block and stage 2 with the ADC load (dB) | 31.5 to 32.5 | 31.87 | 31.88 | 31.86 | extracted |

The supply-rejection rows are measured with the body electrode held at vdd/2 from a clean source, so the supply's ripple reaches the channel through vdd alone.

The trim DAC's step at vout is 4.46 to 4.53, 4.11 to 4.18 and 5.06 to 5.13 mV at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c between any two adjacent codes (model bench of the CI run, the schematic DAC simulated at all 32 codes into stage 2), and its half step 2.40, 2.21 and 2.71 mV. Its reach from mid-code is -73/+68, -67/+63 and -83/+78 mV, and stage 2 settles an 8-step change of the code to within 1.1 mV in 4.5 to 7.8 us with the ADC load (make blocks, doc/records/blocks.txt, schematic block testbenches recorded on the first cut and not rerun since the bias block's start-up and output sinks were changed).

## Offset before and after trim

The calibration testbench (benches/calibration.sp) powers the channel up with the supply disturbed by spikes on both clock edges and a 10 mV timer square wave, applies a 50 mV electrode offset through 10 kohm electrodes, and runs cal_fsm in d_cosim. The error before trim (untrimmed_mv) is read at the end of the first 16 cycles, where mid-code with the half-step cell gives no DAC current. offset_mv is the worse of the error 20 to 30 us after calibration and the error in the settled operating point with the final code. Each seed also places a timer edge of one polarity at one of four points (0.15 to 0.9 us) inside the opening of cal_reset.

Two deck parameters place the timer edge in place of the seed:

| Parameter | Value | Timer edge |
|---|---|---|
| timer_polarity | 0 (default) | placed by the seed as above, and timer_edge must stay 0 |
| timer_polarity | 1 or -1 | rising or falling, at timer_edge |
| timer_edge | time (s) | after the clock edge that opens cal_reset |

The own row offset_timer_edge holds offset_mv to the offset row's 20 mV with an edge of each polarity at eight of the model's release points (-3000, -1000, -750, -500, -200, 0, 150 and 2500 ns), at every corner and without mismatch. The own rows release_excursion and release_settle judge the release itself in the same runs (vout within 20 mV of its level after calibration while cal_reset opens, and back within 2 mV 15 us after the fall), and reset_gate_fall holds the drawn fall of the reset switches' gate between 0.2 and 0.4 V/us, the rate at which the release step was centred (see the failure note on the release offset).

The model (model/, `make yield`) repeats the search over 20,000 seeded mismatch draws with the offsets, the comparator offset and the DAC steps of its block simulations, and adds the step that the release leaves at vout, from release transients of the channel with a timer edge anywhere in the opening.

![offset before and after trim](plots/offset_histograms.png)

| Corner | Before trim, mean and sigma (mV) | Before trim, worst (mV) | After trim, mean and sigma (mV) | After trim, worst (mV) | Final code, mean and sigma |
|---|---|---|---|---|---|
| tt_1v80_27c, 30 seeds | -3.7, 5.4 | 13.8 | 3.8, 2.2 | 11.8 (seed 18) | 16.3, 1.2 |
| tt_1v80_27c, model | -4.2, 5.2 | -26.5 | 2.9, 1.7 | 13.0 | 16.4, 1.2 |
| ss_1v70_0c, 30 seeds | -3.1, 5.1 | 13.9 | 3.5, 1.7 | 8.4 (seed 30) | 16.3, 1.3 |
| ss_1v70_0c, model | -3.5, 5.1 | -25.5 | 2.3, 1.7 | 10.1 | 16.3, 1.3 |
| ff_1v90_70c, 30 seeds | not recorded | | | | |
| ff_1v90_70c, model | -5.9, 5.2 | -28.4 | 2.1, 1.3 | 9.7 | 16.6, 1.1 |

The 30-seed rows are `make mismatch` (doc/records/mismatch.txt, made at commit cf06737, whose circuits and layout are those that ship). That run stopped after the comparator's offset at ss_1v70_0c, so it holds no 30-seed figures at ff_1v90_70c and no full-scale shift at ss_1v70_0c. The model rows are `make yield` (doc/records/yield.txt, 20,000 draws), and the model bench of the CI run gives the same figures. After trim the testbench gives a magnitude, and so does the model row. Every recorded seed meets the offset row's 20 mV. In the model the step that the release leaves at vout ranges from -7.6 to +3.4 mV at tt_1v80_27c, -5.7 to +6.2 mV at ss_1v70_0c and -4.6 to +4.6 mV at ff_1v90_70c with the timer edge's time and polarity, and the model's calibration yield against 20 mV (row cal_yield) is 100 % at every corner. With the frozen reset noise added it is 99.6, 99.8 and 99.5 % (stretch row cal_yield_frozen). The model's release step is simulated without mismatch.

The comparator's own input offset over 30 seeds (comparator_offset, a bisection on single decisions from rest, schematic) has a sigma of 0.91 and 0.80 mV at tt_1v80_27c and ss_1v70_0c, against half trim steps of 2.40 and 2.21 mV at vout.

The histograms were drawn by `make plots` from the records of an earlier network (commit f418ef6) and have not been redrawn from the present records.

## Model

The model (model/) computes the channel from equations whose parameters come from block simulations at the same corner (the model bench, through the same netlists as the other benches): the LNA's gain Cin/Cf with its loop gain and its high-pass from the pseudo-resistors, their gate and well dividers and the gate feeds, stage 2's gain, the input-referred noise spectrum of the LNA amplifier, the pseudo-resistors, stage 2 and vcm, supply rejection from each block's supply gain, the trim DAC's 32 codes, the untrimmed offset from the offsets of the amplifiers, the buffer and the resistors over 40 mismatch copies of each block, and the release step. Its integrated noise is compared with the channel's .noise at every corner (row model_noise).

| Figure | tt_1v80_27c | ss_1v70_0c | ff_1v90_70c |
|---|---|---|---|
| integrated input noise, model and transistors (uVrms) | 3.94, 3.78 | 4.06, 3.90 | 3.84, 3.63 |
| trim step at vout, smallest and largest (mV) | 4.46, 4.53 | 4.11, 4.18 | 5.06, 5.13 |
| half step of the search (mV) | 2.40 | 2.21 | 2.71 |
| high-pass corner (Hz) | 0.427 | 0.486 | 1.10 |
| decay of a charge held at release (s) | 0.41 | 0.38 | 0.11 |
| release step, without disturbance (mV) | -2.0 | +0.5 | -0.3 |
| frozen reset noise at vout, estimate (mVrms) | 6.1 | 5.8 | 6.6 |
| calibration yield, without and with frozen noise (%) | 100, 99.6 | 100, 99.8 | 100, 99.5 |

The figures are from the model bench of the CI run, on the extracted LNA's block runs, and `make yield` (doc/records/yield.txt) gives the same. The model's noise is within 4.2 to 5.7 % of the transistors' .noise. Its trim steps come from the trim DAC simulated at all 32 codes at vout, and the planted fault that draws the DAC's MSB with the weight of bit 3 makes its smallest step negative (-29.2 to -35.9 mV), which the row trim_monotonic catches.

## Noise and supply rejection

![gain](plots/gain.png) ![supply rejection](plots/psrr.png) ![noise](plots/noise.png)

The curves are from `make plots` at tt_1v80_27c with the LNA extracted (ac, psrr, noise and calibration testbenches), drawn on an earlier network (commit 99991e9) and not redrawn for the present one.

The noise on the LNA inputs at the moment cal_reset opens is held on Cin and appears at vout, where it decays with the feedback network's slow pole (0.41, 0.38 and 0.11 s at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c in the model). ngspice's devices are silent in a transient, so this term is an estimate from .noise in the reset configuration. The noise testbench integrates the whole reset configuration from 1 Hz to 100 MHz and gives 14.1, 14.1 and 15.3 mVrms at vout at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c (CI run, LNA extracted); it counts the whole bandwidth and not the narrowing while the switches open slowly, so it is an upper estimate. The model takes kT/C of both input nodes and the amplifier's noise over the reset loop's noise bandwidth (pi/2 times its crossover) and gives 6.1, 5.8 and 6.6 mVrms (model rows of the CI run). The offset row does not contain this term, because no transient can show it, and the stretch row cal_yield_frozen adds the model's figure to its draws.

## Calibration logic

cal_fsm counts cycles of clk and never delays. Its self-checking testbench (rtl/tb/cal_fsm_tb.sv in Verilator, `make logic`) puts it in a loop with a behavioural channel and comparator and checks 15,816 calibrations: untrimmed offsets from -110 to +110 mV, beyond the trim range at both ends, and around every code boundary in steps of a tenth of a step in both directions, at the trim steps of the three corners and with comparator offsets of 0, +1.7 and -2.3 mV. For each it checks the final code against one computed from the DAC and comparator directly, the rounding by the half-step cell, every trial code and its 14 cycles of settling, the schedule of every control edge, cal_done within 150 us, cal_short falling before cal_reset on a falling clock edge, and that nothing moves after cal_done. Reset pulses at twelve points during the search, the release and after cal_done restart the search, which then ends on the code of a new offset. The bench reports no failure (logic.failures = 0 in the CI run, RTL), and the planted fault with the settling wait one count short is caught. The reset test (rtl/tb/cal_fsm_reset_tb.sv in Icarus) holds rst_n low with every other input unknown and finds no output unknown after reset.

The stock OpenROAD flow on sky130_fd_sc_hd (flow/run.py, flow/cal_fsm/config.mk, `make flow`) synthesises cal_fsm with the slang front end, clocks it at 1 MHz and repairs it at the kit's slowest and fastest Liberty (ss_100C_1v60 and ff_n40C_1v95, beyond the channel's 1.7 to 1.9 V and 0 to 70 C) with a 5 % derate. Each corner is then timed on its own from the routed database and its parasitics.

| Figure | Value |
|---|---|
| die | 56.5 by 56.5 um (3,193 um2) |
| core | 53.8 by 51.7 um (2,781 um2) |
| cells | 393, of which 125 logic, 237 fill and 31 tap |
| worst setup slack, ss_100C_1v60 and ff_n40C_1v95 | 297.4 and 299.0 ns |
| worst hold slack, ss_100C_1v60 and ff_n40C_1v95 | 0.52 and 0.18 ns |
| routing and antenna violations | 0 and 0 |

From the flow row of the CI run (flow/run.py, 158 s of flow).

## Crossings of the ranges

`make crossings` runs every channel testbench once at the crossings that the ranges allow (benches/records.toml), with the LNA extracted and no mismatch, and records each figure with its command in doc/records/crossings.txt. The record was made on an earlier network, with a deep n-well follower drawn that has since been taken out, and has not been rerun on the present one.

| Figure | ss devices, 1.9 V, 0 C | ff devices, 1.7 V, 70 C | ss devices, low R and C | ff devices, high R and C |
|---|---|---|---|---|
| gain, 20 Hz to 5 kHz (dB) | 45.85 to 45.99 | 45.91 to 46.26 | 45.89 to 45.99 | 45.87 to 46.17 |
| input noise (uVrms) | 3.88 | 3.64 | 3.78 | 3.72 |
| supply rejection at 1 kHz (dB) | 83.9 | 77.0 | 78.6 | 82.0 |
| offset after calibration, 10 kohm electrodes (mV) | 10.3 | 15.3 | 3.6 | 8.4 |
| offset after calibration, 100 kohm electrodes (mV) | 3.5 | 1.3 | 7.7 | 3.0 |
| tone gain after calibration (dB) | 45.95 | 45.94 | 45.93 | 45.96 |
| phase margin in run, in calibration (deg) | 88.6, 63.3 | 87.9, 52.5 | 88.2, 59.4 | 88.4, 59.4 |
| phase margin with reset_gate held partly on (deg) | 11.9 | 5.1 | 11.7 | 7.9 |
| bias start-up (us) | 1.0 | 0.60 | 1.6 | 74.4 |
| CMRR at 50 Hz, 8 seeds (dB, stretch) | 71.5 | 55.4 | 66.5 | 59.8 |
| supply current after calibration (uA) | 20.4 | 29.8 | 27.0 | 22.6 |

Every row is met at the crossings except the listed stability_release and the stretch row cmrr_50, and except the start-up at ff devices with high passives and 1.9 V, where with the follower drawn the 1 us supply ramp left the LNA's bias current at about a third of its value for longer than 70 us. That case led to taking the follower out, after which the same crossing started in 4.0 us (see the failure note on start-up at that crossing). The block testbenches at the same crossings are in the same record.

## Limits of the present design

These are listed in signoff/pending. The first and the last are not met, and the 30-seed offset has no record at one corner:

| Case | Figure | Run |
|---|---|---|
| phase margin with reset_gate held at levels of its fall (own row, at least 45 degrees) | 10.0, 12.3 and 8.2 degrees at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c | stability (CI run), LNA schematic |
| offset after calibration over 30 seeds | not recorded at ff_1v90_70c (11.8 and 8.4 mV at worst at tt_1v80_27c and ss_1v70_0c) | make mismatch, extracted LNA |
| CMRR at 50 Hz under mismatch (stretch, at least 70 dB) | 59.1 dB worst over 8 seeds at ff_1v90_70c and 66.7 dB at tt_1v80_27c (CI run); 66.6 dB over 30 seeds at tt_1v80_27c | cmrr, make mismatch, extracted LNA |

The release margin is a snapshot with the switches held partly on. The release transient, which every calibration run simulates, is judged by the own rows release_excursion and release_settle, which are met. The offset after calibration is dominated by the step that the release of cal_reset leaves when a supply edge falls inside the opening, which reaches the LNA mostly through its bias current (see the failure note on the release offset). CMRR at 50 Hz is limited at ff_1v90_70c by the LNA amplifier's own common-mode rejection through its tail (doc/design_review.rst, common-mode rejection).

## Layout

![LNA layout](plots/lna_layout.png)

The LNA core (layout/lna.tcl, `make layout`) is 337.6 by 392.5 um (132,502 um2) with 6,416 fF of extracted wiring capacitance (`signoff run signoff/lna.toml` in the CI run). It passes DRC and LVS, and its closed-loop gain at 1 kHz with the real bias block and stage 2 is 31.86 to 31.88 dB at the three corners. The two reset switches on the amplifier's inputs are the same cell at mirrored positions. The picture is drawn by layout/plot.py from the GDS that the same run built.
