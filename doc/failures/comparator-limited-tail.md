# Current-limited tail stops the latch

## Symptom

In the offset exploration deck at tt_27C_1v80, a comparator with a 40 by 1 um input pair and a tail of 1 by 0.5 um flipped cleanly in only 3 of 20 mismatched copies, and the others never fired or never stopped firing across a 48 mV stair.

## Cause

A tail that limits the current holds the tail node near VREF plus one gate-source drop of the pair, about 1 V at VREF 0.5 V. The integration nodes X_FIRE and X_SKIP cannot rise above the tail node, and the latch's PMOS devices, whose sources they are, sit with their wells at VDDC. With that back bias their threshold is near 1 V, so they barely turn on and the latch does not regenerate.

## Fix

The tail stays a switch of minimum length (8 by 0.15 um), so the tail node stays near VDDC. The pair is made wide (40 by 2 um) to raise its gm / ID, which gives the integration its gain without starving the tail.
