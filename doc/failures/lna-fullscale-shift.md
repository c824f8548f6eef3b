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
