# Model output runs away under an overload

## Symptom

The first saturation case of the logic testbench drew 1 mA at 0.5 V, a load that no code carries. The code stayed at 15 as it should, but the model's VOUT fell through zero and reached -60.8 V by cycle 250 after reset (Icarus run of the model with the tt_27C_1v80 parameters, 0.25 ns step).

## Cause

The model extends its charge and decoupling tables in a straight line beyond their end points at 0.45 and 0.7 V. Code 15 delivers 33.6 pC a firing at 0.5 V, which carries 672 uA. Below 0.45 V the extrapolated charge never reaches the 50 pC that 1 mA takes in a cycle, so VOUT keeps falling, and the extrapolated decoupling reaches zero near -0.45 V, after which the integration diverges.

## Fix

The saturation case now draws 1.05 times the charge of code 15 at 0.5 V in each cycle (705 uA at tt_27C_1v80). VOUT then settles near 0.46 V, inside the tables, and the code is still held at 15 for 400 cycles with every cycle firing.

The model now holds every table at its end values beyond the ends of the sweep, so an overload no longer diverges. At 1 mA and 0.5 V with the tt_27C_1v80 parameters the code stays at 15 and the mean output settles about 200 mV below VREF (`model/model_run.sv`, 240 cycles).
