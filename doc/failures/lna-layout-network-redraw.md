# LNA layout network redraw

Redrawing the network for the low-passed feedback return met five faults in `signoff extract signoff/lna.toml lna` and `signoff run signoff/lna.toml`.

- The metal1 spine that tied the array's dummy ring to the vss rail ran down x = -2 um, straight through the new pseudo-resistor wells, and LVS reported vdd, vss and vcm as one net. The ring now reaches the rail on metal3 down the gap between the network and the input pair, at x = 12 um, where it crosses inv and noninv once each.
- The ib link along the bottom edge was added after the channel lines had been sized from their taps, so the ib line stopped short of it and LVS found the gate of the pseudo-resistor bias source open. The link is now placed before the channel lines are drawn.
- The pseudo_gate capacitor stood 1.2 um from the channel's metal3 lines (capm.11, capm.2b_a). It moved 2 um east.
- The unused gate contact of the reset switch at out was too small a metal1 shape (met1.6) and got a patch.
- A via3 was left where the metal3 out drop meets the metal3 out line (met4.4a) and was removed.

The next run ended with SIGNOFF PASS.
