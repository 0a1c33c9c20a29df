# 2:3 table refused by the logic testbench

## Symptom

With the first 2:3 parameter files, `make logic-test` stopped before its first case with `FAIL cannot parse the parameter file at point` and one failure. The model itself read the same files, and the model bench's rows were met with them.

## Cause

The 2:3 table was written as `point 2 ...` lines with bare code lines below them. The logic testbench reads the parameter file with a reader of its own, to pick its loads from the 2:1 tables, and that reader refuses a point whose range is not 0 or 1. It skips only the lines that begin with `#`.

## Fix

The model bench now writes the 2:3 table in lines that begin with `#ratio_point` and `#ratio_code`, which a reader of the 2:1 tables skips as comments and the model reads by those keys. The logic testbench later gained its own reading of those lines, for its 2:3 cases, and still skips every other line that begins with `#`. The numbers of the three parameter files are unchanged, and the model gives the same figures from them as before at 0.5 V, 0.59 V, 0.8 V and 0.9 V.
