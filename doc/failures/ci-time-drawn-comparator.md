# CI over its time with the comparator drawn

## Symptom

The CI run of revision f7492d2, the first to simulate the comparator from its extraction, took 63 minutes 18 seconds and 393 CPU minutes on 8 cores, over the 30 minutes that CI is allowed. Every whole-circuit run took three to four times as long as in the run of revision 40889b9: a converter run 671 to 848 s against 175 to 229 s. The CI run of revision facf1e8 on the project's CI took 4044 s.

## Cause

Two causes were looked for, and one was found.

Magic gives the comparator's hold capacitor as 80 separate lvt transistors, one for each gate stripe, where the schematic has one device of m = 80, and each of them is a full BSIM4 evaluation at every time point. The converter testbench at tt_27C_1v80, 0.5 V, 100 uA, run alone with ngspice on copies of one run folder, took:

| Comparator in the deck | Time points | CPU time |
|---|---|---|
| schematic | 92481 | 153 s |
| Magic's extraction, 80 capacitor fingers | 93861 | 216 s |
| Magic's extraction with the 80 fingers as one device of m = 80 | 93760 | 165 s |

The extraction's 388 wiring capacitors cost nothing that could be measured: removing them from a 3 us copy of the deck left its time at 62.1 s.

The rest of the threefold slowdown did not appear when the same decks were run again on a machine of the same kind. Eight copies of a 3 us converter deck, four with the extracted comparator and four with its schematic, run at once took 41 to 47 s and 30 to 38 s of CPU time, against 42 and 36 s alone, and the spec check of `signoff/apusc.toml` with the same decks, run here with `signoff run --only spec`, took 1253 s with converter runs of 191 to 319 s. Whether the earlier run shared its machine with other simulations is not recorded, and the load of the project's CI machine is not known, so that part of the slowdown is not explained.

## Fix

`make layout` now extracts the comparator with `signoff extract signoff/comparator.toml comparator`, which matches the layout with the schematic, and `scripts/merge_capacitor_fingers.tcl` merges the fingers of each MOS capacitor, the devices whose drain, source and body are one net, into one device of m equal to their count. `signoff/apusc.toml` names that netlist as the comparator's extraction. The fingers share every terminal, so the merged device carries the same charge: the resolution testbench's switching point at tt_27C_1v80 moved by less than 0.0001 mV. Every wiring capacitor is kept. `signoff/comparator.toml` still signs off the block on Magic's own netlist.

`make test` also runs the four sign-off configurations at once instead of one after the other. The drawn blocks' own configurations took about 7 minutes one after the other in the CI run of revision 8fe2ba2, the comparator's alone about 6, and they now run on the cores that the whole converter's fault check leaves free.

Mismatch is drawn once for the merged device, scaled by its count, instead of once for each finger. The hold capacitor's mismatch has no bearing on the decision, but it shifts the random draws of every device after it, so every mismatch figure was run again after the change.
