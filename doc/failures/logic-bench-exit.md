# Logic bench gave no figure under a planted fault

## Symptom

With the planted fault `logic_return_mark` applied, signoff's fault check reported that the logic bench "gave no value" and counted the run as a crash, which is no catch. The testbench had found the fault (`failures = 13`).

## Cause

The signoff bench ran `make logic-test`, which runs the Icarus testbench and stops with `$fatal` when any case fails. vvp then exits non-zero, make fails, and signoff takes the non-zero exit of a command bench as a run that could not complete, so the printed figures were thrown away.

## Fix

The signoff bench runs `make -f mk/logic.mk logic-bench`, which prints the testbench's output, ignores vvp's exit status, and fails only when the `failures` or `reset_unknowns` line is missing. A failing case therefore reaches the `logic_bench` row as a figure. `make test` still runs `logic-test`, which fails on any failing case. Applied to a copy, the planted fault now gives `failures = 13` from `logic-bench` with exit status 0.
