Run records
===========

Whole-circuit run time
----------------------

Each whole-circuit bench caps the transient step at 0.5 ns. The cap was chosen from the first 1.1 us of the converter bench at tt_27C_1v80 (0.5 V, 100 uA, code 15 under reset), run with caps of 0.05, 0.1, 0.2 and 0.5 ns (``signoff sim``, design decks that are not committed). The charge drawn from VIN over the last 16 cycles of the reset was 39.61, 39.60, 39.73 and 39.69 pC. The peak-to-peak output over the same cycles was 28.46 mV with the two finer caps and 30.79 and 30.74 mV with the two coarser ones. The charge agrees within 0.3%, so the switches and the pulse are resolved. The ripple differs because the comparator samples VOUT at a different point of the droop, and a firing then starts up to one cycle of droop (4.2 mV at 100 uA) lower. Any change of the circuit or the step moves the ripple by that much, so a ripple figure carries about 4 mV of pattern spread.

With the 0.1 ns cap a 13 us converter run at tt_27C_1v80 (0.5 V, 100 uA) took 415 CPU seconds, over the budget of 5 CPU minutes. With the 0.5 ns cap it takes about 235 CPU seconds (``signoff sim signoff/apusc.toml converter --corner tt_27C_1v80 --at vref=0.5 --at iload=100u``, two runs in 472 s on one core, the second at 1.62 V). The 0.7 V, 300 uA point took about 256 CPU seconds a run. One 6 us load run at tt_27C_1v80 took 117 CPU seconds (``signoff sim signoff/apusc.toml load --corner tt_27C_1v80 --samples 0``).

These times are for one run on an otherwise idle machine. With eight runs at once on eight cores, as CI runs them, a converter run took 404 to 534 s of wall time and a load run about 175 s, because the cores then share the memory bandwidth. The converter and load benches therefore carry a time-out of 15 minutes a run.

CI time
-------

One run of ``.ci/run`` on a clean clone with an empty HOME, on 8 cores, took 26 minutes 34 seconds of wall time and 160 CPU minutes. signoff's spec check of ``signoff/apusc.toml`` took 1305 s and its fault check 149 s. The two analog configurations of the drawn blocks took about two minutes together, most of it the pulse bench at three corners. A run before the coarse-range row was split into a nominal row at every corner and a mismatch row at tt_27C_1v80 took 24 minutes 28 seconds, with the same figures for every other row. The budget is 30 minutes on 8 cores.

Mismatch of the coarse range
----------------------------

CI holds the mean output at 0.65 V in the coarse range at every corner without mismatch, and with four mismatch samples at tt_27C_1v80 only, because four samples at every corner would take CI past its budget. Four samples were run once at each corner outside CI (``signoff sim signoff/apusc.toml load --corner CORNER --at vref=0.65 --samples 4``), before the delay generator and the bias were drawn, so on their schematics. The worst mean error was 15.3 mV at tt_27C_1v80, 8.3 mV at ss_m20C_1v62 and 16.8 mV at ff_85C_1v98, where coarse code 0 overshoots at 20 uA. These runs have not been repeated on the extracted layout.

Runs outside CI
---------------

``make comparator-offset`` takes about 65 CPU minutes for its 20 samples, because the offset bench caps the step at 0.05 ns. ``make crossings`` runs 20 short bench runs, one for each block and crossing.

Switch sizing
-------------

On-resistance was taken from operating points of single devices at the node voltages of each switch, with the three corner headers that signoff writes. At ss_m20C_1v62 with 1.62 V on the gate, nfet_01v8_lvt gives 12.7 kohm um at 0.8 V (S2) and 3.7 kohm um at 0.7 V (S4), nfet_01v8 gives 0.83 kohm um to ground (S6), and pfet_01v8 gives 4.3 kohm um from VIN (S1). The native nfet_03v3_nvt gives 2.3 kohm um at 0.8 V but leaks 6 uA/um at zero gate voltage, which would short VOUT to ground through S2 and S6 in P2, so it is not used.

Charge per pulse of the switch matrix was taken with ideal gate drive in a design-only deck (not part of CI). At tt_27C_1v80, VOUT 0.5 V, fine range, the charge from VIN is 2.5, 4.7, 8.9, 16.5 and 22.7 pC for pulses of 1, 2, 4, 8 and 12 ns, which is a time constant of about 15 ns. With both S1 segments at ss_m20C_1v62, 0.7 V, it is 8.7 pC at 8 ns and 11.9 pC at 20 ns.

Output decoupling
-----------------

The benches' decoupling array is built of nfet_01v8_lvt gates of 10 by 5 um, sized with ``m`` and ``mult`` together because the kit's ``mult`` alone scales only the mismatch term. The decap bench ramps the array from 0.4 to 0.75 V at 0.25 V/us through a metal resistor and takes the capacitance from the current at six levels from 0.45 to 0.7 V. With 3420 units it gave 1.047 to 1.235 nF at tt_27C_1v80, 1.082 to 1.233 nF at ff_85C_1v98, and 0.996 to 1.236 nF at ss_m20C_1v62, under 1.0 nF at 0.45 V when slow and cold. With 3600 units it gives 1.048 to 1.302 nF at ss_m20C_1v62 (``signoff sim signoff/apusc.toml decap``, one corner a run). CI holds the least value to 1.0 nF at every corner (own row ``decoupling``).
