# Calibration at 300 uA narrowed long after the search

## Symptom

The converter bench at 0.5 V and 300 uA, tt_27C_1v80, default mode, ended its search at code 13 at cycle 96 and narrowed to 12 at cycle 224, so its last code change missed the 200 cycles of the own row `cal_settle_heavy` (`signoff sim signoff/apusc.toml converter --at iload=300u`, 185 CPU s).

## Cause

Code 13 fires on exactly every other cycle there, so a 16-cycle window counts 8 firings. One slip of the pattern (two skips in a row) gives a window of 7, which the tracking took as too few and narrowed. When that slip comes is a matter of phase, so the last change can fall anywhere.

## Fix

Tracking narrows the code only after a window with fewer than 7 firings, one short of the search's target of 8, so a single slip does not move a code that the search kept. The search itself is unchanged. In the model the last change at 300 uA moves from cycles 126, 190 and 110 to 70, 94 and 70 at tt, ss and ff, and the ripple there changes from 29.5, 30.2 and 30.6 mV to 31.5, 27.0 and 32.3 mV, because a code that fires on 7 of 16 cycles is now kept. Two-code mode is the remedy for ripple at that load. The straddle case of the logic testbench now settles at code 1, which fires on just under 8 of 16 cycles, instead of pinning code 0.
