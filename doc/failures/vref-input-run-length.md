# VREF input testbench too short for the larger hold capacitor

## Symptom

After the VREF hold capacitor grew to about 300 pF, the VREF input testbench at tt_27C_1v80 stopped with "VREF stays within 1.0 mV for only 52 cycles before the run ends".

## Cause

The run went on for 300 cycles (15 us) after the step. With about 300 pF behind 10 kohm the time constant is near 3 us, and an 80 mV step needs about 4.4 time constants, 13 us, to come within 1 mV, which left fewer than the 60 cycles that the figure script asks for inside the band.

## Fix

The run goes on for 600 cycles (30 us) after the step.
