# Release of cal_reset in the model

The first model took the offset after trim as the settled output at the final code, so it gave a yield of 100 % with a worst draw of 6 to 8 mV, while the calibration testbench over 30 seeds on the extracted LNA reached 19.7 mV. The difference is the release. When reset_gate falls, the channel charge of the reset switches and the supply disturbance present during the opening are held on Cf. At vout they appear as a step that decays with the slower pole of the feedback network (0.7 s at tt_1v80_27c, 0.09 s at ff_1v90_70c), so 20 to 30 us after the release it is still whole.

## Release term

The model bench now runs nine transients of the channel (ip/kelsense.sp with the extracted LNA, trim code 16, the logic as sources into the kit's buffer cells, cal_reset_b through the starved inverter in the LNA). cal_short and cal_search fall on a rising clock edge, and cal_reset falls 20.5 cycles later on a falling edge, as cal_fsm sequences them. The step is the mean of vout - vmid from 20 to 30 us after the release less its mean over the 5 us before. One run has no disturbance. The other eight have the spikes and timer of benches/fixture_logic.sp, with a timer edge of either polarity at 150, 400, 650 or 900 ns after the clock edge, as the testbench's seeds place it.

Each Monte Carlo draw is given one of the eight disturbed steps, chosen uniformly with the draw's seed, and adds it to its settled offset after trim. The offset after trim is the worse of the released and the settled error, as offset_mv of the calibration testbench.

| Step at vout, mV (model bench) | tt_1v80_27c | ss_1v70_0c | ff_1v90_70c |
|---|---|---|---|
| no disturbance | -5.9 | -3.1 | -3.6 |
| rising timer edge at 150, 400, 650, 900 ns | -16.8, -12.7, -8.3, -3.4 | -6.8, -0.4, +4.3, +2.4 | -11.6, -11.9, -9.5, -6.8 |
| falling timer edge at 150, 400, 650, 900 ns | +5.3, +1.6, -3.1, -7.8 | +2.3, -3.9, -9.3, -8.5 | +4.2, +5.0, +2.9, +0.2 |
| mean and sigma of the eight | -5.6, 7.3 | -2.5, 5.3 | -3.4, 7.3 |

At tt_1v80_27c the disturbed steps lie nearly symmetrically about the quiet one, so the disturbance acts on the held charge as a linear response to the timer step.

## Comparison with the calibration testbench

Magnitude of the offset after trim (doc/records/yield.txt, model, 20,000 draws, against doc/records/mismatch.txt, 30 seeds, LNA extracted and other blocks schematic):

| Corner | model mean, sigma, worst (mV) | testbench mean, sigma, worst (mV) | model yield |
|---|---|---|---|
| tt_1v80_27c | 7.5, 4.9, 22.7 | 7.1, 5.2, 19.7 | 99.76 % |
| ss_1v70_0c | 5.0, 3.0, 15.0 | 5.9, 3.3, 15.0 | 100 % |
| ff_1v90_70c | 6.7, 3.9, 17.8 | 7.3, 5.1, 19.0 | 100 % |

Before the release term the model gave 1.6, 1.5 and 1.7 mV of sigma (signed) and a worst draw of 6.3, 6.1 and 8.1 mV. cal_yield stays met at every corner.

## Mean before trim

The model's mean before trim was 2.3 to 2.5 mV more negative than the testbench at every corner. The disturbed supply's mean is 4.6 mV above vdd (the 10 mV timer square wave at half duty, less the spikes), as the release transients measure it. vcm is pre-charged to 5/18 of that mean while vmid is not disturbed, so vout rests 1.8 times 5/18 of it, 2.3 mV, higher. The model now adds this term, and the means are -4.2, -3.5 and -5.9 mV against -4.0, -3.3 and -5.9 mV from the testbench.

## Not modelled

- The release step is simulated without mismatch. The testbench's steps differ by several millivolts between seeds with the same timer case, so the model's spread is somewhat small.
- The supply disturbance at the comparator's decisions. In the testbench the settled offset moves by about 2 mV with the timer's polarity.
- The release at other codes than 16, and the drift of vcm during the search.
