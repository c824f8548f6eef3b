# bias: pre-charge not settled at reset release

## Symptom

With a 250 kohm pre-charge resistor and the 3 pF filter capacitor, the filter node was still 0.56 mV below the tap at reset release at ss_1v70_0c after a 1 us supply ramp. The pre-charge error budget is 1 mV at vout, which is 0.55 mV at vcm.

## Cause

The time constant is dominated by the output impedance of the divider (0.9 Mohm at tt, higher at ss), and the series resistor added another 30 %.

## Fix

The series resistor is 100 kohm. The settling error at release is -0.22 mV at ss_1v70_0c and below 0.04 mV at the other corners. The charge injected when the switch opens moves the node by a further -0.08 to -0.14 mV.
