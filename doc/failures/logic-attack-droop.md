# Fast attack drooped 30 mV slow and cold

## Symptom

With the attack widening by 4 on the second consecutive firing after a sparse window at code 0 and by 8 on the next, the load bench at 0.5 V without mismatch drooped 29.67 mV at tt_27C_1v80, 30.05 mV at ss_m20C_1v62 and 19.15 mV at ff_85C_1v98 after the 20 to 300 uA step (`signoff sim signoff/apusc.toml load --at vref=0.5 --samples 0`), against the own row's 30 mV. The output reached its lowest point in the cycle after code 4 fired, because code 4 carries less than the 15 pC that 300 uA takes in a cycle.

## Cause

The first two firings after the step are at code 0 whatever the rule, so the droop is set by the third cycle's pulse. A first step of 4 leaves that pulse short of the load.

## Fix

The attack widens by 8 and then by 4, which reaches the same code 12 one cycle later and makes the third cycle's pulse carry more than the load. The same runs then droop 27.16 mV at tt_27C_1v80 and 27.50 mV at ss_m20C_1v62. The model agrees on the direction (34.70 against 37.03 mV at ss_m20C_1v62, logic testbench with the step alone), although it reads every droop about 7 mV deeper than the transistors.

The attack's return first used the target of 8 of 16. At 300 uA the right code fires on about every other cycle, so a window of 7 firings sent it back to the code before the last widening and then to code 0. The return then used the window of fewer than 7 firings that narrows the code, and now takes a quiet window of fewer than 4 (see the note on the attack's stale return).
