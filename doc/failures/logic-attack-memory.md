# Fast attack kept a stale return after a false start

## Symptom

In the CI run of revision 22fc806, the load testbench's four mismatch samples at each corner drooped 17.6 to 27.8 mV after the 20 to 300 uA step at 0.5 V in eight samples, but 103.4 mV (tt_27C_1v80, sample 4), 69.3, 77.3 and 119.7 mV (ff_85C_1v98, samples 2 to 4). In ff sample 3 the mean output under 300 uA was 33.3 mV from VREF, close to the specification's 35 mV.

## Cause

Two rules of the attack met the mismatch samples. In ff sample 3 an attack had started at light load before the step, from a pair of firings, and the first thin window had returned the code to 0. The step came before a second thin window, so the attack was never ended. Tracking then widened the code in runs of four up to 15, and the next thin window sent it back to code 0, the code held before that old attack, under the full load. In tt sample 4 and ff sample 4 the comparator's offset had widened the code at the release of HOLD, and the code was still 1 when the step came. The attack was armed only at code 0, so only runs of four widened the code, one code a cycle.

## Fix

A return arms a fresh attack, and a widening by tracking after the first return ends the old one, so its return can no longer fall on a later load. The attack is armed by a window with fewer than 4 firings at any code as well as by a sparse window at code 0, because so few firings mean a light load whatever the code, while a calibrated code never fires that seldom. For the same reason a pinned code may arm it, and the attack clears the pin. In tt sample 4 the code had been pinned at 0 before the step, which had kept the attack off.

With a return armed, the logic testbench's step at tt_27C_1v80 showed the next weakness: code 12 under 300 uA fires on about every other cycle, a window of 6 firings returned it to code 8, and the droop in the model grew from 24.5 to 34.5 mV. A return therefore takes a quiet window (fewer than 4 firings), which a short overload gives once it is over, and a window of 4 to 6 firings narrows by one as in plain tracking. Scripted cases of the logic testbench hold each rule and fail on the logic before it.

The map of the model (`make map`) then showed a false attack at 0.7 V and 200 uA, fast and hot: coarse code 0 fires on about every other cycle there, a window of 7 firings armed the attack, a pair of firings widened the code to 8, and code 8 fired 4 to 6 times a window, so it narrowed one code a window and read 39.3 mV of ripple over cycles 200 to 360. At code 0 the attack is now armed only by a window with fewer than 7 firings, and the point reads 17.7 mV at code 0 again.
