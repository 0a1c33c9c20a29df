# Pulse testbench measured no width

## Symptom

The first pulse testbench never produced a figure. ngspice stopped while reading the deck, and once that was mended every `meas` in the control block failed, so no OUT_N low time was ever written.

## Cause

Two slips in the deck, neither in the delay generator:

- The VDDC feed instanced `sky130_fd_pr__res_generic_m4` as a subcircuit (`XRSUP`). The res_generic models are resistor models and must be R elements.
- The measures took `{vdd}/2` inside `.control`, where braces are not evaluated, so the threshold was not a number.

## Fix

VDDC is fed through an R element of res_generic_m4, and every value that the control block needs (half the supply, slot length, IN's start and high time) is passed with `.csparam`. Each of the 32 slots is measured from its own IN rise (`td`), so a glitch in one slot cannot shift the edge count of the next.

You should also know how a failed measure shows up. ngspice keeps the old value of a measure that fails, so the deck resets both edge times to -1 before each slot. A failed slot is then written with a negative start or a zero width, and the figure script stops on it instead of reading a width.

## Figures after the fix

First-cut delay generator and bias, schematic, 120 ns of IN high a slot:

| Corner | Fine code 0 to 15 (ns) | Fine step (ns) | Coarse code 0 to 15 (ns) | Coarse step (ns) |
|---|---|---|---|---|
| tt_27C_1v80 | 0.45 to 10.16 | 0.31 to 0.92 | 3.31 to 82.78 | 4.86 to 5.61 |
| ff_85C_1v98 | 0.32 to 7.37 | 0.19 to 0.66 | 2.51 to 62.81 | 3.66 to 4.26 |
| ss_m20C_1v62 | 0.84 to 17.13 | | 6.38 to 118.9, code 15 cut | |

At ss_m20C_1v62 coarse code 15 lasted until IN fell, so its width was IN's high time and not its own delay. The figure script refuses such a slot, and the testbench now holds IN high for 160 ns in 200 ns slots. The uneven fine step and the coarse ratio of about 8 are covered in the note on the mirror kick.
