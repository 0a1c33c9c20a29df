# Decision resolution missed with the comparator drawn

## Symptom

In the CI run of revision f7492d2, the first with the comparator simulated from its extraction, the own row `decision_resolution` missed at tt_27C_1v80. The resolution testbench put the switching point of the whole-circuit deck at 1.48 mV with the benches' time points and at 0.28 mV with the 0.05 ns cap, 1.19 mV apart against the row's 1 mV. At ss_m20C_1v62 and ff_85C_1v98 the two decks agreed within 0.0001 mV.

## Cause

Not found yet. The drawn comparator decides in about 1.1 ns at tt_27C_1v80, and the benches force a time point only every 0.4 ns in the first 3 ns after each rising CK edge, so one decision near the threshold may fall between the forced points. This has not been checked in a run.

## Fix

Open. The row fails CI until the cause is found and the benches resolve each decision to 1 mV again.
