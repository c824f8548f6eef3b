# LNA pseudo-resistor replica out of saturation

The pseudo-resistor gate bias first came from a diode-connected replica with its source at vcm. At ff_1v90_70c the replica needed only 4 to 8 mV of gate-source voltage for its current. With the drain tied to the gate, the replica was not saturated and carried about a quarter of its saturated current, so the pseudo-resistors fell to 3.4e11 ohm.

A source follower now sits between the replica drain and the gate line, so the replica has at least one follower gate-source voltage across it. The replica also had eight 10 um by 20 um devices, and the reverse leakage of their drains to the vcm well took most of the 5 pA replica current at ff_1v90_70c. It is now one 80 um by 2 um device at 21 pA. The pseudo-resistors measure 1.5e12, 1.2e12 and 2.9e12 ohm at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c.
