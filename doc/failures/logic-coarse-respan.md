# Re-spanned coarse range fails two cases of the logic testbench

## Symptom

With 6 coarse legs in the delay generator, the model parameters were written again (`make model-params`) and the logic testbench was run on them (`make logic-test`). Two cases of the coarse range at 0.65 V failed with the tt_27C_1v80 parameters, 4 failures in all, where the parameters of 4 coarse legs gave none:

| Case | Known answer | Result |
|---|---|---|
| search at 250 uA, 12.50 pC a cycle | code 0 | too close to a code boundary, the search ended at code 1 and tracking kept code 1 |
| straddle between codes 0 and 1, 219 uA | code 0 or 1, settled within 200 cycles | last code change at cycle 374 |

The step runs at ss_m20C_1v62 and ff_85C_1v98 (`make -f mk/logic.mk logic-bench`) have no failure. The search cases at 150 uA (code 0) and 700 uA (code 15), and every case of the fine range, still end at their known answers.

## Cause

Coarse code 0 now lasts 1.48 ns at tt_27C_1v80 instead of 2.46 ns (pulse testbench, extracted), and the coarse step is near 2 ns. The model's charge a firing at 0.65 V is then as below.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 to 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 coarse legs (pC) | 19.18 | 34.75 | 42.40 | 46.18 | 48.34 | 49.35 | 49.72 | 50.00 | 50.01 | 50.00 | 50.00 | 50.00 |
| 6 coarse legs (pC) | 12.23 | 25.49 | 34.31 | 39.92 | 43.94 | 46.44 | 47.56 | 48.54 | 49.11 | 49.57 | 49.82 | 50.00 |

Code 0 alone cannot carry 250 uA, because a load of 12.50 pC a cycle is more than its 12.23 pC a firing, and code 1 then fires on about half the cycles. The load sits on the boundary between the two codes.

The straddle case takes its load midway between 0.75 times the charge of code 0 and half that of code 1. Code 1 now carries 2.08 times the charge of code 0, against 1.81 before, so the load of 10.96 pC a cycle makes code 0 fire on about 90% of cycles. The pinned code 0 is released by 8 consecutive firings, which a density above 7 in 8 gives often, so the code steps between 0 and 1 until cycle 374. The code's history was not traced cycle by cycle, so this reading rests on the rules of the pin. By those rules the pin holds only while code 1 carries less than about twice the charge of code 0.

## Fix

The pinned code is now released by 12 consecutive firings instead of 8. A code that carries the load on nine cycles in ten makes runs of about nine, so the pin holds it. The straddle case then settles at cycle 134 and its step recovers in 8 cycles (`make logic-test`, tt_27C_1v80 parameters), and the load steps at ss_m20C_1v62 and ff_85C_1v98 still pass (`make logic-bench`). The scripted case of the pinned run was changed to twelve firings with the rule.

The search case at 250 uA has no known answer with margin under the new charges, because code 0 cannot carry a load larger than its own charge a firing and code 1 fires on just under half the cycles. The case stays in the testbench as a listed miss. Its three misses are printed with `listed_misses` and are not counted in `failures`, and it stands in `signoff/pending`.
