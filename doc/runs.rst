Run records
===========

Converter bench CPU time
------------------------

``signoff sim signoff/apusc.toml converter --corner tt_27C_1v80`` ran the four converter runs of the typical corner (0.5 V at 100 uA, 0.7 V at 300 uA, 0.45 V and 0.7 V at 100 uA) in 820 CPU seconds and 3 minutes 35 seconds of wall time. That is about 205 CPU seconds for one 13 us whole-circuit run with the logic through d_cosim, inside the budget of 5 CPU minutes. The load bench is not built, so no load run has been timed. One run of `.ci/run` on a clean clone with an empty HOME, with 8 cores, started at 14:26:45 and its log was last written at 14:30:46 (wall clock of the machine). signoff's spec check took 233 s of it.

Switch sizing
-------------

On-resistance was taken from operating points of single devices at the node voltages of each switch, with the three corner headers that signoff writes. At ss_m20C_1v62 with 1.62 V on the gate, nfet_01v8_lvt gives 12.7 kohm um at 0.8 V (S2) and 3.7 kohm um at 0.7 V (S4), nfet_01v8 gives 0.83 kohm um to ground (S6), and pfet_01v8 gives 4.3 kohm um from VIN (S1). The native nfet_03v3_nvt gives 2.3 kohm um at 0.8 V but leaks 6 uA/um at zero gate voltage, which would short VOUT to ground through S2 and S6 in P2, so it is not used.

Charge per pulse of the switch matrix was taken with ideal gate drive in a design-only deck (not part of CI). At tt_27C_1v80, VOUT 0.5 V, fine range, the charge from VIN is 2.5, 4.7, 8.9, 16.5 and 22.7 pC for pulses of 1, 2, 4, 8 and 12 ns, which is a time constant of about 15 ns. With both S1 segments at ss_m20C_1v62, 0.7 V, it is 8.7 pC at 8 ns and 11.9 pC at 20 ns.

Output decoupling
-----------------

The bench's decoupling array uses nfet_01v8_lvt gates, which give 5.8 to 7.2 fF/um2 from 0.45 to 0.7 V at the three corners (operating points). The array of 171,000 um2 therefore holds at least 1 nF across the output range. No bench prints this in CI yet.
