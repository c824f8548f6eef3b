# LNA pseudo-resistor against junction leakage

With the pseudo-resistors and reset switches in the substrate, the diffusions on the OTA inputs were reverse-biased by about 0.5 V. Their leakage (about 0.5 pA per small junction, and as much again from the simulator's default gmin of 1e-12 S across every junction) exceeds the roughly 20 fA that a 1e12 ohm pseudo-resistor conducts at its operating point. The input nodes moved until the pseudo-resistor carried the leakage, and its resistance fell to n·UT/I_leak, about 1e10 ohm.

Every diffusion on inv and noninv is now in an isolated p-well tied to vcm (body terminal vcm), so those junctions sit at zero bias. The same applies to the replica, whose source is at vcm.
