# A schematic fault that the extracted LNA hides

The noise fault shortened the LNA input pair to 0.15 um in ip/ota_lna.sp. Once the channel benches simulate the extracted LNA, a change to the schematic alone no longer reaches the netlist that is simulated, and the layout drawn at L = 0.15 um no longer connects, so LVS refuses it. The fault now specifies and draws the pair with one 100/1 um device a side instead of six, in the schematic and in the layout script alike, with `make layout` as its build. It moves the noise to 6.46 to 6.54 uVrms at the three corners, against the 6 uVrms row, and is caught in CI.
