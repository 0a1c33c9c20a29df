# Noise testbench lost its last analysis

## Symptom

The first run of the noise testbench at tt_27C_1v80 stopped at the third `.noise` analysis with "no data saved for Noise analysis", and no comparator figure was printed.

## Cause

The transient that finds the integration window ran after a `save` of six nodes, to keep its output small. That save list stays in force for every later analysis, and none of its nodes exist in a noise analysis, so the analysis on the input-pair copy saved nothing and ngspice aborted it.

## Fix

The testbench issues `save all` before the last `.noise`. The figures are printed only when the window, the gain and the reference noise are all positive, so an analysis that is lost again gives a `noise:` line and no figure rather than a zero.
