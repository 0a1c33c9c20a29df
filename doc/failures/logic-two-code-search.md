# The search in two-code mode leaves the output far from VREF

## Symptom

In the logic testbench at tt_27C_1v80, 0.5 V and 300 uA, the search from reset in two-code mode ends at K = 3 instead of the known answer 5, and the output falls 204 mV below VREF during it (`two_code_search_droop_mv`). Tracking then brings K to 5 within the next 200 cycles.

## Cause

In two-code mode each trial code fires on every cycle, so nothing regulates the output during the search. Trial code 8 carries more than the load and lifts the output for 24 cycles, so the next trial (code 4), which carries less than the load, is still judged from an output above VREF and its bit is dropped. The output then falls through the rest of the search.

## Status

Open. The search is kept the same in both modes. A fix could regulate the output during each trial's settling cycles, for example by picking code 15 or code 0 from the decision there, which changes the search in two-code mode and needs the phase generator's cooperation to be judged on transistors.
