# Converter does not regulate

The first whole-circuit runs of the converter bench at tt_27C_1v80 (0.5 V, 100 uA, schematic) gave 994 mV of ripple and a mean 254 mV away from VREF. During every P1, with the dump switches open, the 100 uA sink pulled VOUT from about 0.55 V to -0.40 V within a few nanoseconds, and P2 brought it back.

## Cause

The bench's output decoupling was about 0.35 pF instead of 1 nF. The array was written as one nfet_01v8_lvt of 10 by 5 um with `mult=3420`, and the kit's MOS models use `mult` only to scale the mismatch term, so the netlist held a single device. The comparator was blamed at first because its own bench was wrong too (see the comparator note).

## Fix

The array is sized with `m` and `mult` together, and the decap bench prints its capacitance from 0.45 to 0.7 V at every corner, held to 1.0 nF or more by the own row `decoupling`. The first sizing of 3420 units gave 0.996 nF at 0.45 V at ss_m20C_1v62, so the array has 3600 units. With nothing else changed the converter bench at tt_27C_1v80 (0.5 V, 100 uA, schematic) regulates with 11.6 mV of ripple, a 62% reduction against code 15, a mean error of 0.9 mV and the code settled at cycle 96.
