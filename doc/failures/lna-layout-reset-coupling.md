# LNA layout reset coupling onto settled

With the extracted LNA of commit b892dcc, the calibration testbench at tt_1v80_27c ended with vout 16.3 mV below mid-scale about 20 us after the reset opened (offset_tran_mv = -16.3 in `signoff sim signoff/kelsense.toml calibration --corner tt_1v80_27c --samples 0`), where the schematic ends about 4 mV above it. The error appears while reset_gate falls. The extraction showed 2.81 fF from reset_gate to settled, a high-impedance node that stays joined to inv through xn_reset_fb while its gate falls, so that coupling was taken as the cause.

Three pieces of reset_gate made most of it. The metal3 line to the feedback reset switch ran 61 um along the north edge of the settled well, 3 um from its outer strap (0.84 fF). The metal4 feed to the out-side reset switch ran along the south edge of the settled capacitor and crossed its top-plate link (1.09 fF). The gate contacts and the metal2 stub of the feedback switch over the well added the rest.

The layout now routes reset_gate as follows:

- The network reset switches are fed on metal4 along the input pair's axis, midway between the two pseudo-resistor wells, and up a metal3 trunk 3.5 um east of them. The trunk crosses inv and noninv once each, so both see the same coupling.
- Each switch gate leaves its well on metal3 after a 0.7 um metal2 step away from the outer strap. The switches are drawn without the gate contact they do not use.
- The out-side reset switch is fed on metal2. The metal3 bottom plate of the settled capacitor (vss) is grown over the feed and over its drop between the capacitor and the middle well, which shields them from the top plate and from the settled link.

Capacitance per pair of nets, summed from the C elements of build/extracted/lna.spice (extracted layout):

| Pair | Commit b892dcc | Commit dc3ae27 |
|---|---|---|
| reset_gate to settled | 2.81 fF | 0.69 fF |
| reset_gate to middle | 0.67 fF | 0.58 fF |
| reset_gate to inv | 0.08 fF | 0.19 fF |
| reset_gate to noninv | 0.09 fF | 0.19 fF |
| reset_gate to pseudo_gate | 2.65 fF | 1.29 fF |
| reset_gate to out | 1.97 fF | 1.96 fF |
| reset_gate to vcm | 2.84 fF | 2.02 fF |
| reset_gate to vss | 84.1 fF | 87.1 fF |
| inv to vss | 323.9 fF | 323.9 fF |
| noninv to vss | 324.6 fF | 324.7 fF |
| out to inv | 28.4 fF | 28.4 fF |
| vcm to noninv | 29.0 fF | 29.1 fF |
| out to middle | 1.44 fF | 1.44 fF |
| out to settled | 0.42 fF | 0.42 fF |

No other control line couples more than 0.05 fF to settled, middle, inv or noninv. Of what remains on settled, 0.24 fF belongs to the feedback switch's own gate contact and 0.07 fF to that of the out-side switch. Most of what remains on middle is the out-side switch's gate inside the middle well (0.35 fF) and its drop along the well's west edge (0.24 fF).

The calibration testbench (`signoff sim signoff/kelsense.toml calibration --samples 0`, extracted layout) did not change:

| Corner | Electrodes | offset_tran_mv, b892dcc | offset_tran_mv, dc3ae27 | offset_settled_mv, dc3ae27 |
|---|---|---|---|---|
| tt_1v80_27c | 10 kohm | -16.3 | -16.6 | +2.8 |
| tt_1v80_27c | 100 kohm | -2.1 | -1.9 | +2.8 |
| ff_1v90_70c | 10 kohm | | -15.0 | +2.0 |
| ff_1v90_70c | 100 kohm | | -4.8 | +2.0 |

The coupling onto settled is therefore not what shifts the output, and the fault is still open. The shift is large with the 10 kohm electrodes of the bench and small with 100 kohm electrodes, so the path that carries the charge should be looked for at the inputs rather than at settled.

Two further runs of the calibration deck at tt_1v80_27c with the second-pass extraction and seed 0 narrow it down. With the supply disturbance removed (no clock spikes, no timer step) the error 20 us after release is -6.2 mV, and with the electrodes' 50 mV offset removed it stays at -16.3 mV. So about 10 mV comes from supply disturbance reaching the LNA while the reset opens, through the parasitics that the extraction adds (the middle and settled wells see vdd through 126 fF and 55 fF), and about 10 mV from the extracted network itself. The settled operating point is +2.8 mV in every case, so the error is charge on Cf that decays with Rps Cf, and the offset row, which holds the worse of the two, stays met (worst 19.7 mV over 30 seeds at tt_1v80_27c, doc/records/mismatch.txt). The path is not found yet. It stays open, without a row of its own, because the offset row already carries it.

The reroute was taken back. With it the calibration run at ff_1v90_70c, seed 2, ended with an error of -26.4 mV 20 us after release (the offset row fails at 20 mV), against -5.1 mV with the second-pass layout, so the coupling it removed had been partly cancelling the unknown path. The layout script is the second pass again, and the unknown path stays open.
