# Flow slack taken from the last path group

## Symptom

The flow's first run gave a setup slack of 11.13 ns and a hold slack of 0.21 ns, both correct, yet the figure test on a report with the worst path group listed first failed. It read 14.74 ns instead of 13.85 ns for setup at the slow corner, and 23.50 ns instead of 0.83 ns for hold at the fast corner.

## Cause

The flow's own metrics give only the worst slack over both corners, so a hook after the final report writes the worst slack of each path group at each corner, and the flow script reads it back. The reader collected the groups of a section with `dict lappend` on a nested key. `dict lappend` takes one key only, so each group was appended as a new `setup` or `hold` pair to the corner's entry, and the last pair won. In the flow's report the clock group `CK` came after `asynchronous` and was the worse of the two, so the real run was right by chance.

## Fix

Each section's list is now rebuilt with `dict set` on the nested key, and the minimum is taken over every group of the section. The tests read two reports with the worse group first in one and last in the other, with the worst setup at the slow corner in one and at the fast corner in the other, and one with a negative hold slack.

## Figures after the fix

Bench `flow`, run once for the routed logic, sky130hd slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, 5% derate:

| Corner | Worst setup slack | Worst hold slack |
|---|---|---|
| slow | 11.13 ns | 0.83 ns |
| fast | 13.82 ns | 0.21 ns |
