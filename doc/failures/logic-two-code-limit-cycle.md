# Two-code mode cycled its kept code between 4 and 7

## Symptom

The first two-code logic moved K up by one after every 16-cycle window that asked for K + 1 on every cycle, and down by one after every window that never asked. In the model at 0.5 V and 300 uA from reset (`model_run`, +two_code=1, cycles 300 to 460), K never settled. It climbed from 4 to 7 and fell back to 4 about every 96 cycles, and the ripple read 46.1 mV at tt_27C_1v80 and 69.6 mV at ff_85C_1v98, against 30.1 and 30.9 mV in the default mode. The same model held at K = 5 gave 12.4 mV.

## Cause

While K is one code too low, the output falls on every cycle of the window, so it is well below VREF when K moves. The right code then adds only the small surplus of K + 1 over the load each cycle, and can take longer than a window to work off the deficit. The window after the move still asks on every cycle, and K moves a second time, past the right code. The same happens on the way down, so the loop never rests.

## Fix

A move of K in the same direction as the last move waits for a second uniform window. A window that asks both ways clears the memory of the last move, and a move the other way is not delayed. With the fix the model holds K at 5 at 0.5 V and 300 uA with 12.4, 11.8 and 12.3 mV of ripple at tt, ss and ff, and the logic testbench checks that K reaches the known answer and then stays for 160 cycles.
