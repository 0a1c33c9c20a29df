# Clock coupling into one latch output of the drawn comparator

## Symptom

The first drawn comparator was clean in DRC and matched in LVS, and the integration nodes X_FIRE and X_SKIP came out within 0.3% of each other (19.28 and 19.34 fF of wiring). Yet the offset testbench on the extracted netlist, without mismatch, gave a systematic offset far above the 1 mV row, against 0.33 mV on the schematic at tt_27C_1v80:

| Corner | `offset_mv` | CPU |
|---|---|---|
| tt_27C_1v80 | 7.35 | 197 s |
| ss_m20C_1v62 | 4.16 | 187 s |

## Cause

The latch outputs OUT_FIRE and OUT_SKIP must cross over to the other side's gates twice, once in the gate channel of the p latch row and once in that of the n latch row, so each channel holds one output track nearer the clock tracks than the other. In the n row's channel the OUT_SKIP track lay next to CK_BD, which gave 0.62 fF from CK_BD to OUT_SKIP against 0.22 fF to OUT_FIRE. CK_BD falls after the reset of the outputs has let go, so the extra charge pulls one floating output below the other just before it starts to regenerate.

The outputs are far more sensitive than their size suggests. On the extracted netlist with every wiring capacitor removed, a reduced offset testbench (VOUT over 12 mV each side of VREF at 1 mV a cycle, tt_27C_1v80) gave these offsets:

| Added to the bare netlist | `offset_mv` | CPU |
|---|---|---|
| nothing | 0.22 | 142 s |
| 0.1 fF from CK_BD to OUT_SKIP | 2.23 | 149 s |
| 0.1 fF from CK_B to OUT_SKIP | 1.73 | 166 s |
| 0.3 fF from OUT_SKIP to GND | 1.22 | 152 s |

So 0.1 fF of unbalanced clock coupling is worth about 1.5 to 2 mV, and 0.1 fF of plain load about 0.3 mV.

## Fix

Each attempt below was extracted and simulated on its own.

| Attempt | Change | Unbalanced coupling, OUT_FIRE against OUT_SKIP (fF) | `offset_mv`, tt_27C_1v80 |
|---|---|---|---|
| 1 | first layout | CK_BD 0.22 against 0.62 | 7.35 (full testbench) |
| 2 | three free tracks between the outputs and the clocks in both channels | CK_BD 0.19 against 0.30, CK_B 0.73 against 0.70 | 3.34 (full testbench) |
| 3 | reset switches moved to the ends of the n row, so that the CK_B and CK_BD stubs pass beside the output tracks and not across them, six free tracks, and the output nearer the clock swapped in the p row's channel so that each output is nearer the clocks in one channel | CK_BD 0.08 against 0.04, CK_B 0.49 against 0.55 | 0.73 (reduced testbench) |

The figures of the final layout at every corner are in the table below, from `signoff run` of the comparator's own configuration.
