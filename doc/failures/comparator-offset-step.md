# Comparator decisions scattered with a coarse time step

## Symptom

The first run of the comparator offset testbench (tt_27C_1v80, schematic, no mismatch, VOUT ramped from 4 mV below VREF to 4 mV above it and back at 0.5 mV a cycle) capped the transient step at 0.2 ns to save time. Its decisions were wrong at both ends of the ramp. With VOUT 4 mV below VREF no cycle fired, with VOUT 4 mV above VREF every cycle fired, and in between the decision changed seven times on the rising ramp alone.

## Cause

The fault was in the testbench's time step, not in the comparator. A StrongARM resolves a millivolt input during the few hundred picoseconds after the tail turns on, and a 0.2 ns step is of that order. The integration error of the two integration nodes then outweighs the input. The comparator testbench, which decides correctly at 2 mV, already capped its step at 0.05 ns.

## Fix

The offset testbench caps its step at 0.05 ns. The same deck with VOUT ramped over 1 mV at 0.1 mV a cycle gave the same decision in every cycle with caps of 0.05 and 0.025 ns, flipping between 0.09 and 0.20 mV on the rising ramp and between 0.28 and 0.18 mV on the falling one, so 0.05 ns is fine enough. The ramp was first set to 15 mV each side at 0.5 mV a cycle. Two of twenty mismatch samples flipped outside it, so it now spans 30 mV each side at 1 mV a cycle, in the same 140 cycles and about five minutes a sample.

Note that the whole-circuit testbenches (converter, load and idle) cap their step at 0.5 ns. The offset testbench with that cap (tt_27C_1v80, schematic, no mismatch, VOUT ramped over 8 mV each side of VREF at 1 mV a cycle) fired with VOUT 7.7 and 8.2 mV above VREF and skipped with it 4.4 mV below, and its decisions changed four times on the rising ramp. Decisions within about 8 mV of VREF were therefore not resolved in those testbenches. They now force a time point every 0.4 ns in the first 3 ns after each rising CK edge, which the resolution testbench holds within 1 mV of a 0.05 ns cap at every corner (see the note "Whole-circuit benches misplaced each decision by several millivolts").
