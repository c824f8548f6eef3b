# Phase of the vcm buffer's loop below 30 Hz

With the LNA's feedback returning to a low-passed copy of out, the stability testbench gave no figure at ff_1v90_70c: measure.py refuses a loop whose phase at the lowest frequency is beyond 90 degrees, and the vcm buffer's run loop stood at -126 degrees at 10 Hz, where the sweep started. The first cut's network gave -73 degrees there.

The sweeps now start at 0.01 Hz, where the loop is at +66 degrees with 85 dB of magnitude, and the phase margin counts the lag at the crossing within one turn. Between 0.01 and 30 Hz the buffer's return ratio turns by about 200 degrees while its magnitude stays between 71 and 85 dB, and near 1 Hz its phase passes 180 degrees (stability bench, ff_1v90_70c, schematic; the first cut's network shows the same turn). The crossing near 100 kHz keeps 88 degrees, as before. The turn is read as local loops at vcm (the pseudo-resistor gate replica, whose source is vcm, and the vcm filter at the buffer's input), and its effect on the loop's stability below 30 Hz has not been analysed. The transient benches run for at most 0.42 s and show no oscillation of vcm, which a loop near 1 Hz could not reveal in that time.

## Analysis

The stability testbench now sweeps from 0.1 uHz, where every loop is flat at 0 degrees. At ff_1v90_70c (schematic, `signoff sim signoff/kelsense.toml stability --corner ff_1v90_70c --samples 0`) the buffer's run loop starts at 89.6 dB and 0 degrees, turns to +272 degrees by 100 Hz and crosses 0 dB near 100 kHz at +268 degrees, that is 88 degrees of margin. Along the whole sweep the phase of 1 + T gains exactly one turn, while it gains none for the other four loops. By the argument principle the closed loop then has two right-half-plane poles fewer than the return ratio itself. Either the closed loop is stable and the circuit with the buffer's loop broken has a right-half-plane pair, or the reading hides a pair on each side. The sweep alone cannot tell the two apart.

The transient decides it. benches/vcm_settling.sp runs the whole channel in run (the LNA extracted) twice for 12 s, once with a charge kick of 1 uA for 1 ms into vcm after 1 s, and measure.py compares the two runs. The kick moves vcm by about 170 uV, which falls to a few microvolts within 3 ms and then decays with a time constant of about 5 s, without a ringing near 1 Hz. A peak reading cannot tell such a tail from a slowly growing mode, because a mode that starts at 0.4 % of the kick may grow 20 times in 9 s and still stay small. The own row vcm_settling therefore compares the RMS of the difference from 9 to 11 s after the kick with that from 1.5 to 3.5 s after it, and requires it to have fallen at least by half: a growing mode, however slow, gives more than 1. The ratio is 0.24 at tt_1v80_27c, 0.15 at ss_1v70_0c and 0.29 at ff_1v90_70c (`signoff sim signoff/kelsense.toml vcm_settling` at each corner, before the deep n-well follower was added to the LNA; the CI run gives the present figures). The closed loop is therefore stable, and the return ratio carries a right-half-plane pair of the circuit with vcm left undriven, most likely the loop from vcm through the LNA's reference network and its second-order high-pass to stage 2's R1 back to vcm. That pair was not isolated by a run of its own.

The loop is conditionally stable: were its gain near 1 Hz to drop by 71 dB, the pair would appear in the closed loop. That happens only with the buffer saturated, which the start-up and calibration testbenches pass through at every corner without a lasting excursion of vcm.
