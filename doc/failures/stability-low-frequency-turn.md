# Phase of the vcm buffer's loop below 30 Hz

With the LNA's feedback returning to a low-passed copy of out, the stability testbench gave no figure at ff_1v90_70c: measure.py refuses a loop whose phase at the lowest frequency is beyond 90 degrees, and the vcm buffer's run loop stood at -126 degrees at 10 Hz, where the sweep started. The first cut's network gave -73 degrees there.

The sweeps now start at 0.01 Hz, where the loop is at +66 degrees with 85 dB of magnitude, and the phase margin counts the lag at the crossing within one turn. Between 0.01 and 30 Hz the buffer's return ratio turns by about 200 degrees while its magnitude stays between 71 and 85 dB, and near 1 Hz its phase passes 180 degrees (stability bench, ff_1v90_70c, schematic; the first cut's network shows the same turn). The crossing near 100 kHz keeps 88 degrees, as before. The turn is read as local loops at vcm (the pseudo-resistor gate replica, whose source is vcm, and the vcm filter at the buffer's input), and its effect on the loop's stability below 30 Hz has not been analysed. The transient benches run for at most 0.42 s and show no oscillation of vcm, which a loop near 1 Hz could not reveal in that time.
