# Comparator never fires at 2 mV overdrive

## Cause

With the input at 2 mV below VREF the skip side wins every cycle, so FIRE_NOW stays low and FIRE never sets (`wrong_decisions = 8` of 8 checks on the fire cycles, tt_27C_1v80, VREF 0.5 V). When the tail switch turns on, the input pair (pfet_01v8_lvt, 10/2) forms its channel partly from its drains, and X_FIRE and X_SKIP are pulled to about -0.85 V until the reset devices' junctions clamp them. The side with the larger overdrive loses more charge, and the integration that follows lasts only about 0.3 ns before the latch switches, so the preamplifier has too little gain to undo it.

## Fix tried

The reset of X_FIRE and X_SKIP was delayed by two inverters behind the tail switch, and the tail was cut from 4 um to 1 um. Neither changed the result (run folder `/work/runs/comparator`, runs `a` and `b`).

## Still open

Longer integration is needed: more capacitance on the integration nodes or a slower tail, checked against the 5 uA current target, which is already missed at 5.7 uA.
