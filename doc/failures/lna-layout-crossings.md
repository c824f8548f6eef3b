# LNA layout shorts and opens found by LVS

The first complete LNA layout did not match its schematic in `signoff extract signoff/lna.toml lna` (29 nets against 30). Three faults caused it:

- The metal3 reset_gate drop from the bottom edge to the reset switches crossed the metal3 ib net of the network channel, so reset_gate and ib were one net. The drop now runs 1.5 um east of the ib drop, where no channel net reaches.
- The replica drain's metal2 drop to the channel crossed the metal2 noninv line, so replica_drain joined noninv. The drop now hops over noninv on metal3.
- The gates of the mirror's lower series devices were strapped together but not to d1. A metal2 link now joins the lower gate strap to the upper one.

After a later change the d1 drop of the mirror landed on the metal3 noninv drop to the pair, which the same check reported. The noninv drop was moved 8 um east. The extraction then matched.
