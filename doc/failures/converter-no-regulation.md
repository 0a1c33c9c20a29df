# Converter does not regulate

The first whole-circuit runs at tt_27C_1v80 (converter bench, 0.5 V at 100 uA) gave 994 mV of ripple and a mean 254 mV away from VREF. The output swings far above and below VREF, so the loop is not closed.

## Cause

The comparator's first cut never decides "fire" at small overdrive (see the comparator note), so the phases are gated by a decision that does not follow VOUT. The delay generator has not been simulated on its own either, so its pulse width in the loop is unknown.

## Fix

Not fixed yet. The comparator needs a longer integration before the latch regenerates, and the delay generator needs its pulse bench run at the three corners. Both rows stay in the pending list until then.
