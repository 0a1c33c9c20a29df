# Comparator noise read low through gate feedthrough

## Symptom

The first estimate of the input pair's noise at tt_27C_1v80 (testbench noise, schematic) was 322 uV rms, while the white density of 11.5 nV/rtHz over the noise bandwidth of 1/(2T) alone gives about 410 uV. The input-referred density that ngspice reported fell from 11.5 nV/rtHz at 100 MHz to 1.1 nV/rtHz at 10 GHz.

## Cause

The copy of the pair holds its drains at a fixed voltage, so above a few hundred megahertz the gate-drain capacitance carries input current straight into the drain probes. ngspice's input-referred spectrum divides by that rising gain, which makes the pair look quieter inside the sinc-squared weighting of the integration. In the comparator that feedthrough current does not add to the integrated charge of a held input.

## Fix

The drain-current noise is referred to the input through the gain at 1 MHz, where it equals the pair's transconductance, and weighted by sinc squared from there. The estimate became 417 uV. The drain-current noise of the models rises above 10 GHz, where the weighting is below 1e-3, so the integration stops at 100 GHz.
