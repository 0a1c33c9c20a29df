# Comparator seemed never to fire at 2 mV overdrive

## Symptom

The first comparator testbench (tt_27C_1v80, VREF 0.5 V, first comparator schematic) reported `wrong_decisions = 8`, which then counted two checks on each of four firing cycles. FIRE_NOW never rose while VOUT sat 2 mV below VREF, so every decision was "skip". The comparator was blamed, and a longer integration was proposed.

## Cause

The fault was in the testbench, not in the comparator. VOUT was fed from its source through about 57 ohm of res_high_po, with no capacitance on the node. When CK rises, the channel of the input pair forms and draws charge through the gates. With nothing to hold VOUT, that charge lifted VOUT by 31 mV, with its peak about 0.2 ns after the clock edge (same run), while the decision was being made. An input 2 mV below VREF was therefore seen as nearly 29 mV above it, and the skip side won every cycle.

In the converter, VOUT sits on the 1 nF output decoupling and on the flying capacitors, where the same charge is lost in the noise.

## Fix

The comparator testbench now feeds each input through the impedance that it sees in the converter:

| Pin | Testbench feed |
|---|---|
| VOUT | source alternating 2 mV below and above VREF, switched 10 ns into the low phase, through 0.24 ohm of res_generic_m4 onto the output decoupling array |
| VREF | 0.5 V through 10 kohm of res_high_po |
| CK | kit buffer (buf_4) on a supply of its own |
| FIRE_NOW | the phase generator, with the switch matrix as the load of its drivers |
| FIRE | kit buffer (buf_1), as the calibration logic's input |

Even cycles must fire and odd ones must not. A cycle counts in `wrong_decisions` when FIRE_NOW does not rise in a firing cycle, when it rises above 10% of the supply in a skipping cycle, or when the held FIRE is wrong at the end of the cycle. `delay_ns` is the worst time from the rise of CK to the rise of FIRE_NOW, both at half the supply, and a firing cycle without a rise counts as the whole 25 ns high phase. `kick_mv` is the worst deviation of VREF during the high phase from its level just before the edge. `current_ua` is the mean VDDC current of the comparator alone, because the phase generator has a rail of its own in this testbench.

With only the testbench changed, the first comparator decided 10 of 10 cycles right at tt_27C_1v80 in 1.25 ns, at 6.6 uA. Its reference kick was then found too large at ff_85C_1v98 (see the note on the reference kick), and the figures below are for the comparator with that fix. Each comes from the comparator testbench, schematic, 60 cycles.

| Corner | VREF (V) | `wrong_decisions` | `delay_ns` | `kick_mv` | `current_ua` |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0.5 | 0 | 1.25 | 0.59 | 6.6 |
| ss_m20C_1v62 | 0.5 | 0 | 2.01 | 0.27 | 4.2 |
| ff_85C_1v98 | 0.5 | 0 | 0.93 | 0.95 | 9.3 |
| ss_m20C_1v62 | 0.45 | 0 | 1.96 | 0.33 | 4.5 |
| ss_m20C_1v62 | 0.7 | 0 | 2.87 | 0.11 | 3.1 |
| ff_85C_1v98 | 0.45 | 0 | 0.93 | 1.03 | 9.6 |
| ff_85C_1v98 | 0.7 | 0 | 0.93 | 0.71 | 8.2 |

Note that the decision at 0.7 V, slow and cold, comes within 0.13 ns of the 3 ns budget, because the input pair has the least gate drive there.

To check that the testbench can fail, a copy with the two VOUT levels swapped was run at tt_27C_1v80 for 10 cycles. It reported `wrong_decisions = 10` and `delay_ns = 25`.
