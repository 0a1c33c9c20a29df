# Automatic range hops between coarse 2:1 and 2:3 near 0.9 V

## Symptom

With the plain step rule, a full window at code 15 one step up and a window at code 0 with fewer than 4 firings one step down, the logic hopped between coarse 2:1 and coarse 2:3 at the top of a VREF sweep. The sweep moved VREF from 0.45 to 0.9 V and back in 10 mV steps of 200 cycles, with the real-number model and its tt_27C_1v80 parameters as plant:

| Load | Setting changes | Changes against the sweep | Where |
|---|---|---|---|
| 20 uA | 8 | 2 | three times up to 2:3 and twice back to coarse 2:1 at 0.9 V |
| 40 uA | 8 | 3 | the same, and once more on the way down |
| 100 uA | 4 | 1 | up to 2:3 at 0.88 V, down at 0.89 V on the way down, and up again at once |

These runs used a copy of the logic in which the step down ignores the overload, and a copy of the logic testbench that runs the sweep cases alone. Neither copy is committed.

## Cause

Near VIN / 2 coarse 2:1 carries almost no charge (Q = G (VIN - 2 VOUT)), so at 0.9 V from 1.8 V code 15 fires on every cycle and the logic steps up. In 2:3, code 0 carries 6.8 pC at 0.9 V in the model, so a load of 20 or 40 uA (1 or 2 pC a cycle) makes it fire on fewer than 4 of 16 cycles in some windows, and the plain rule steps straight back down into the overload. The two thresholds overlap there, which they never do between the two ranges of 2:1, where coarse code 0 carries about 45% of fine code 15's charge.

## Fix

A step up from an overloaded coarse 2:1 now sets a mark. While it stands, the logic times each four firings at code 0, skips the first four after the step because the output is still refilling, and keeps the next four as the reference. The step down also needs four firings at code 0 that span more than 1.5 times the reference's cycles, a span still running counting once it is that long. That takes a third less load, or a lower output, where 2:3 code 0 carries more charge and coarse 2:1 has headroom again. With the rule the same sweeps change the setting 4, 4 and 2 times, every change in the sweep's direction (logic testbench, `make logic-test`, tt_27C_1v80 parameters).

| Load | Up to coarse 2:1 | Up to 2:3 | Down to coarse 2:1 | Down to fine 2:1 |
|---|---|---|---|---|
| 20 uA | 0.89 V | 0.90 V | 0.89 V | 0.85 V |
| 40 uA | 0.88 V | 0.90 V | 0.85 V | 0.79 V |
| 100 uA | 0.85 V | 0.88 V | not reached | not reached |

At 100 uA the logic stays in 2:3 down to 0.45 V. 2:3 code 0 carries 9.0 pC at 0.8 V, under twice the load's 5 pC a cycle, and about 17 pC at 0.45 V, where the model holds the gain of its 0.7 V point, so it never fires on fewer than 4 of 16 cycles and the step down of the plain rule is never reached either. The mark does not cause it.
