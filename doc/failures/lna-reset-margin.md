# LNA phase margin in reset

In reset the OTA drives Cin and the input parasitics through the reset switch, with 15 pF of reset compensation switched in parallel with the 5 pF Miller capacitor. With the compensation switch alone in series with that capacitor, the reset phase margin was 59 degrees at tt_1v80_27c and 45 degrees at ff_1v90_70c.

A res_high_po resistor of about 28 kohm in series with the reset capacitor adds a zero below the reset crossover. The reset margin is now 79, 86 and 68 degrees at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c, and the run margin of 97 degrees is unchanged.
