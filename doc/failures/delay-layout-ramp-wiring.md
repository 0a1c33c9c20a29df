# Long RAMP and DET wiring in the first delay generator layout

## Symptom

The first drawn delay generator matched its schematic and was clean in DRC, but the pulse testbench on the extracted netlist missed the fine minimum row of the specification at every corner:

| Corner | Fine code 0 (ns) |
|---|---|
| tt_27C_1v80 | 3.73 |
| ss_m20C_1v62 | 6.69 |
| ff_85C_1v98 | 2.49 |

The schematic gives 0.55, 0.97 and 0.35 ns.

## Cause

The first floorplan joined the two logic channels at the right end of the rows, about 30 um past the devices, so RAMP, DET and the bank lines ran the full width of the block twice. Extraction gave 44 fF of wiring on RAMP and 25 fF on DET, against the 3.5 fF and 0.5 fF that the schematic had estimated. DET is charged by the weak pull-up of the threshold inverter, so its load delays the end of every pulse, and the RAMP load adds to every code. The bank lines carried 27 to 36 fF each, which is more than a whole unit on bit 0, so the step from code 7 to code 8 was also at risk.

## Fix

| Change | Reason |
|---|---|
| Each net crosses the logic row in the gap beside its own device | no track runs to the end of the row |
| Threshold inverter and buffer at the middle of the logic row, bank switches either side with bit 0 innermost | DET is shortest and each bank line grows with its weight |
| DET and RAMP on the tracks nearest the logic row, one free track apart | shortest stubs and less coupling between the two |
| Capacitor bank centred over the crossings of the bank lines | short bank tracks |

Extraction then gave 17.8 fF on RAMP, 3.8 fF on DET and 9.5, 12.0, 17.5 and 23.6 fF on bank lines 0 to 3. Fine code 0 came to 1.30 ns at tt_27C_1v80 and 2.28 ns at ss_m20C_1v62 (pulse testbench, extracted), still above the 2 ns row when slow and cold. The threshold inverter note covers the rest.
