# PMOS-input comparator too slow at VREF 0.9 V

## Symptom

The comparator testbench at ss_m20C_1v62 and VREF 0.9 V took 9.00 ns from the rising CK edge to FIRE_NOW at 2 mV of overdrive, against 3 ns. At tt_27C_1v80 it took 1.65 ns and at ff_85C_1v98 1.02 ns.

## Cause

At 1.62 V and VREF 0.9 V the lvt input pair has at most 0.72 V of source-gate voltage, less the tail's drop, against a threshold near 0.55 V when slow and cold. The pair's current, and with it the integration, is then several times slower than at 0.7 V.

## Fix

None within this comparator. A pair of 80 by 1 um with a 16 um tail took 3.40 ns, and one of 120 by 1 um with a 24 um tail 3.10 ns, but the first raised the offset sigma to 3.83 mV and the second kicked VREF by 2.63 mV at ff_85C_1v98 and drew 50 uA. The own row `comparator_delay_high` stays in `signoff/pending`, and the 2:3 ratio adds a comparator with an NMOS input pair for its range.
