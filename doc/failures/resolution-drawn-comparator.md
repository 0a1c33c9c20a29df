# Decision resolution missed with the comparator drawn

## Symptom

In the CI run of revision f7492d2, the first with the comparator simulated from its extraction, the own row `decision_resolution` missed at tt_27C_1v80. The resolution testbench put the switching point of the whole-circuit deck at 1.48 mV with the benches' time points and at 0.28 mV with the 0.05 ns cap, 1.19 mV apart against the row's 1 mV. At ss_m20C_1v62 and ff_85C_1v98 the two decks agreed within 0.0001 mV.

## Cause

The benches' time points were too far apart for the faster comparator. `decision_steps` forced a time point every 0.4 ns in the first 3 ns after each rising CK edge, and the drawn comparator, resized to decide within 3 ns at ss_m20C_1v62, decides in about 1.1 ns at tt_27C_1v80, so its whole integration and the start of its regeneration fell within two or three forced steps. Copies of the resolution testbench's deck at tt_27C_1v80, run by hand with only the kept setting changed and compared with the fine run of the same folder, gave these switching points:

| Kept setting | Switching point | From the 0.05 ns reference |
|---|---|---|
| a point every 0.4 ns for 3 ns, 0.5 ns cap (as before) | 1.478 mV | 1.194 mV |
| 0.5 ns cap lowered to 0.2 ns, points every 0.4 ns | 0.881 mV | 0.597 mV |
| a point every 0.2 ns for 3 ns, 0.5 ns cap | 0.2836 mV | 0.00004 mV |
| a point every 0.1 ns for 3 ns, 0.5 ns cap | 0.2836 mV | 0.00001 mV |

The kept run took 21.2 CPU s with a point every 0.2 ns and 25.4 s with one every 0.1 ns.

## Fix

`decision_steps` in the bench parts now forces a time point every 0.2 ns in the first 3 ns after each rising CK edge, sixteen points instead of eight, and the 0.5 ns cap holds for the rest of the cycle. A converter run has about 360 time points a cycle, so the eight more cost about 2% of its time. The resolution row at every corner in the CI run that the run records name gives the figures with this setting.
