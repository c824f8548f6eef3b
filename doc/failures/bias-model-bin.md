# bias: start-up pull-up outside the model bins

## Symptom

At ss_1v70_0c the kit model stopped with a fatal parameter check (Pclm not positive), so no analysis of the bias block ran at that corner.

## Cause

The start-up pull-up was a chain of pfet_01v8 devices of W = 0.42 um and L = 20 um, which has no valid bin in the ss model.

## Fix

The pull-up uses W = 0.5 um at the same length. It runs at every corner and carries about 155 nA at tt.
