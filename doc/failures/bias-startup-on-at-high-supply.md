# bias: start-up switch left on at the high supply

## Symptom

At ss_1v70_0c with the supply at 1.9 V (`signoff sim signoff/kelsense.toml psrr --corner ss_1v70_0c --at vdd=1.9`, schematic), the start-up's kick node sat at 1.24 V in the operating point and through the calibration transient. The start-up switch carried 20 nA from vbp into vbn, 2.3 % of the diode branch (startup bench at the same corner and supply). psrr_1k_db fell to 64.1 dB, psrr_100k_db to 49.1 dB and vcm_supply_1k_db rose to -46.7 dB. At tt_1v80_27c and 1.9 V the kick node sat at 1.11 V with 6.5 nA in the switch. The startup row still passed, because it checks only that the reference starts.

## Cause

The pull-up was four pfet_01v8 of 0.5/20 um in series, with 122 nA at 1.7 V and up to 208 nA at 1.9 V over the corners. The sense device that holds the kick gate low was two units of the reference mirror, which saturate near 180 nA, so at 1.9 V the pull-up won and the kick gate rose until the switch conducted.

## Fix

The pull-up is eight devices of 0.5/20 um (55 to 103 nA over the corners and both supply ends) and the sense device is four units (360 nA). The kick gate now stays within 12 mV of vss, and the switch carries at most 1.2e-14 of the diode branch (startup bench, three corners, 1.7 and 1.9 V, schematic). The longer pull-up delays the start by 1.5 us at most, and the reference is up within 4.5 us of the supply reaching 90 % for both ramps. The rows startup_off and psrr_1k_supply hold the switch current and psrr_1k at 1.7 and 1.9 V at every corner. psrr_1k_db is now 79.2 to 86.7 dB there.
