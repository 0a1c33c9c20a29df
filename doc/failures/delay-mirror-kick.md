# Uneven fine steps and a coarse ratio of 8

## Symptom

The first-cut delay generator ran in the pulse testbench (tt_27C_1v80, schematic) with a fine step that grew from 0.31 ns at code 1 to 0.92 ns at code 15, above the 0.7 ns budget. The coarse step was 8.2 times the fine one, although the mirror legs were drawn for a ratio of 5 (10 legs against 2).

## Cause

The mirror gate line IBIAS was kicked at every rise of IN. While IN is low, the legs pull TAIL and FINE to ground and sit in triode with no drain voltage. When IN rises, their drains jump to about 0.8 V and the legs enter saturation, which moves charge onto their gates. The ten legs of 2 by 2 um hung on a diode carrying only 2.6 uA, so IBIAS rose by 61 mV at fine code 0 and 71 mV at fine code 15, and it recovered with a time constant near 16 ns, longer than any fine ramp. The fine current was therefore raised by a kick that lasted through the whole ramp, by more on long codes, while the coarse legs (two of them, an 18 mV kick) were hardly affected.

A second, smaller error came from the bank switches. Bits 0 and 1 both used 0.42 um transmission gates, so the two units of bit 1 lagged the ramp twice as much as the one unit of bit 0, and the steps alternated by about 10%.

## Fix

| Change | Reason |
|---|---|
| 1.7 pF of MOS capacitance (two nfet_01v8 of 10 by 10 um) on IBIAS inside the delay generator | holds the kick near 6 mV (fine) and 1.2 mV (coarse) |
| Diode and legs of 1 by 1 um | a quarter of the gate area and half the drain junction of the 2 by 2 um legs |
| 4 coarse legs and 17 fine legs behind the RANGE switch | a ratio of 5.25, with the coarse step near 3 ns |
| Bank switches of 0.42, 0.63, 1.26 and 2.52 um for bits 0 to 3 | the banks of bits 1 to 3 lag the ramp alike |
| Precharge and discharge switches of 0.5 um, unit capacitor of 2.1 by 1 um | less fixed ramp capacitance, so coarse code 0 comes down to about 2.3 ns |
| Bias resistor of three res_high_po segments in place of four | 3.3 uA at tt, so the whole bank scales up with the current |

## Figures after the fix

Pulse testbench, schematic, 160 ns of IN high a slot:

| Corner | IBIAS (uA) | Fine code 0 to 15 (ns) | Fine step (ns) | Coarse code 0 to 15 (ns) | Coarse step (ns) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 3.27 | 0.55 to 8.88 | 0.44 to 0.60 | 2.26 to 46.77 | 2.88 to 3.09 |
| ss_m20C_1v62 | 1.98 | 0.96 to 14.32 | 0.81 to 0.91 | 4.17 to 74.06 | 4.52 to 4.82 |
| ff_85C_1v98 | 4.89 | 0.35 to 6.43 | 0.33 to 0.43 | 1.52 to 34.82 | 2.16 to 2.28 |

The fine steps at code 1 (0.44 ns) are still the shortest, because the leg drains share charge with the ramp node when IN rises, and that sharing shortens the low codes most.
