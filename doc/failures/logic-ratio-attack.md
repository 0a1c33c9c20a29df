# Fast attack cycles in 2:3

## Symptom

With AUTO_RANGE high at 0.8 V and 100 uA, the ss_m20C_1v62 parameters take the logic from fine 2:1 through coarse 2:1 to 2:3, because 2:1 has no headroom there from 1.62 V. In 2:3 the code then never settled. It went from 0 to 8 and back about every 25 cycles, and the output stood 12.59 mV above VREF on average with peaks near 0.83 V, against the testbench's 10 mV (`make -f mk/logic.mk logic-ratio-corners`, automatic case at 0.8 V). At tt_27C_1v80 the VREF sweep at 100 uA showed the same cycles near 0.88 V, with a mean error of 28.54 mV.

## Cause

2:3 code 0 carries 8.5 pC at 0.8 V with the ss_m20C_1v62 parameters, under twice the load's 5 pC a cycle, so it fires on about 59% of cycles and pairs of firings are normal. The first window after the step into 2:3 is thin, because the first 2:3 dump stacks the two capacitors that held the 2:1 output, and that window armed the attack. The next pair then widened the code by 8, which lifts the output by about 25 mV a firing in 2:3, a quiet window returned the code to 0, and the return armed a fresh attack. The attack's rules were made for 2:1, where code 0 that fires in pairs carries far less than the load and the calibrated code sits higher.

## Fix

The attack does not start while 2:3 is applied, and tracking in 2:3 widens by runs of four alone. A load step in 2:3 therefore droops for about four cycles before the first widening. With the fix the automatic case at 0.8 V settles in 2:3 at cycle 225 with a mean error of 0.44 mV at ss_m20C_1v62, and the sweep at 100 uA has a worst mean error of 3.73 mV at tt_27C_1v80. Nothing changes in 2:1. The scripted ratio case checks that a pair of firings after a quiet window at code 0 in 2:3 does not widen the code.

A load step from 20 to 300 uA in 2:3 was not run.
