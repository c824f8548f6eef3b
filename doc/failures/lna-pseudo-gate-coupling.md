# LNA gain droop from the pseudo-resistor gate line

The gain changed by 0.1 dB between 20 Hz and 1 kHz. The gate line of the pseudo-resistors is driven from about 1e9 ohm, so above a few hundred hertz it floats. The channel capacitance of the two feedback devices (about 40 fF to each end) then couples out to inv through the gate line and adds to Cf.

A 2.5 pF capacitor from the gate line to vcm holds the gate still across the band. The gain from 20 Hz to 5 kHz now stays within 0.1 dB of 40 at every corner.
