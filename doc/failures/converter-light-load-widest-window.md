# Widest-code window without a firing at light load

## Symptom

The converter testbench at 0.65 V and 20 uA, run with the 4 coarse legs of the delay generator for comparison, gave a reduction of -33.5% at ff_85C_1v98: 14.35 mV of ripple at the calibrated code against 10.75 mV at the widest code. The same point gave 60.0% at tt_27C_1v80 and 45.7% at ss_m20C_1v62, where the widest code read 33.52 and 22.44 mV.

## Cause

The widest-code ripple is the peak-to-peak output over the last 0.8 us (16 cycles) of the reset, in which code 15 fires whenever VOUT is below VREF. At 20 uA the load takes 1 pC a cycle, and code 15 carries 34 to 61 pC a firing at 0.65 V, so it fires only once in 34 to 61 cycles. The 16 cycles held one firing at tt and ss but none at ff, where the window read the droop of the load alone. Which case a run meets depends on where the firings fall, not on the circuit. The P1 rises in the waveform table confirm it: 0 in the window at ff, 1 at tt and ss.

## Fix

| Change | Reason |
|---|---|
| The testbench sets the window to 64 pC of load, and never less than 0.8 us (`widest_span`), and moves the release of reset and the end of the run with it | at 20 uA the window spans 64 cycles, longer than the longest gap between firings of code 15. Every point from 80 uA up keeps its 0.8 us and its timing |
| The figure script fails a run in which VOUT rises by less than half the window's peak-to-peak (`waveform::largest_rise`) | only a firing lifts VOUT, so a window without one cannot pass as a ripple |

The run of 4 legs at ff_85C_1v98 now fails the figure script, which reports a rise of 0.05 mV.
