# LNA layout input balance

The first drawn LNA loaded inv with 22 fF more wiring capacitance to vss than noninv (347 fF against 325 fF in `signoff extract signoff/lna.toml lna`). Each femtofarad of difference converts about 3e-5 of the input common mode into a differential signal, so the channel's common-mode rejection at 50 Hz fell from 79 dB on the schematic to 57 dB on the extracted layout.

Three things in the capacitor array caused it. The two dummy units of the centre row stood in inv columns and were joined to their column strips, so inv carried two extra unit plates. The column order A B B A A B B A A B B A put inv columns next to the vss dummy ring at both ends of the array. The feedback unit stood in a noninv column, and the inv bus (metal2) and the noninv bus (metal1) differed in metal and in their distance from the inp bus.

The array is now drawn as a mirror image about its centre, with the right half flipped and A and B exchanged between the halves (columns B A B A A A B B B A B A). The feedback unit sits in an inv column and the reference unit in its mirror place in a noninv column, with their top plates led out to mirrored column gaps. The centre dummies are tied to the vss ring through the row gap above them. Both buses are on metal1, inv nearer the inn link and noninv nearer the inp bus. The pseudo-resistor wells of the two inputs are mirror images about the input pair's axis.

Wiring capacitance per pair of nets, summed from the C elements of build/extracted/lna.spice (extracted layout):

| Pair | First pass | Now |
|---|---|---|
| inv to vss | 346.6 fF | 323.9 fF |
| noninv to vss | 324.7 fF | 324.6 fF |
| inv to inp | 13.3 fF | 10.9 fF |
| noninv to inn | 10.3 fF | 9.8 fF |
| out to inv (feedback unit) | 28.2 fF | 28.4 fF |
| vcm to noninv (reference unit) | 27.3 fF | 29.0 fF |
| inn to inv (40 input units) | 936.8 fF | 933.7 fF |
| inp to noninv (40 input units) | 937.7 fF | 934.2 fF |
| inv to vcm | 3.3 fF | 0.4 fF |
| noninv to out | 2.8 fF | 0.5 fF |
| inv to d1 | 35.6 fF | 35.6 fF |
| noninv to n1 | 37.2 fF | 37.2 fF |

The first pass was extracted against the schematic it was drawn for, before the low-passed feedback return. The figures now come from commit 4419f71. Every other net (tail, vdd, the control lines) sees inv and noninv within 0.2 fF.
