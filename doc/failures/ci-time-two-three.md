# CI over its time with the 2:3 ratio

## Symptom

The first `.ci/run` with the 2:3 ratio, on a clean clone of revision 25546d2, took 49 minutes 29 seconds of wall time and 344 CPU minutes, against the 30 minutes that CI is allowed, with 2654 s in the spec check of `signoff/apusc.toml` (Run records, section CI time). The run of revision c063bc3, with no change for time, took 47 minutes 33 seconds and 329 CPU minutes, with 2466 s in that spec check. The eight 2:1 converter runs that started first took 718 to 806 s of wall time and the later 2:1 runs 353 to 558 s, against 164 to 386 s in the CI run of revision ef41ee4, with the same 0.5 ns step cap, the same forced time points and about the same number of time points (88563 at tt_27C_1v80, 0.5 V and 100 uA). The new rows added 14 runs, of 51 to 313 s each.

## Cause

The time of each time point about doubled. Three copies of the converter testbench, each held 2 us at tt_27C_1v80, 0.5 V and 100 uA with the comparator, the delay generator and the bias extracted, ran beside that CI run and took, in user CPU time:

| Netlist | CPU time |
|---|---|
| revision 4d775fe, before the 2:3 ratio | 46.9 s |
| revision 25546d2 without the high-range comparator and the comparator select | 74.4 s |
| revision 25546d2 | 90.7 s |

The switch matrix's 2:3 switches and the phase generator's 2:3 gates and drivers cost a factor of 1.59, and the high-range comparator with the select a further 1.22, although all of them are static in 2:1. The new rows then add their own runs on top. The three times are from a loaded machine and compare with each other only.

## Fix

Not found yet. The spec check must either simulate fewer devices per time point in the 2:1 runs or run fewer or shorter 2:1 runs, and neither was tried in this landing. One lead was measured but not applied. The same 2 us deck of revision 25546d2 took 64.7 s of user CPU time with ngspice's default solver and 51.7 s with `.options klu`, on an idle machine. The output differed by 0.023 mV at most. A change of solver moves every figure a little, so it needs a CI run of its own.
