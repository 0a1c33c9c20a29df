# Model bench lost its held run when the top level gained the high-range comparator

## Symptom

The model bench stopped in its held run once `comparator_high` and `comparator_select` had joined the top level. ngspice refused the deck with `unknown subckt: xdut.xcomparator_high`, so neither `model_agreement` nor `model_fine_heavy` was measured (`signoff sim signoff/apusc.toml model --corner tt_27C_1v80 --schematic`). The charge sweeps before the held run were not affected, because they instance the blocks one by one and not the top level.

## Cause

The model bench names its cells in its own list in `signoff/apusc.toml`, and `benches/model.tcl` keeps a second list of the leaf cells that it takes from the run's netlist. Neither list was extended when the top level gained the two new blocks, so the run's netlist held no `comparator_high` or `comparator_select`, and the held deck, which copies the top level without its includes, had no definition for them.

## Fix

Both lists now name `comparator_high` and `comparator_select` beside the five blocks they held before. The held run then completes at every corner.
