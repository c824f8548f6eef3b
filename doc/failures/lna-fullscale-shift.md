# LNA output level under a full-scale tone

The fullscale testbench (bias, LNA, stage 2 and trim DAC at code 16, a 4 mV tone at 200 Hz through 10 kohm electrodes) moves the mean of vout by -236 mV at ff_1v90_70c, +147 mV at tt_1v80_27c and +243 mV at ss_1v70_0c (schematic, `signoff sim signoff/kelsense.toml fullscale`). At ff_1v90_70c the shift settles within 0.1 s and vout reaches 31 mV. At the other corners the feedback time constant is 0.6 to 0.8 s, so the figure after 0.4 s understates the settled shift.

Two effects rectify the output swing of about 160 mV at the LNA output, and the feedback network stores the result on Cf. The n+ diffusions on inv and on the middle node of the feedback pseudo-resistor lie in the isolated p-well tied to out, so every positive swing forward-biases them. In the model a minimum diffusion has a saturation current near 9e-14 A at ff_1v90_70c, which makes the junctions a clamp across the network. The pseudo-resistors' gate is held at a fixed level while their channel follows out, so they conduct more on one half-cycle than on the other, and this dominates at tt_1v80_27c and ss_1v70_0c.

The following variants were simulated at ff_1v90_70c on a copy of the network and are not in the design:

| Variant | Shift of vout, mV |
|---|---|
| as designed | -236 |
| T network, the middle node held to vcm by 2 pF, inner device in a well at the middle node | +308 |
| pseudo-resistors and reset switch in a well at their middle node, gate fed from the replica through 1e11 ohm and bootstrapped to the middle node by 2 pF | +206 |
| the same without the reset switch | +165 |
| the same with an ideal gate bootstrap, reset switch present | +42 |

The first variant shows that the channel asymmetry alone exceeds the limit once the junctions no longer clamp. In the bootstrapped variants the feed resistor loads the middle node through the bootstrap capacitor, so that node swings at a quarter of out rather than half, and the pair loses its symmetry. With an ideal bootstrap the network alone, driven with 160 mV at 200 Hz and inv held, still passes a mean current of about 6e-15 A into inv against 1.8e-12 A as designed. At a feedback resistance near 3e12 ohm the limit of 20 mV at vout allows about 1.4e-15 A. The off-state leakage of the feedback reset switch, whose gate stays at vss while its channel follows out, is a further asymmetric term.

No fix has been settled. A candidate must keep every junction on inv and on the network's inner nodes from seeing more than a few millivolts, because the parasitic vertical bipolar of such a junction is also a rectifier (see the design review, FC5). It must also keep a gate-to-channel voltage that does not follow out on its own half-cycles.

## Low-passed return of the feedback pseudo-resistors

The feedback pseudo-resistors now return to settled, a copy of out low-passed with a time constant of about 12 ms, instead of to out. Neither their channel nor any junction on inv sees the output swing, only the ripple left at settled and the swing of the virtual ground, which the reference side sees alike. At ff_1v90_70c under the tone, settled moves by 18 mV peak to peak and stays within 9 mV of inv. Their well is tied to settled, so the amplifier offset still reaches out with a DC gain of 1 (D2).

The low-pass is an odd element into 2.5 pF. Two equal halves of four nfets in series meet at their sources (middle) in a p-well tied to middle, and their gates sit a replica gate-source voltage above middle. That voltage is made without drawing current from middle: a pfet follower on middle and a matched pfet diode give middle_copy, and a diode-connected replica of one pair device on middle_copy, fed with 43 pA, sets lp_gate. The pair then conducts K tanh(V/2UT) between out and settled, with K near 11 pA, and its mean current under a symmetric swing is zero whatever K is. Every diffusion of the pair and of the reset switch at out lies in the middle well in mirrored pairs (one at out, one at settled), so their junction currents cancel in the same way. The feedback reset runs from out to settled and from settled to inv through two switches, one in each of the two wells.

| Row | tt_1v80_27c | ss_1v70_0c | ff_1v90_70c |
|---|---|---|---|
| fullscale_shift, mV | +7.0 | +6.3 | +12.4 |
| gain, dB | 45.96 to 46.04 | 45.92 to 46.06 | 46.00 to 46.36 |
| hp_corner, Hz | 0.22 | 0.21 | 1.53 |
| noise, uVrms | 3.77 | | 3.60 |
| psrr_1k, dB | 83.4 | 84.4 | 80.8 |
| stability, deg | 88.3 | 88.5 | not measured |
| stability_reset, deg | 58.9 | 66.7 | not measured |
| stability_release, deg | 8.2 | 0.1 | not measured |
| offset (calibration, no mismatch), mV | 4.0 | 3.3 | |

