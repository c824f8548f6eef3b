# bias: ib_dac times R outside its window

## Symptom

ib_dac times a fixed res_high_po spanned 0.855 to 1.214 of its tt value over ss_1v70_0c and ff_1v90_70c. The trim DAC step window of 3.9 to 5.2 mV allows 0.867 to 1.156.

## Cause

The reference current itself was PTAT against res_high_po as intended (I x R at 0.909 and 1.145 of tt). The ib_dac mirror, however, was a single nfet_01v8 of W = 3.6 um beside a reference device of W = 20 um. The narrow-width threshold shift of the small device differs between corners, so the ratio ib_dac / Iref moved by -6 % and +6 %.

## Fix

Every nmos of the reference and its mirrors is built from one unit (W = 2 um, L = 8 um, 90 nA): 11 units for the reference, ib_lna and ib_st2, 2 units for ib_dac and 88 for the wide device. The product now spans 0.902 to 1.152 of tt.
