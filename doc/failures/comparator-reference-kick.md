# Reference kick above 2 mV with 40 pF on VREF

## Symptom

Once the comparator testbench fed its inputs properly, the 40 pF MIM on VREF gave these kicks (comparator testbench, schematic, VREF 0.5 V, 10 cycles):

| Corner | `kick_mv` |
|---|---|
| tt_27C_1v80 | 2.02 |
| ss_m20C_1v62 | 0.85 |
| ff_85C_1v98 | 3.57 |

The budget is 2 mV at every corner. The kick also shifts VREF itself. The 10 kohm feed drains part of the kick during each 25 ns high phase, and the charge returns at the fall, so VREF settles lower before each edge. At ff_85C_1v98 the input of the firing cycles, measured against VREF just before the edge, shrank from 2.0 to 0.8 mV within 8 cycles.

## Cause

While CK is low the tail node of the input pair floats and sags toward VREF plus a threshold. At the clock rise it jumps toward VDDC, and the channel of the lvt input device forms under its gate. The gate charge, about 0.14 pC at ff_85C_1v98, is taken from VREF's hold capacitor. The kick is largest fast and hot, where the threshold is lowest and the tail sags furthest.

## Fix

An nfet_01v8_lvt MOS capacitor (300 devices of 10 by 5 um) is placed under the MIM in the same footprint. It stays inverted from 0.45 to 0.7 V, as the output decoupling does, so it costs no area. The kick fell by a factor of 3.8 at ff_85C_1v98, so VREF now holds about 150 pF there. VREF's time constant grows to about 1.5 us, and the comparator testbench therefore runs 60 cycles so that the later decisions are judged near VREF's settled level.

| Corner | `kick_mv` before | `kick_mv` after |
|---|---|---|
| tt_27C_1v80 | 2.02 | 0.59 |
| ss_m20C_1v62 | 0.85 | 0.27 |
| ff_85C_1v98 | 3.57 | 0.95 |

The figures after the fix come from the comparator testbench, schematic, VREF 0.5 V, 60 cycles.
