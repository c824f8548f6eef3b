# Start-up at ff devices with high passives

With the deep n-well follower in the drawn LNA, the start-up testbench at the crossing of ff devices with high resistors and capacitors at 1.9 V (ff_1v90_70c_rhigh, `make crossings`, doc/records/crossings.txt) gives 74.4 us against the 20 us of the start-up row. The second layout pass, with the deep n-well at vdd, started there in 3.8 us. The 100 us ramp still starts in time, and so does the 1.7 V end of the supply (0.68 us).

With the 1 us ramp the LNA's bias current reaches 0.535 uA at 2 us, falls back to 0.30 uA by 5 us and then creeps up, to 0.345 uA at 150 us, against 0.935 uA when the 100 us ramp has settled. The same testbench with the LNA's schematic (`signoff sim benches/records.toml startup --corner ff_1v90_70c_rhigh --schematic`) starts in 0.86 us, so the cause lies in the drawn cell's parasitics. The bias block turns its start-up switch off once its diode branch carries current (FC1), so a state in which the reference sinks less than its designed current from the LNA and recovers only slowly is not kicked again.

The path was not found in the time available. The slow recovery points to a node of the drawn cell charged by a current of picoamperes, and the deep n-well follower's chain (middle_dnw, lp_feed and the follower pair's n-well, which the follower moved to middle_dnw) is the first candidate, because the crossing passed before it was drawn. The follower was then taken out of the design (see the failure note on the LNA output level under a full-scale tone), which removes this case: on the final layout the same crossing starts in 4.0 us (`signoff sim benches/records.toml startup --corner ff_1v90_70c_rhigh`).
