# The search in two-code mode left the output far from VREF

## Symptom

In the logic testbench at tt_27C_1v80, 0.5 V and 300 uA, the search from reset in two-code mode ended at K = 3 instead of the known answer 5, and the output fell 204 mV below VREF during it. A change of TWO_CODE while tracking resumed two-code tracking from the default mode's code, which carries about twice a cycle's load because it fires on about half the cycles, so every cycle then fired a code near 12 where 5 was needed.

## Cause

The phase generator ignored FIRE_NOW whenever TWO_CODE was high, so nothing regulated the output while the search tried codes on every cycle. Trial code 8 lifted the output for 24 cycles, and the next trial was judged from an output above VREF.

## Fix

The logic drives the phase generator's every-cycle input (EVERY_CYCLE) itself, and raises it only once two-code tracking runs. Under reset, during a search and in the default mode the comparator gates the phases. In two-code mode the search keeps a bit only when every counted cycle of its window fires, which picks the widest code that carries no more than the load, and a change of TWO_CODE restarts the search. At 0.5 V and 300 uA the model search ends at code 6 and tracking holds K at 5 after one window (logic testbench, `make -f mk/logic.mk logic-bench`). While the search tries codes below the load the output still sags, by 68.6 mV in that run, because each trial lasts 24 cycles. The converter in two-code mode from reset gives 12.5 mV of ripple at tt_27C_1v80 on transistors (`make operating-range`).
