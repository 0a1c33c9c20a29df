# The drawn comparator decides too slowly at ss_m20C_1v62

## Symptom

Once every bench simulated the comparator from its extraction, the comparator testbench (`signoff sim signoff/apusc.toml comparator`, three corners) gave a decision time of 4.03 ns at ss_m20C_1v62 and VREF 0.7 V and 3.04 ns at VREF 0.5 V, against the own row's 3 ns. The schematic with its estimated wire loads had given 2.50 ns there.

## Cause

The estimated wire loads of the schematic were 1 to 3 fF a node. The extraction gives far more: 19.4 fF on each integration node X_FIRE and X_SKIP, 24.5 fF on TAIL, 12 fF on each latch output and 12.9 fF on FIRE_B. A short copy of the extracted deck (4 cycles, the same netlist with one group of wiring capacitors removed at a time) at ss_m20C_1v62 and VREF 0.7 V split the 1.7 ns that the wiring costs as follows:

| Wiring removed | Decision time (ns) |
|---|---|
| none | 4.03 |
| X_FIRE and X_SKIP | 3.54 |
| OUT_FIRE and OUT_SKIP | 3.37 |
| FIRE_B and SKIP_B | 3.53 |
| CK_B, CK_D1 and CK_BD | 3.86 |
| TAIL | 3.97 |
| all of it | 2.36 |

The times along one decision showed three slow stages: the delay chain let X_FIRE go 0.65 ns after the tail turned on, X_FIRE then had to climb to about 0.8 V before the latch's pfets conducted, since their sources sit on X with their bodies on VDDC, and the sense inverter's 0.42 by 0.5 um pull-down took 0.6 ns to pull FIRE_B down through its wiring.

## Fix

Each step was tried on the same short copy of the extracted deck and then drawn:

| Change | ss_m20C_1v62, VREF 0.7 V (ns) |
|---|---|
| first drawn comparator | 4.03 |
| sense pull-down 0.84 by 0.15 um | 3.58 |
| and the tail 24 um in place of 8 um | 3.10 |
| and the delay chain's two releasing devices 1 um in place of 0.42 um | 2.84 |
| all three drawn and extracted | 2.97 |
| and the latch's pfets lvt at 0.35 um, drawn and extracted | 2.69 (Comparator offset, section Drawn comparator) |

A tail of 32 um gained 0.04 ns more and a clock inverter twice as wide 0.05 ns, so neither was taken. The kick stayed at 1.73 mV at ff_85C_1v98, as it comes from the pair's channel charge and not from the tail. The losing output now peaks at about 0.73 V at ff_85C_1v98, and the sense inverter on it stays above 1.87 V, so it does not flip.
