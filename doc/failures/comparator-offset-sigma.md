# Comparator offset sigma twice its budget

## Symptom

The comparator offset testbench over 20 mismatch samples (`make comparator-offset`, tt_27C_1v80, schematic, VREF 0.5 V) gave a sigma of 8.88 mV against the plan's 4 mV, with a mean of -0.60 mV and a worst sample of -22.28 mV. Without mismatch the offset is 0.19 mV.

## Cause

The schematic's comment estimated 3.4 mV of sigma from the area of the input pair alone. Samples 6 and 13 were run again with one group of devices at a `mult` of 10000, which removes that group's mismatch and keeps every other draw. Without the pair's mismatch sample 6 moved from 12.27 to 11.27 mV. Without the cross-coupled latch it moved to 7.26 mV and sample 13 from -12.77 to -4.75 mV, and without every other device (clock, reset and sense) they moved to 6.26 and -10.26 mV. The minimum-size latch and the minimum-size devices around it set the offset, not the input pair.

## Fix

An exploration deck with twenty mismatched copies of the comparator in one deck split the offset sample by sample: the latch gave 4.8 mV rms, the reset switches 4.9 mV and the pair 3.4 mV. The latch and reset devices went to 4 and 1.68 um at minimum length, and the pair to 40 by 2 um, whose higher gm / ID divides the latch's and the reset devices' share. A tail of 8 um keeps the decision at 2.50 ns at ss_m20C_1v62 and 0.7 V. `make comparator-offset` now gives a sigma of 3.03 mV and a worst sample of -6.67 mV. The attempts are listed in the comparator offset record.
