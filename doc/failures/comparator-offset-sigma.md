# Comparator offset sigma twice its budget

## Symptom

The comparator offset testbench over 20 mismatch samples (`make comparator-offset`, tt_27C_1v80, schematic, VREF 0.5 V) gave a sigma of 8.88 mV against the plan's 4 mV, with a mean of -0.60 mV and a worst sample of -22.28 mV. Without mismatch the offset is 0.19 mV.

## Cause

The schematic's comment estimated 3.4 mV of sigma from the area of the input pair alone. Samples 6 and 13 were run again with one group of devices at a `mult` of 10000, which removes that group's mismatch and keeps every other draw. Without the pair's mismatch sample 6 moved from 12.27 to 11.27 mV. Without the cross-coupled latch it moved to 7.26 mV and sample 13 from -12.77 to -4.75 mV, and without every other device (clock, reset and sense) they moved to 6.26 and -10.26 mV. The minimum-size latch and the minimum-size devices around it set the offset, not the input pair.

## Fix

None yet. A mend must give the latch and the reset and sense devices more area, or give the pair more gain before the latch decides, and must keep the decision at 2 mV within 3 ns at ss_m20C_1v62 and 0.7 V, where it now takes 2.87 ns. The offset stays an open item.
