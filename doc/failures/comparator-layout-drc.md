# DRC errors in the first drawn comparator

## Symptom

The first comparator layout matched its schematic in LVS, but DRC failed on three rules:

| Rule | Count | Place |
|---|---|---|
| LU.2, n-diffusion 15 um or more from a p-tap | 105 (Magic) | inner fingers of the MOS capacitor |
| m3.6 and met3.6, metal 3 area under 0.24 um2 | 7 (KLayout), 23 (Magic) | via stacks from the MIM bottom plates to the ground bus |
| li.3, local interconnect spacing under 0.17 um | 14 (KLayout), 70 (Magic) | bridges between the MOS capacitor rings, after the first fix |

Before that, the script's own short check stopped the drawing twice. In the channel between the latch rows, the FIRE_B stub of the p inverter and the OUT_FIRE stub of the reset switch below it fell at the same x and overlapped. Between the pair rows, the X_SKIP stub of M2A and the X_FIRE stub of M1B did the same.

## Cause

The MOS capacitor was first drawn as two devices of 40 fingers of 87.5 by 5 um, each in one guard ring. The ring lies up to 105 um from the middle fingers, and the kit's generator warns of this ("Fingers may need to be reduced"). The via2 and via3 stacks at the bus each left a metal 3 pad of only about 0.3 by 0.4 um. The first ring bridges were 0.6 um wide and placed on the ring corners, so they came within 0.17 um of the first source and drain columns.

In the channels, stubs from the row above and the row below share a channel. Two pins of different nets in line with each other short whenever the net from above has its track below the net from below.

## Fix

| Change | Reason |
|---|---|
| MOS capacitor as two rows of eight devices of five fingers, each with its own ring | every finger lies within 14 um of a tap, and the 80 fingers and their gate area stay the same |
| A 0.6 by 0.6 um metal 3 square on each bus via stack | meets the minimum area |
| Ring bridges exactly on the rings' side strips, 0.17 um wide | nothing new near the columns |
| In the latch channel, FIRE_B and SKIP_B take the level above OUT_FIRE and OUT_SKIP | the stub from above stops before the stub from below starts |
| The lower pair row's pads sit 0.5 um inside its contacts | the two stubs are 0.5 um apart |

DRC was then clean in both KLayout and Magic, and LVS still matched.

A later change, made against the offset (see the note "Clock coupling into one latch output of the drawn comparator"), moved the reset switches to the ends of the n latch row. The two joins of each latch output, one up to the p row's gate channel and one down to the n row's, then landed on the middle channel's output track 0.35 um apart, and their via2 broke the via2 and metal 2 spacing rules (m2.2, via2.2). The script's short check looks only at different nets, so it let this pass. Both joins of an output now cross at the same gap, beside the sense inverter's p device, and share one via.

When the latch's pfets became lvt at 0.35 um (see the note "The drawn comparator decides too slowly at ss_m20C_1v62"), each grew 0.2 um wider and the sense inverter's p device beside it moved 0.1 um out. The output columns, placed at that device's gap, then came within 0.19 um of the reset switches' pads, which reach the same output track from below, and KLayout and Magic flagged metal 2 and via2 spacing (m2.2, via2.2) at 8, 2 and 32 places. A first try at a wider gap between the devices of the p latch row moved the columns onto the CK_B gate pin of XMR3, which the script's short check stopped. The output columns now sit 0.1 um in from the gap, where they were before, and DRC is clean again with LVS matched.
