# Logic bench gave no figure under a planted fault

## Symptom

With the planted fault `logic_return_mark` applied, signoff's fault check reported that the logic bench "gave no value" and counted the run as a crash, which is no catch. The testbench had found the fault (`failures = 13`).

## Cause

The signoff bench ran `make logic-test`, which runs the Icarus testbench and stops with `$fatal` when any case fails. vvp then exits non-zero, make fails, and signoff takes the non-zero exit of a command bench as a run that could not complete, so the printed figures were thrown away.

## Fix

The signoff bench runs `make -f mk/logic.mk logic-bench`, which runs the testbench with `+no_fatal`. With that plusarg a failing case ends the run with `$finish` after the figures are printed, so it reaches the `logic_bench` row as a figure, while a crash of vvp or a missing `failures` or `reset_unknowns` line still fails the bench. A first fix that only ignored vvp's exit status was not enough, because signoff also rejects a run whose output has a line that starts with `FATAL`. `make test` still runs `logic-test`, which stops with an error on any failing case. Applied to a copy, the planted fault now gives `failures = 13` from `logic-bench` with exit status 0, and `logic-test` fails.
