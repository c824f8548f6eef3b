# bias: start-up switch left on at the high supply

## Symptom

At ss_1v70_0c with the supply at 1.9 V (`signoff sim signoff/kelsense.toml psrr --corner ss_1v70_0c --at vdd=1.9`, schematic), the start-up's kick node sat at 1.24 V in the operating point and through the calibration transient. The start-up switch carried 20 nA from vbp into vbn, 2.3 % of the diode branch (startup bench at the same corner and supply). psrr_1k_db fell to 64.1 dB, psrr_100k_db to 49.1 dB and vcm_supply_1k_db rose to -46.7 dB. At tt_1v80_27c and 1.9 V the kick node sat at 1.11 V with 6.5 nA in the switch. The startup row still passed, because it checks only that the reference starts.

## Cause

The pull-up (four pfet_01v8 of 0.5/20 um in series) carries 122 nA at 1.7 V and up to 208 nA at 1.9 V over the corners. The sense device that holds the kick gate low was two units of the reference mirror, which saturate near 180 nA, so at 1.9 V the pull-up won and the kick gate rose until the switch conducted.

## Fix

The sense device is eight units (720 nA), and the pull-up is unchanged. The kick gate stays within 12 mV of vss, and the switch carries at most 1.2e-14 of the diode branch (startup bench, three corners, 1.7 and 1.9 V, schematic). The reference starts within 2.3 us of the supply reaching 90 % for both ramps. psrr_1k_db is 79.1 to 85.9 dB at the three corners and both supply ends (psrr bench). The rows startup_off and psrr_1k_supply hold both figures at 1.7 and 1.9 V at every corner.

A first fix halved the pull-up with eight devices in series and four sense units. The longer chain charges its own gate capacitance slowly, and in the calibration bench at ff_1v90_70c (`signoff sim signoff/kelsense.toml calibration --corner ff_1v90_70c --samples 0`) the reference started about 4 us after the supply had settled. In that run the channel came up with vcm at 0.125 V at reset release and the search ended at code 31 with -911 mV at vout. The same deck run by hand came up normally, so the power-up is marginal when the reference starts late. The four-device pull-up starts the reference during the supply ramp.
