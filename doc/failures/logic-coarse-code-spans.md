# Coarse codes above 1 give no search case with margin

## Symptom

The search case at 0.65 V and 360 uA in the coarse range ended at its known answer, code 1, but the testbench counted the load as too close to a code boundary. No load at 0.65 V gives a known answer from 1 to 14 with margin.

## Cause

The count of firings in a window of 16 cycles can differ from 16 L / Q by up to one firing, so a load L has a known answer with margin only when 2 L is at least the charge Q of its code and 16 L is at most 7 times the charge of the next code. Neighbouring codes must therefore differ by more than 8/7 in charge. With the tt_27C_1v80 parameters of 4 coarse legs the coarse codes at 0.65 V delivered the charges below, because the flying capacitors were nearly fully charged from code 3 on and fully charged from code 7 on.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 to 15 |
|---|---|---|---|---|---|---|---|---|
| Charge per firing (pC) | 19.30 | 34.73 | 42.44 | 46.16 | 48.33 | 49.36 | 49.71 | 50.00 |

The steps from code 1 upward are 1.22 and then under 1.1, and the margin is also taken over the output voltage at which the model samples the charge, so code 1 has no margin either. In the fine range at 0.5 V, codes 0 to 4 and code 15 have margin.

With 6 coarse legs the charges at 0.65 V are 12.23, 25.49, 34.31, 39.92 and 43.94 pC for codes 0 to 4, and they reach 50.00 pC at code 11. The steps are 2.08, 1.35, 1.16 and 1.10, so by the rule above codes 0, 1 and 15 can have margin and code 2 only in a band of about 0.3 pC a cycle, before the model's spread of output voltage is taken into account. No case has been run at these loads.

## Fix

The coarse search cases use 150 and 250 uA (code 0) and 700 uA (code 15). The coarse range is covered further by the load between codes 0 and 1, the range restart and the hold case. Note that a coarse code from 11 to 15 gives the same pulse of charge (7 to 15 with 4 coarse legs), so in that span the width of the pulse no longer sets the ripple. With 6 coarse legs the case at 250 uA lies on the boundary of codes 0 and 1 and fails (note "Re-spanned coarse range fails two cases of the logic testbench").
