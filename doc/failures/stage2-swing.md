# stage2: output short of vdd - 0.1 V at ff

## Symptom

With a 3 uA output source, a DC sweep of the stage's input at ff_1v90_70c stopped the output at 1.70 V, 100 mV short of the required vdd - 0.1 V. At tt_1v80_27c the output reached 1.717 V, only 17 mV beyond the limit, with the incremental gain already 5 % low.

## Cause

The output source must carry the feedback current as well as the driver's current. At the top of the range the current through R2 is (vdd - 0.1 V - v(sum))/R2, about 3.1 uA at ff, where res_high_po is low. A 3 uA source left the driver without current, so the loop opened before the output reached the limit.

## Fix

The output source was raised to 4 uA (four bias units) and the driver scaled to 3 uA to keep its current density. The output now reaches 1.83 V at ff_1v90_70c, 1.75 V at tt_1v80_27c and 1.66 V at ss_1v70_0c, with the incremental gain within 3 % of its mid-scale value at both ends. The OTA and feedback now draw 6.8 uA at tt_1v80_27c, including the 1 uA bias reference.
