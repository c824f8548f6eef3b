# Comparator offset from a ramp

The first comparator offset bench ramped vout through vmid and read the input at the first high decision. With decisions every 1 us the kickback of each decision had not decayed through the 100 kohm and 2 pF input filters before the next, and the turning point fell near -10 mV with no mismatch, and moved by several millivolts with the ramp's range and with ngspice's options. With decisions every 16 us, as in the search, it still depended on the history. The bench now bisects the input over ten single decisions, each from the operating point, and reads 0.08 mV with no mismatch and a sigma near 0.9 mV over 30 seeds (comparator_offset, schematic).
