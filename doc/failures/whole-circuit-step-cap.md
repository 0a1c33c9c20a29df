# Whole-circuit benches misplaced each decision by several millivolts

## Symptom

The converter testbench at tt_27C_1v80, 0.5 V, 100 uA calibrated to code 3 and read 11.1 mV of ripple and 55.3% reduction. The same deck held at code 3 with the step capped at 0.05 ns read about 9.4 mV and 64.4%. The model bench had already seen 16.5 mV against 9.4 mV at ff_85C_1v98 in its held run. Every ripple and mean figure of the converter, load and idle testbenches carried this error.

## Cause

The fault was in the testbenches' time step, not in the circuit. The converter, load and idle testbenches capped the step at 0.5 ns to stay within about 5 CPU minutes a run. The StrongARM integrates for about 1 ns after each rising CK edge, so a few steps cover the whole integration and the latch starts from a differential that the integration error dominates. On a slow ramp of VOUT through VREF (resolution testbench, tt_27C_1v80, 96 cycles from 12 mV below VREF to 12 mV above it), the comparator with the 0.5 ns cap skipped cycles from 6.5 mV below VREF and fired up to 6.0 mV above it, and stopped firing 6.0 mV above the switching point of the 0.05 ns cap. A 0.2 ns cap was no better.

## Fix

A subcircuit of the bench parts (`decision_steps`) holds a repeating PWL source that drives only a resistor. Its breakpoints force a time point every 0.4 ns in the first 3 ns after each rising CK edge, and the rest of the run keeps the 0.5 ns cap. The converter, load, idle and resolution testbenches instance it with the clock's start and period. With the comparator drawn, the points were moved to every 0.2 ns (note "Decision resolution missed with the comparator drawn").

The resolution testbench runs the ramp twice in one deck, with this setting and with a 0.05 ns cap, and prints `switch_error_mv`, the difference of the two switching points. It reads 0.20, 0.00 and 0.20 mV at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98, against the limit of 1 mV. The converter testbench at tt_27C_1v80, 0.5 V, 100 uA now reads 9.64 mV of ripple and 63.5% reduction at code 3, against 9.59 mV and 63.7% with a 0.05 ns cap over the whole run, at 169 against 481 CPU seconds. The other settings that were tried, and their cost, are in the run records (Decision accuracy).
