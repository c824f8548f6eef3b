# bias: vcm pulled off the divider by the pre-charge switch

## Symptom

The filter node settled at 0.25 V instead of the 0.5 V divider tap at tt_1v80_27c, and vcm followed it.

## Cause

The pseudo-resistor is far above 1e12 ohm at zero bias. The pre-charge switch was a plain nfet_01v8 with its bulk at vss, so the leakage of its drain junction (and the simulator's minimum conductance across that junction) set the DC level of the filter node.

## Fix

The switch sits in an isolated p-well tied to the tap, and the n-well of both pseudo-resistor devices is tied to the tap as well. No junction on the filter node then has a DC voltage across it, and vcm sits within 0.22 mV of 5/18 of the supply at every corner.
