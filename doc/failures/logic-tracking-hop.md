# Calibration tracking hops between two codes

## Symptom

When the load falls between two neighbouring codes, the tracking never settles. The narrower code fires in runs of four, which widens it, and the wider code fires on fewer than 8 of 16 cycles, which narrows it again. The failing case is ff_85C_1v98 at 0.5 V and 100 uA, where the load takes 5 pC a cycle, code 0 delivers 6.2 pC a firing (about 81% of cycles fire) and code 1 delivers 11.4 pC (about 44%). These charges come from a hand calculation, and no converter run has shown the case yet.

The straddle case of the logic testbench first reproduced it in Icarus with a stand-in plant of these charges:

| Logic | `straddle_settle_cycles` | Code changes after the search | Code at cycle 400 |
|---|---|---|---|
| Plain tracking | 390 | 30 | 2 |
| With hysteresis | 120 | 2 | 0 |

The stand-in plant has since been replaced by the real-number model with the tt_27C_1v80 parameters. The case now sits in the coarse range at 0.65 V and 318 uA, between codes 0 (19.3 pC a firing) and 1 (34.7 pC), where code 0 fires in runs of four and code 1 on fewer than half the cycles. There the hysteresis settles the code at 0 by cycle 119, and the planted fault `logic_return_mark`, which never pins, leaves it moving at cycle 400. You can run it with `make -f mk/logic.mk logic-test`.

With plain tracking the code steps from 0 to 1 and back about every 21 cycles, and reaches code 2 whenever the run at code 0 goes on for one more firing. The limit is 200 cycles after the release of reset.

## Cause

Each tracking rule acts on one code at a time and keeps no record of the last step, so nothing stops the code from walking back to a code that it has just left.

## Fix

The tracking now holds hysteresis. When a step would return to the code that was left within the last 32 cycles, the code stays at (or moves to) the narrower code of the pair and is pinned there. A pinned code ignores runs of four and windows of 4 to 7 firings. It is released by 8 consecutive firings, which widen it by one, or by a window with fewer than 4 firings, which narrows it by one. The normal rules then apply again.

Note that widening on each firing after the fourth of a run leaves no mark. Without this exception the step case of the testbench (load from 510 to 2550 at code 0) overshoots to code 12, narrows to 11 within 32 cycles, and pins code 11, which fires on only about 35% of cycles, instead of settling at code 9.

| Icarus case | What it shows |
|---|---|
| straddle | with the stand-in plant, the code settled at code 0 by cycle 120 and held to cycle 400 |
| straddle step | with the stand-in plant, a load step from 500 to 1500 at the pinned code recovered in 9 cycles |
| step | with the stand-in plant, a load step from 510 to 2550 at code 0 still recovered in 10 cycles and settled at code 9 |
| hysteresis | a return after 32 cycles pins and one after 33 does not, the pinned code holds under runs of four and windows of 4 to 6 firings, 8 consecutive firings widen it, and a window of 3 firings narrows it |

A release from the pinned code costs 8 firings instead of 4 before the first step, so a load step that meets a pinned code recovers about 4 cycles later than one that meets a free code.
