# Slow threshold inverter on the drawn delay generator

## Symptom

With the wiring of the delay generator mended, the pulse testbench on the extracted netlist still gave 2.28 ns at fine code 0 at ss_m20C_1v62, above the 2 ns row of the specification. Coarse code 0 came to 8.0 ns against 4.2 ns on the schematic.

## Cause

Comparing the two ranges separates the ramp's load from the fixed delay. Coarse code 0 moved by about four times as much as fine code 0, which fits about 10 fF of added ramp load, but it leaves about 0.9 ns at ss_m20C_1v62 that does not depend on the range. That fixed part is the end of the pulse. The pull-up of the threshold inverter (pfet 0.42 by 0.5 um) charges DET, the buffer's gates and the drawn wiring while RAMP is still near the trip point, where that device carries only a few microamperes.

## Fix

The pull-up keeps its 0.42 um width and goes to the minimum length of 0.15 um, in the schematic and in the layout. Its trip point rises a little, and DET rises about three times faster. The pulse testbench (extracted, ss_m20C_1v62) then gives 1.30 ns at fine code 0 and 72 ns at coarse code 15, and the least fine step grows from 0.53 to 0.61 ns.
