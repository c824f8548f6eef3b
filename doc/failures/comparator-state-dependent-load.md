# Comparator decisions followed the held state

The first comparator drove a NAND set-reset latch straight from the StrongARM outputs, with a clocked tail of W/L 6.93/0.5. At ff_1v90_70c it decided wrongly at 1 mV and even at 20 mV of overdrive, and the error depended on the previous decision.

Two causes added up. The tail let about 0.5 mA flow, so the latch regenerated within 1 to 2 ns, before the input pair had integrated any useful difference. The NAND gates loaded the two latch outputs differently depending on the state they held, so the race was set by the load and not by the input.

The tail is now W/L 0.5/2 (about 21 uA at the start of evaluation), and both latch outputs drive equal inverters ahead of a NOR set-reset latch. The decision is then correct at 1 mV at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c, and the offset over seeds 1 to 8 at ss_1v70_0c lies between -1.7 and 1.3 mV.

## Kickback at 1 mV

In the channel the comparator then flipped a 5 mV decision, because its input pair kicked vout (2 pF and stage 2) harder than vmid (10 kohm and 10 pF). Equal 100 kohm and 2 pF filters on both inputs made that kick common mode. A block testbench at 1 mV of alternating sign, with decisions 16 us apart as in the search, still failed at ss_1v70_0c and ff_1v90_70c: while the latch regenerates, the falling drain of the winning side pulls its own gate down through the gate-drain overlap of the 68.75 um wide device and undoes the 1 mV. The input pair is now 22/2 um (44 um2, gm/ID 18), a third of the width, and the three decisions are right at all three corners within 16 ns (make blocks, comparator_decision). The offset over seeds 1 to 8 at ss_1v70_0c lies between -1.6 and 1.1 mV.