The figures are schematic runs of `signoff sim signoff/kelsense.toml BENCH` on the network as committed. At tt_1v80_27c and ss_1v70_0c the shift is still growing at 0.4 s, because the feedback time constant is near 0.7 s there, and at ff_1v90_70c it has settled.

Most of the remaining shift comes from the gate bias of the low-pass pair. The follower and the copy diode see different drain voltages, and the gate source carries a current that depends on its drain voltage, so lp_gate minus middle is about 1 mV larger while middle is low than while it is high. The two halves then conduct unequally, and at ff_1v90_70c the mean of out settles 3.5 mV above the mean of settled. The settled node itself moves by -0.6 mV. A matched pair is assumed throughout. Under a large swing the pair is saturated, so a mismatch of K between the halves shifts the DC by about (pi/4) a dK/K, where a is the amplitude at out (160 mV), which is about 1.3 mV at the LNA output for each percent. Three mismatch samples at ff_1v90_70c (`--samples 3`) gave 12.2 to 19.1 mV, a sigma of 3.5 mV, so the row has no margin for mismatch yet. Larger pair devices and a gate bias whose error does not depend on the level of middle are the next steps.

Putting the pair and its bias into the network changed three other results. The capacitor at settled loads the amplifier through the reset switches, so the reset margin falls from 79 to 59 degrees at tt_1v80_27c, and the margin while reset_gate falls (FC6) drops from 18 to 8 degrees at tt_1v80_27c and from 8 to 0.1 degrees at ss_1v70_0c. At ff_1v90_70c the stability testbench gives no figure, because the loop of the vcm buffer in run shows -117 degrees at 10 Hz against -87 degrees with the earlier network, and the measurement refuses any loop beyond 90 degrees at its lowest frequency. The buffer's margin at its crossover is 88.8 degrees in both cases. The extra lag at 10 Hz comes from the second-order high-pass of the LNA, seen by the buffer through stage 2's resistors.

The leakage of the middle and settled wells to the deep n-well is not in these runs. In a small test deck the kit's parasitic p-well to deep n-well diode left about 60 pA unaccounted for at middle in the operating point, so the diode was left out and that leakage is still to be sized. The vertical NPN of each diffusion (FC5) is not simulated either.

## The drawn network

With the LNA drawn and extracted (second layout pass) the shift is +93 mV at tt_1v80_27c, +100 mV at ss_1v70_0c and +147 mV at ff_1v90_70c without mismatch, and over 30 seeds the worst is 123, 135 and 186 mV (doc/records/mismatch.txt). The cause is the capacitance of the middle well to its deep n-well at vdd, 126 fF in the extraction. The pair's two halves have about 2.4e9 ohm each, so at 200 Hz that capacitance holds middle back from the centre of out and settled, and the halves no longer carry equal and opposite currents. Adding 126 fF from middle to vdd in the schematic moves the shift at tt_1v80_27c from +7 to +71 mV, which confirms it.

