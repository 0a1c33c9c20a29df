# Current-limited tail stops the latch

## Symptom

In the offset exploration deck at tt_27C_1v80 (clock period 10 ns), a comparator with a 40 by 1 um input pair and a tail of 1 by 0.5 um gave no single clean flip in 17 of 20 mismatched copies across a 48 mV stair.

## Cause

One copy without mismatch, with VOUT held 2 mV below VREF 0.5 V, shows why. The narrow, long tail passes so little current that the tail node and the integration nodes X_FIRE and X_SKIP rise to only 1.39 V by the end of the 5 ns high phase. The latch's PMOS devices, whose sources these nodes are and whose wells sit at VDDC, conduct only weakly, the outputs reach 0.55 and 0.33 V without regenerating, and FIRE_NOW stays low.

## Fix

The tail stays a switch of minimum length (8 by 0.15 um), so the tail node rises close to VDDC. The pair is made wide (40 by 2 um) to raise its gm / ID, which gives the integration its gain without starving the tail.
