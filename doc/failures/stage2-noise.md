# stage2: input noise twice its target

## Symptom

The first OTA, with an undegenerated nfet load mirror (W/L 4/8), gave 198 nV/rtHz at 1 kHz referred to the stage input at tt_1v80_27c, against a target of 100 nV/rtHz.

## Cause

A .noise run with per-device contributions showed the flicker noise of the two load transistors as 80 % of the output noise power. Each added about 124 nV/rtHz referred to the input, because nfet flicker noise power in the PDK is about three times that of the pfet at the same gate area, and the load's transconductance is 0.75 of the pair's.

## Fix

Each load source was degenerated with 200 kohm of res_high_po (eight 25 kohm units). With gm*R near 2.7, the load's noise current and its threshold mismatch are divided by about 3.7. The input noise fell to 88 nV/rtHz at tt_1v80_27c (85.5 at ss_1v70_0c, 91 at ff_1v90_70c). The mirror node now sits 0.25 V above the driver's gate, which leaves a systematic input offset of about 0.9 mV, or -4.2 mV at the output, inside the 10 mV allowed for the untrimmed rest level.