The remedy is to drive the deep n-well under the middle well from a follower of middle (the pfet follower's node lp_feed already follows it), so that the well junction sees no signal, with enough current in the follower to carry the deep n-well's own capacitance to the substrate at 5 kHz. A smaller well helps in proportion. The follower is described in the next section. The earlier concern about well leakage is not borne out by the kit's model: its p-well to deep n-well diode reverse-biased by 1.4 V at ff_1v90_70c conducts less than 1e-18 A in 100 um2 once gmin is lowered to 1e-18 S.

## Deep n-well driven from middle

The deep n-well under the middle and middle_copy wells, with its n-well ring, is now a node of its own (middle_dnw), driven by a pfet follower of middle (xp_dnw_follower, 32 nA, gm 0.64 uS) in an n-well at its source. The follower's current comes from a pfet mirror (xp_dnw_diode, xp_dnw_source) fed by a third of ps_1, and together they add 48 nA to the supply current. middle_dnw sits 0.87 V above middle at ss_1v70_0c and 0.71 V at ff_1v90_70c, so the well junction stays reverse-biased. The extraction gives middle_dnw 0.24 pF to the substrate. A schematic test with that load and the 126 fF of the middle well leaves 0.5 % of middle's swing across the well junction at 200 Hz and 1.3 % at 5 kHz (ss_1v70_0c).

With the follower alone the shift fell to +24.5 mV at tt_1v80_27c and +42.3 mV at ff_1v90_70c. Runs on copies of the extracted netlist with chosen capacitors removed traced most of the rest to the gate bias chain of the low-pass pair. With no capacitance from lp_feed, lp_gate and middle_copy to fixed nodes the shift at tt_1v80_27c was +6.9 mV. Of that chain, lp_feed had 35 fF to the substrate through the n-well of the follower pair (8 mV of the shift), and lp_gate and middle_copy had 23 fF through their wiring to the sources in the west column (11.5 mV). Three layout changes followed. The follower pair's n-well moved to middle_dnw, 0.1 V above lp_feed. The three sources (xp_lp_feed, xp_lp_gate, xn_lp_sink) are drawn beside the follower pair. lp_gate rises to its source on metal4 over the wells at middle_dnw. That leaves about 20 fF from the chain to fixed nodes, of which 2 fF is lp_gate to out.

The figures below are from the extracted LNA with the other blocks on the schematic, and come from `signoff sim signoff/kelsense.toml BENCH --corner CORNER` (calibration with `--samples 0`). Stability is a schematic run. The earlier figures are those of the README table for the layout with the deep n-well at vdd, except the offset, which is the same testbench without mismatch on that layout.

| Row | Before | tt_1v80_27c | ss_1v70_0c | ff_1v90_70c |
|---|---|---|---|---|
| fullscale_shift, mV | +93, +100, +147 | +11.9 | +12.8 | +19.8 |
| gain, dB | 45.84 to 46.26 | 45.89 to 45.98 | | 45.90 to 46.26 |
| hp_corner, Hz | 0.21 to 1.50 | 0.22 | | 1.50 |
| noise, uVrms | 3.63 to 3.90 | 3.78 | | 3.63 |
| psrr_1k, dB | 78.8 to 81.5 | 80.6 | | 78.9 |
| offset after calibration, no mismatch, mV | 16.3 at tt_1v80_27c | 16.2 | | 12.1 |
| idd, uA | 23.8 | 23.9 | | 30.6 |
| stability, deg | 87.9 | | | 87.9 |
| stability_reset, deg | 51.9 | | | 51.8 |

On the schematic, which has no well or wiring capacitance, the shift is +6.9 mV at tt_1v80_27c and +13.1 mV at ff_1v90_70c, against +7.0 and +11.8 mV before the follower. After 0.4 s of tone the row reads as met at all three corners without mismatch, with 0.2 mV to spare at ff_1v90_70c, but see the next section. Eight mismatch samples at ff_1v90_70c (`--samples 8`) give +16.8 to +25.0 mV with a sigma of 2.7 mV, so the row has no margin for mismatch. Before the metal4 route of lp_gate, removing the chain's capacitance to fixed nodes from the extraction moved ff_1v90_70c from +23.8 to +12.9 mV, close to the schematic (+11.8 mV), so the chain's remaining wiring, lp_gate's coupling to out first, is still worth cutting. The pair's matching (a larger pair, as noted above) is the other half of the margin.

## Settled reading

At tt_1v80_27c and ss_1v70_0c the feedback network's slow pole is about 0.7 s, so after 0.4 s of tone the mean of vout is still rising almost linearly, at about 32 mV/s at tt_1v80_27c. The testbench now reads the last four periods of 3.5 s of tone, five time constants. There the shift is +29.1 mV at tt_1v80_27c, +32.2 mV at ss_1v70_0c and +21.2 mV at ff_1v90_70c (extracted LNA, no mismatch, `signoff sim signoff/kelsense.toml fullscale --corner CORNER`; at tt_1v80_27c the mean at 3.0 s is within 0.2 mV of that at 3.5 s). The row is therefore missed at every corner and stays listed. The schematic itself, without well or wiring capacitance, settles at +18.6 mV at tt_1v80_27c and +12.3 mV at ff_1v90_70c (make bipolar, doc/records/bipolar.txt), so even the network as drawn in the schematic has little margin once settled. The numerical noise of the figure is about 2 mV: at tt_1v80_27c after 0.42 s it reads 9.1, 11.9 and 10.1 mV with 40, 200 and 400 time steps a period (the testbench uses 200).

The attempts on record are the four network variants of the first section, the odd low-pass pair (met on the schematic, +7 to +13 mV), the drawn network with its deep n-well at vdd (+93 to +147 mV after 0.4 s) and the deep n-well follower (+21 to +32 mV settled). The next steps are the remaining 20 fF of the gate bias chain to fixed nodes and a larger, better matched pair.

## Follower taken back

With the follower drawn, the bias block's start-up failed at the high end of the supply: after the 1 us supply ramp the LNA's bias current reached half its value and then fell back to about a third of it for tens of microseconds (startup_supply, 42.6 us at tt_1v80_27c and 1.9 V in the CI run of commit 59fc7ca; 74.4 us at ff devices with high passives, doc/failures/startup-crossing-deep-nwell.md), while the LNA's schematic with the follower started in 0.86 us. The same run gave vcm_settling 0.53 at ss_1v70_0c against 0.5. The follower was therefore taken out of the schematic and the layout, which are back at the second layout pass with the deep n-well at vdd, keeping only the equal reset switches. With that layout the start-up at tt_1v80_27c and 1.9 V is 1.2 us and vcm_settling 0.14 at ss_1v70_0c (`signoff sim signoff/kelsense.toml startup` and `vcm_settling`). fullscale_shift stays listed. The records made with the follower drawn are marked as such where the datasheet quotes them.
