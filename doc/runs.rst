Run records
===========

Whole-circuit run time
----------------------

Each whole-circuit bench caps the transient step at 0.5 ns, and forces finer time points into each comparator decision (Decision accuracy, below). The cap was chosen from the first 1.1 us of the converter bench at tt_27C_1v80 (0.5 V, 100 uA, code 15 under reset), run with caps of 0.05, 0.1, 0.2 and 0.5 ns (``signoff sim``, design decks that are not committed). The charge drawn from VIN over the last 16 cycles of the reset was 39.61, 39.60, 39.73 and 39.69 pC. The peak-to-peak output over the same cycles was 28.46 mV with the two finer caps and 30.79 and 30.74 mV with the two coarser ones. The charge agrees within 0.3%, so the switches and the pulse are resolved. The ripple differs because the two coarser caps misplace the comparator's decision by several millivolts, as the next section shows. Any change of the circuit or the step moves the ripple by that much, so a ripple figure carries about 4 mV of pattern spread.

With the 0.1 ns cap a 13 us converter run at tt_27C_1v80 (0.5 V, 100 uA) took 415 CPU seconds, over the budget of 5 CPU minutes. With the 0.5 ns cap alone it took about 235 CPU seconds (``signoff sim signoff/apusc.toml converter --corner tt_27C_1v80 --at vref=0.5 --at iload=100u``, two runs in 472 s on one core, the second at 1.62 V). The 0.7 V, 300 uA point took about 256 CPU seconds a run. One 6 us load run at tt_27C_1v80 took 117 CPU seconds (``signoff sim signoff/apusc.toml load --corner tt_27C_1v80 --samples 0``).

These times are for one run on an otherwise idle machine. With eight runs at once on eight cores, as CI runs them, a converter run took 404 to 534 s of wall time and a load run about 175 s, because the cores then share the memory bandwidth. The converter and load benches therefore carry a time-out of 15 minutes a run.

Decision accuracy
-----------------

The StrongARM comparator integrates for about 1 ns after each rising CK edge, which a step capped at 0.5 ns covers in a few steps. The whole-circuit benches (converter, load, idle and resolution) therefore place ``decision_steps`` from the bench parts, a repeating PWL source that drives only a resistor. Its breakpoints force a time point every 0.2 ns in the first 3 ns after each rising CK edge, and the 0.5 ns cap holds for the rest of the run. The instance takes the clock's start (10 ns) and period (50 ns), so you must change them with the bench's clock.

The resolution bench checks the setting at each corner. It runs the whole converter at fine code 3, fed as in the fire and no-fire bench, and ramps VOUT through 0.24 ohm of metal from 3 mV below VREF (0.5 V) to 5 mV above it over 40 cycles, 0.2 mV a cycle. The switching point is the output, less VREF, midway between the clock edge of the last cycle in which P1 rose and the edge after it. The deck runs the ramp once at the benches' setting and once with a 0.05 ns cap, and the figure script prints both points and ``switch_error_mv``, their difference. A ramp whose first cycle does not fire, whose last cycle fires or whose output moves more than 0.25 mV in a cycle fails the script. The own row ``decision_resolution`` holds ``switch_error_mv`` to 1 mV at every corner.

.. list-table:: Resolution bench (``signoff sim signoff/apusc.toml resolution --corner CORNER``, CPU time of the whole command)
   :header-rows: 1

   * - Corner
     - Kept setting (mV)
     - 0.05 ns cap (mV)
     - ``switch_error_mv``
     - CPU time
   * - tt_27C_1v80
     - -0.115
     - 0.085
     - 0.199
     - 77 s
   * - ss_m20C_1v62
     - 0.085
     - 0.085
     - 0.000
     - 83 s
   * - ff_85C_1v98
     - 0.286
     - 0.085
     - 0.202
     - 73 s

The 0.05 ns run takes about 70 of those seconds. An error of 0.2 mV is one cycle of the ramp.

The settings below were each tried on the same ramp at tt_27C_1v80 first, in design decks that are not committed, with the 0.05 ns run of the resolution bench at that corner as the reference. A setting that failed at tt_27C_1v80 was not run at the other corners. The CPU time of one ramp run is for 40 cycles on one core. The CPU time of a 13 us converter run (tt_27C_1v80, 0.5 V, 100 uA) was measured with ngspice alone on the deck that ``signoff sim`` writes, or estimated from the ramp's CPU time against that of the 0.5 ns cap alone.

.. list-table:: Attempts
   :header-rows: 1

   * - Setting
     - Error at tt, ss and ff (mV)
     - Ramp run
     - 13 us converter run
   * - 0.5 ns cap alone, the earlier setting
     - 6.0 at tt (ramp of 12 mV each side at 0.25 mV a cycle). Skips from 6.5 mV below VREF and fires up to 6.0 mV above it
     - 13 s
     - 157 s
   * - 0.2 ns cap
     - none at tt. The decision changed nine times and the last cycle fired
     - 20 s
     - about 240 s, estimate
   * - 0.1 ns cap
     - 0.01 at tt (ramp of 6 mV each side at 0.25 mV a cycle)
     - 33 s
     - 415 s (Whole-circuit run time, above)
   * - reltol 1e-4, 0.5 ns cap
     - 0.02 at tt (ramp as for 0.1 ns)
     - 28 s
     - about 340 s, estimate
   * - trtol 1, 0.5 ns cap
     - 0.76 at tt (ramp as for 0.1 ns). Skips from 0.8 mV below VREF and a firing 0.7 mV above it
     - 22 s
     - about 260 s, estimate
   * - breakpoints every 0.8 ns in the first 3 ns, 0.5 ns cap
     - 0.20 at tt with one skip below VREF, none at ff (fires above VREF and skips the first cycle)
     - 13 s
     - not run
   * - breakpoints every 0.4 ns in the first 3 ns, 0.5 ns cap, kept
     - 0.20, 0.00 and 0.20
     - 14 s
     - 169 s
   * - breakpoints every 0.2 ns in the first 3 ns, 0.5 ns cap
     - 0.00, 0.00 and 0.00
     - 15 s
     - 176 s
   * - 0.05 ns cap, reference
     - 0
     - about 70 s
     - 481 s

Breakpoints every 0.4 ns are the cheapest setting that passes at every corner, at about 7% more CPU time than the 0.5 ns cap alone. After a breakpoint ngspice cuts the step to a tenth of the gap to the next one and lets it double from there, so each breakpoint adds about four time points. Breakpoints every 0.2 ns cost 4% more than the kept setting and resolve the decision exactly on this ramp. The 0.05 ns converter run took 481 CPU seconds here, beside other runs, against 376 s recorded earlier on a quieter machine.

The table compares the converter and load benches at tt_27C_1v80 with the 0.5 ns cap alone, the kept setting and a 0.05 ns cap. The converter calibrated to code 3 in each run (``--at vref=0.5 --at iload=100u``), and the load bench ran at 0.5 V without mismatch (``--at vref=0.5 --samples 0``).

.. list-table:: Whole-circuit figures at tt_27C_1v80
   :header-rows: 1

   * - Run
     - Ripple (mV)
     - Reduction
     - Mean error (mV)
     - CPU time
   * - converter, 0.5 ns cap alone
     - 11.14
     - 55.3%
     - 0.85
     - 157 s
   * - converter, kept setting
     - 9.64
     - 63.5%
     - 0.94
     - 169 s
   * - converter, breakpoints every 0.2 ns
     - 9.19
     - 65.2%
     - 0.75
     - 176 s
   * - converter, 0.05 ns cap
     - 9.59
     - 63.7%
     - 0.80
     - 481 s
   * - load, 0.5 ns cap alone
     -
     -
     - 0.90
     - 73 s
   * - load, kept setting
     -
     -
     - 0.62
     - 76 s

The kept setting reads the converter's ripple within 0.05 mV of the 0.05 ns cap. The load step from 20 to 300 uA drooped 67.7 mV with the kept setting against 58.5 mV with the 0.5 ns cap alone. The converter's CPU times are for ngspice alone, and the kept load run's is for the whole ``signoff sim`` command.

The held run of the model bench and the fire and no-fire bench keep their 0.05 ns cap. The held run is the transistor reference that the model is judged against, and in design decks made from it (0.5 V, 100 uA, code 3) the kept setting read 8.43 mV of ripple at tt_27C_1v80 against 9.19 mV with the 0.05 ns cap, and 9.58 against 9.41 mV at ff_85C_1v98, at 17 against 59 to 76 CPU seconds. The fire and no-fire bench runs only 12 cycles, and its rows count phase moves that a coarse step outside the decision could miss, so it was not tried with the kept setting.

With the comparator drawn, breakpoints every 0.4 ns no longer resolved the decision at tt_27C_1v80: the CI run of revision f7492d2 put the kept switching point at 1.48 mV against 0.28 mV with the 0.05 ns cap (note "Decision resolution missed with the comparator drawn"). The drawn comparator decides in about 1.1 ns there. Copies of that corner's deck with only the kept run's breakpoints changed gave 0.00004 mV of error with breakpoints every 0.2 ns over the first 3 ns, 0.00007 mV every 0.25 ns and 0.60 mV every 0.3 ns, and at ff_85C_1v98 0.80 mV every 0.25 ns and 1.59 mV every 0.3 ns. The benches now force a point every 0.2 ns over the first 3 ns. A 13 us converter run then has 97505 time points against 93760 with breakpoints every 0.4 ns (4% more), run by ngspice alone on the deck that ``signoff sim`` writes. ``signoff sim signoff/apusc.toml resolution`` with this setting and the comparator's merged extraction gave:

.. list-table:: Resolution bench, comparator drawn
   :header-rows: 1

   * - Corner
     - Kept setting (mV)
     - 0.05 ns cap (mV)
     - ``switch_error_mv``
   * - tt_27C_1v80
     - 0.28358
     - 0.28363
     - 0.00004
   * - ss_m20C_1v62
     - 0.28425
     - 0.28426
     - 0.00001
   * - ff_85C_1v98
     - 0.28348
     - 0.28348
     - 0.0000004

Operating range
---------------

``make operating-range`` runs the converter bench at 0.5 V and 300 uA from reset in both modes, the converter bench at 0.65 V and 20 uA in the default mode, and the load bench at 0.5 V without mismatch, at every corner. The 0.65 V runs were added with the re-span of the coarse range, and their figures are under Light load in the coarse range, below. The target has not been run whole since. It was run with the circuits and logic of revision 4704605 and again with the logic of revision c339bb7, with every figure the same, and its results set the binding corners of the own rows ``two_code_ripple_heavy``, ``cal_settle_heavy``, ``load_step_droop`` and ``load_step_recovery``. CI judges each row at its binding corner only. The CI run of revision 1c4e04d, whose logic arms the attack at code 0 only below 7 firings, gives the same figures at the binding corners (15.10 mV, 96 cycles, 27.50 and 2.06 mV).

With the comparator drawn, ``make operating-range`` was run again on revision 73b4984 (comparator, delay generator and bias extracted, 12 runs at once on 8 cores). The binding corners of ``two_code_ripple_heavy`` and ``load_step_droop`` hold (ff_85C_1v98 and ss_m20C_1v62). The last change of the default mode now comes at 72 cycles at ss_m20C_1v62 and at 96 at ff_85C_1v98, so ``cal_settle_heavy`` is judged at ff_85C_1v98. Two-code mode makes its last change at 238, 228 and 240 cycles. The default mode's efficiency fell by 4 to 6 points against the earlier run. The drawn comparator draws about a third more current than before (Comparator offset, section Drawn comparator), but how much of the fall that explains was not worked out.

.. list-table:: ``make operating-range``, revision 73b4984, comparator, delay generator and bias extracted
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_m20C_1v62
     - ff_85C_1v98
   * - Ripple, default mode
     - 25.80 mV
     - 31.56 mV
     - 30.72 mV
   * - Ripple, two-code mode
     - 12.37 mV
     - 15.04 mV
     - 15.86 mV
   * - Efficiency, default mode
     - 39.68%
     - 47.56%
     - 32.53%
   * - Efficiency, two-code mode
     - 36.59%
     - 44.35%
     - 30.01%
   * - Mean error, default and two-code mode
     - 1.15 and 1.20 mV
     - 0.87 and 0.80 mV
     - 1.56 and 1.17 mV
   * - Last code change, default mode
     - 72 cycles
     - 72 cycles
     - 96 cycles
   * - Droop of the 20 to 300 uA step
     - 27.60 mV
     - 28.05 mV
     - 17.40 mV
   * - Worst mean error of the load bench
     - 1.47 mV
     - 2.10 mV
     - 1.24 mV
   * - Ripple at 0.65 V, 20 uA, calibrated and widest code
     - 8.55 and 33.53 mV
     - 8.57 and 22.49 mV
     - 9.01 and 41.34 mV

The earlier run, before the comparator was drawn:

.. list-table:: ``make operating-range``, transistors with the delay generator and the bias extracted
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_m20C_1v62
     - ff_85C_1v98
   * - Ripple, default mode
     - 31.75 mV
     - 20.88 mV
     - 32.81 mV
   * - Ripple, two-code mode
     - 12.48 mV
     - 12.46 mV
     - 15.10 mV
   * - Efficiency, default mode
     - 44.01%
     - 51.38%
     - 38.67%
   * - Efficiency, two-code mode
     - 40.27%
     - 47.03%
     - 33.90%
   * - Mean error, default and two-code mode
     - 1.66 and 1.24 mV
     - 3.71 and 2.07 mV
     - 0.15 and 0.77 mV
   * - Last code change, default mode
     - 72 cycles
     - 96 cycles
     - 96 cycles
   * - Droop of the 20 to 300 uA step
     - 27.16 mV
     - 27.50 mV
     - 17.42 mV
   * - Worst mean error of the load bench
     - 2.13 mV
     - 2.06 mV
     - 1.22 mV

Before the tracking narrowed only below 7 firings, the default mode at tt_27C_1v80 made its last change at cycle 224 (185 CPU s). Before the attack widened by 8 first, the load bench drooped 29.67, 30.05 and 19.15 mV at tt, ss and ff. A two-code run from reset took 220 CPU s and a default run 185 CPU s at tt_27C_1v80, and a load run 80 to 86 CPU s, each on one core with other runs beside it.

Coarse range span
-----------------

The coarse range runs on 6 always-on legs of the delay generator's mirror, and the fine range adds 15 legs behind the RANGE switch, 21 in all as before. With 4 coarse legs coarse code 15 lasted 46.4, 72.4 and 34.3 ns at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98 (CI run of revision 40889b9, extracted), so P1, about 22 ns long, cut every coarse code above about 7. Seven legs gave 19.21 ns at ff_85C_1v98 and missed the coarse maximum row (note "Seven coarse legs cut coarse code 15 below 20 ns"). Six legs is the nearest count of unit legs that holds 20 ns at every corner.

The table gives the width of every coarse code with 6 legs, from the pulse testbench on the extracted layout (``signoff sim signoff/apusc.toml pulse --corner CORNER``, one corner a run, 35 to 37 CPU s each).

====  ===========  ============  ===========
Code  tt_27C_1v80  ss_m20C_1v62  ff_85C_1v98
====  ===========  ============  ===========
0     1.48 ns      3.34 ns       0.98 ns
1     3.62 ns      6.14 ns       2.63 ns
2     5.63 ns      9.30 ns       4.11 ns
3     7.58 ns      11.85 ns      5.54 ns
4     9.73 ns      15.72 ns      7.12 ns
5     12.00 ns     18.65 ns      8.79 ns
6     13.48 ns     21.38 ns      9.90 ns
7     15.47 ns     24.05 ns      11.36 ns
8     17.27 ns     27.95 ns      12.70 ns
9     19.60 ns     31.05 ns      14.41 ns
10    21.49 ns     34.24 ns      15.83 ns
11    23.52 ns     37.05 ns      17.31 ns
12    24.69 ns     39.43 ns      18.21 ns
13    27.04 ns     42.62 ns      19.92 ns
14    28.46 ns     45.14 ns      21.01 ns
15    30.52 ns     48.01 ns      22.51 ns
====  ===========  ============  ===========

The least coarse step is 1.17, 2.39 and 0.90 ns at tt, ss and ff. The fine range is unchanged within the spread of extraction, with fine code 0 at 0.71, 1.29 and 0.48 ns and fine code 15 at 8.44, 13.41 and 6.16 ns in the same runs. The drawn block is clean in DRC, matches in LVS and meets its own row at every corner (``signoff run signoff/delay_generator.toml``, SIGNOFF PASS).

Light load in the coarse range
------------------------------

The own row ``ripple_light_coarse`` holds the ripple of the calibrated code at 0.65 V and 20 uA to no more than that of the widest code. At this load the converter testbench holds reset for 3.42 us, so that the widest-code window of 3.2 us (64 cycles) always contains a firing of code 15 (note "Widest-code window without a firing at light load"). The bench ran at that point at each corner with the 6-leg delay generator (``signoff sim signoff/apusc.toml converter --corner CORNER --at vref=0.65 --at iload=20u --at two_code=0 --at vdd=SUPPLY``, the corner's own supply, as ``make operating-range`` runs it). Every run calibrated to coarse code 0 and met the row.

============================  ===========  ============  ===========
Figure                        tt_27C_1v80  ss_m20C_1v62  ff_85C_1v98
============================  ===========  ============  ===========
Ripple, calibrated code       8.57 mV      8.57 mV       9.05 mV
Ripple, widest code           33.50 mV     22.34 mV      41.35 mV
Reduction                     74.4%        61.7%         78.1%
Firings in the widest window  2            2             1
CPU time                      112 s        111 s         124 s
============================  ===========  ============  ===========

The margin is least slow and cold, where VIN less twice VOUT is smallest and the widest code carries the least charge, so CI judges the row at ss_m20C_1v62. The first runs with the 0.8 us window of the heavier points gave 8.41, 8.54 and 9.39 mV against 33.50, 22.29 and 41.35 mV (92, 91 and 101 CPU s), each window holding one firing.

For comparison the same point was run with the 4 coarse legs of revision 40889b9 and the 0.8 us window. It gave 13.41 mV against 33.52 mV at tt_27C_1v80 (60.0%) and 12.19 mV against 22.44 mV at ss_m20C_1v62 (45.7%). At ff_85C_1v98 it gave 14.35 mV against 10.75 mV, but that window held no firing, and the figure script now rejects such a run. The calibrated ripple of coarse code 0 is 4.8 mV lower with 6 legs at tt and 3.6 mV lower at ss.

At 0.5 V and 100 uA, where the window keeps 0.8 us, the converter testbench at tt_27C_1v80 gave 9.27 mV against 24.89 mV, a reduction of 62.75% (154 CPU s). With the 4 coarse legs the same command gave 9.22 mV against 26.42 mV, 65.10% (150 CPU s), as in the CI run of revision 40889b9. The fine range is the same within 0.02 ns in the pulse testbench, and both windows held two firings, so the change of the widest-code ripple is the pattern spread of Whole-circuit run time, above.

Default mode with the two-code devices
---------------------------------------

The phase generator's gate takes EVERY_CYCLE through one NMOS beside the FIRE_NOW leg and one PMOS in series with it. To see what the two devices cost the default mode, the converter bench at tt_27C_1v80, 0.5 V and 100 uA ran once on a copy of the sources with both devices removed and once on the sources as they are (``signoff sim signoff/apusc.toml converter --at iload=100u``, same logic in both).

.. list-table::
   :header-rows: 1

   * - Figure
     - Without the devices
     - With them
   * - Ripple
     - 9.159 mV
     - 9.218 mV
   * - Reduction against code 15
     - 65.31%
     - 65.10%
   * - Mean error
     - 0.780 mV
     - 1.105 mV
   * - Efficiency
     - 32.28%
     - 32.24%
   * - Last code change
     - 72 cycles
     - 72 cycles
   * - CPU time
     - 191 s
     - 195 s

Both runs kept code 3. The differences are of the size of the spread that any change of the circuit gives the firing pattern (Whole-circuit run time, above).

Phase generator in the 2:3 ratio
--------------------------------

The phase generator takes RATIO and drives five more gates: S2_G (P1 in 2:1, P2 in 2:3), S56_G (P2 in 2:1, held low in 2:3), S7_G (held high in 2:1, P2 in 2:3) and PAR with PAR_N (P1 in 2:3, held off in 2:1). Each new gate is taken from inside the P1 or P2 driver and follows that output by about two stages. Each group's request waits for every gate of the other group in the present ratio, so the P1 request also waits for S56_G in 2:1 and for S2_G and S7_G in 2:3, and the P2 request waits for S2_G in 2:1 and for PAR and PAR_N in 2:3. S7 therefore turns on in 2:3 only after PAR is seen low and PAR_N high. The top level ties RATIO low, and the new gates drive only their wiring there until the switch matrix takes them.

The fire and no-fire testbench instances the blocks as the top level does, with RATIO from a kit buffer (parameter ``ratio``, default 0). It keeps the present switch matrix on P1, P2, S1A_N and S1B_N and loads each new gate with a MIM capacitor of its assumed gate charge: 300 fF on S2_G (S2, 210 um), 200 fF on S56_G (S5 and S6, 116 um), 300 fF on S7_G (S7, near 200 um), 300 fF on PAR (the nfet halves of S8 and S10, near 100 um each) and 400 fF on PAR_N (their pfet halves and S9, near 260 um). A stray move is a no-fire cycle in which any of the ten phase outputs moves by more than a tenth of the supply, or a cycle in which a gate that the ratio holds leaves its rail. A firing is missed when a P1 gate does not turn on, or a P2 gate does not turn off and come back on before the next clock edge. The dead time before P1 runs from the last P2 gate entering the tenth of the supply that keeps its switch off to the first P1 gate leaving its own, and the dead time before P2 the other way round. P1 counts in the P1 group in both ratios, because it still drives S2 in the present switch matrix. The rows ``fire_nofire_stray_two_three`` and ``fire_nofire_missed_two_three`` hold the 2:3 ratio at ss_m20C_1v62 beside the 2:1 rows.

The table gives the runs of ``signoff sim signoff/apusc.toml fire_nofire --corner CORNER`` at the default 5 mV overdrive and code 8, with the comparator, the delay generator and the bias extracted after ``make layout extracted``, as CI simulates them. A run without ``--at`` also runs the 2:3 rows. The runs marked schematic added ``--schematic``, and ``--at range=1`` selects the coarse range. The run before the change used the previous revision with the same layout, and its testbench had no ``ratio`` parameter, so its run with ``--at ratio=1`` (schematic) repeated the 2:1 circuit and gave the same figures. Its dead times were taken from the same run's table with P1 and S1A_N as the P1 group and P2 as the P2 group.

.. list-table::
   :header-rows: 1

   * - Corner
     - Circuit
     - Stray moves
     - Missed firings
     - Dead time before P1
     - Dead time before P2
   * - ss_m20C_1v62
     - before
     - 0
     - 0
     - 0.23 ns
     - 0.30 ns
   * - ss_m20C_1v62
     - 2:1
     - 0
     - 0
     - 0.48 ns
     - 0.50 ns
   * - ss_m20C_1v62
     - 2:3
     - 0
     - 0
     - 0.56 ns
     - 0.48 ns
   * - ss_m20C_1v62
     - 2:1, coarse range, schematic
     - 0
     - 0
     - 0.48 ns
     - 0.49 ns
   * - ss_m20C_1v62
     - 2:3, coarse range, schematic
     - 0
     - 0
     - 0.56 ns
     - 0.47 ns
   * - ff_85C_1v98
     - before, schematic
     - 0
     - 0
     - 0.10 ns
     - 0.15 ns
   * - ff_85C_1v98
     - 2:1
     - 0
     - 0
     - 0.21 ns
     - 0.22 ns
   * - ff_85C_1v98
     - 2:3
     - 0
     - 0
     - 0.24 ns
     - 0.22 ns

The same runs on the schematics gave the same counts and dead times within 0.01 ns, and 0.23 and 0.31 ns before the change at ss_m20C_1v62.

In 2:1 the waits on S56_G and S2_G make P1 rise later and P2 return later. In the fifth cycle at ss_m20C_1v62, extracted, at half the supply from the clock's rising edge, P2 fell at 2.26 ns before and 2.36 ns after, P1 rose at 2.61 and 3.25 ns, P1 fell at 25.55 and 25.66 ns and P2 rose at 25.96 and 26.51 ns, so P1 is high for 22.41 ns against 22.94 ns. On the schematics at ff_85C_1v98 it is high for 23.96 ns against 24.20 ns. S1A_N falls 0.64 ns later at ss and keeps its width. Taken between P1, S1A_N and P2 alone, the dead times after the change are 0.76 and 0.74 ns at ss and 0.34 and 0.35 ns at ff. S2_G rises 0.12 ns before S1A_N falls at ss, so with S2 on S2_G the charge path closes before S1 conducts. In 2:3 at ss, S7_G and S2_G fall at 2.58 and 2.60 ns, P1 rises at 3.32 ns and PAR at 3.52 ns, and PAR falls at 25.88 ns before S7_G rises at 26.81 ns. A run took about 37 s against 22 s before, on the schematics and beside one other run.

The charge testbench, whose phase generator now carries the new gates on its wiring alone, gave 8.894 pC at fine code 15, VOUT 0.6 V, VIN 1.62 V, ff_85C_1v98 with the delay generator and the bias extracted (``signoff sim signoff/apusc.toml charge``, the row ``fine_charge_fast_hot`` at its corner), against 8.88 pC in the CI run of revision ef41ee4. On the schematics (``--corner ff_85C_1v98 --schematic --at vdd=1.62 --at vref=0.6``) it gave 7.899 pC against 7.893 pC before, both under the row's 8 pC, which CI judges only extracted. The planted fault ``held_fire_gating``, which now patches the testbench's wiring of the phase generator, gave 6 stray moves at ss_m20C_1v62 on a patched copy of revision e889a93, on the schematics.

The converter testbench at 0.5 V and 100 uA, with the comparator, the delay generator and the bias extracted (``signoff sim signoff/apusc.toml converter --corner CORNER --at vref=0.5 --at iload=100u``), calibrated to code 3 in 72 cycles at tt_27C_1v80 and ff_85C_1v98 as before. It gave 9.30 and 9.57 mV of ripple against 9.1 and 9.6 mV in the CI run of revision ef41ee4, a reduction of 62.5% at tt against 63.2%, and a mean error of 0.93 and 1.03 mV against 0.9 and 0.8 mV. The other 2:1 rows were not run on this revision.

A change of RATIO itself is not covered. The gates that swap between the ratios' P2 states (S5 and S6 off, S2 on) move together when RATIO changes, with only the RATIO inverter between them, so a change while P2 is high can join VOUT to ground through S5, S2 and S6 for a fraction of a nanosecond. No bench has run a change of RATIO.

CI time
-------

One run of ``.ci/run`` on a clean clone of revision 2a9f877 with an empty HOME, on 8 cores, took 31 minutes 6 seconds of wall time and 195 CPU minutes, and a second one of f82dab3 took 28 minutes 10 seconds and 177 CPU minutes. Both capped the whole-circuit benches at 0.5 ns without the forced time points of each decision.

With the time points forced into each decision, fast attack, two-code mode and the new rows, a run of ``.ci/run`` on a clean clone of revision 22fc806 (``/usr/bin/time``, empty HOME, 8 cores, ``../shared`` copied beside the clone) took 18 minutes 17 seconds of wall time and 98 CPU minutes, with SIGNOFF PASS on every configuration. signoff's spec check of ``signoff/apusc.toml`` took 783 s and its fault check, with five faults, 212 s. That run's mismatch samples showed the stale attack of the note "Fast attack kept a stale return after a false start", so the logic was mended and ``.ci/run`` was run once more, on a clean clone of revision 1c4e04d. It took 18 minutes 26 seconds and 100 CPU minutes, the spec check 796 s and the fault check 184 s, with SIGNOFF PASS on every configuration. A last run, on a clean clone of revision 40889b9, which adds documents, the datasheet's row script, the ``make sim`` target and the mode's timing in the model run and the logic testbench, took 15 minutes 33 seconds and 84 CPU minutes (spec check 666 s, fault check 172 s), with SIGNOFF PASS on every configuration and every figure of values.csv the same as in the run of 1c4e04d. A converter run in these CI runs took 175 to 229 s of wall time, where the record above gives 404 to 534 s for the earlier decks with eight runs at once. The cause of that difference has not been looked into.

The first run with the comparator drawn, on a clean clone of revision f7492d2 (``/usr/bin/time``, empty HOME, 8 cores), took 63 minutes 18 seconds of wall time and 393 CPU minutes, over the 30 minutes that CI is allowed, and ended in SIGNOFF FAIL for ``signoff/apusc.toml``: the own row ``decision_resolution`` missed at tt_27C_1v80 with 1.19 mV against 1 mV (note "Decision resolution missed with the comparator drawn"), and ``comparator_delay_high`` is pending. The spec check took 3179 s. Each whole-circuit run took three to four times as long as in the run of 40889b9: converter 671 to 848 s, load 232 to 400 s, model bench 627 to 659 s. In a 4-cycle copy of the comparator testbench at tt_27C_1v80, the extracted comparator took 11.8 CPU s against 8.6 s for its schematic, and merging the 80 extracted fingers of the MOS capacitor into one device took it to 8.7 s with the same decision time. The rest of the slowdown has not been traced.

After the cause was looked into (note "CI over its time with the comparator drawn"), the whole-circuit benches took a time point every 0.2 ns in the first 3 ns after each clock edge and simulated the comparator with its capacitor's 80 fingers merged into one device. A run of ``.ci/run`` on a clean clone of revision 8fe2ba2 (``/usr/bin/time``, empty HOME, 8 cores, ``../shared`` copied beside the clone) then took 31 minutes 8 seconds of wall time and 160 CPU minutes, still one minute over, with the four sign-off configurations run one after the other: the spec check of ``signoff/apusc.toml`` took 1137 s, its fault check 269 s, and ``signoff/comparator.toml`` about 6 minutes, of which its offset row took 272 s. Every configuration ended in SIGNOFF PASS, except ``signoff/apusc.toml`` in SIGNOFF OPEN, whose only failed item is the pending ``comparator_delay_high``. ``make test`` now starts the four configurations at once. A run of ``.ci/run`` on a clean clone of revision ef41ee4 took 25 minutes 33 seconds of wall time and 154 CPU minutes, with the same verdicts: the spec check took 1188 s and the fault check 262 s, and the comparator's own spec check 446 s beside them. Every figure of the four configurations' values.csv was the same in both runs. A last run, on a clean clone of revision 8eeb7b0, which adds the documents and reads quoted points in the datasheet rows script, took 26 minutes 12 seconds and 150 CPU minutes (spec check 1190 s, fault check 296 s), with the same verdicts and every figure of values.csv the same again.

The first run with the 2:3 ratio, on a clean clone of revision 25546d2 (``/usr/bin/time``, empty HOME, 8 cores, ``../shared`` copied beside the clone), took 49 minutes 29 seconds of wall time and 344 CPU minutes, over the 30 minutes that CI is allowed. It ended in SIGNOFF FAIL for ``signoff/apusc.toml`` and in SIGNOFF PASS for the three drawn blocks' configurations, and the logic testbench passed beside them. The spec check failed the own row ``two_three_mean``, whose 0.93 mV signoff took for a figure not printed in mV because the ratio change bench had no ``as_printed`` entry, and the pending ``comparator_delay_high``. The fault check could not apply ``s1a_half_width``, whose patch still held the switch matrix before its segmentation. Both are mended on revision bbea907. On that revision ``signoff run signoff/apusc.toml --only faults`` caught ``s1a_half_width`` on ``model_fine_heavy`` with 191.2 mV at ff_85C_1v98, and the run was stopped while it ran the clean design's spec check again, so it gave no verdict. The spec check took 2654 s and the fault check 258 s. The 2:1 converter runs of the spec check took 353 to 806 s of wall time against 164 to 386 s in the run of revision ef41ee4, and three copies of the converter testbench held 2 us beside it gave 46.9, 74.4 and 90.7 CPU s for the netlists of revision 4d775fe, of 25546d2 without the high-range comparator and the comparator select, and of 25546d2 (note "CI over its time with the 2:3 ratio"). Those three copies and the crossings of the 2:3 stage's short benches, at the lowest priority, ran beside that CI run. The logic testbench now runs beside the sign-off configurations instead of before them.

A run of ``.ci/run`` on a clean clone of revision c063bc3, which holds both mends of revision bbea907 (``/usr/bin/time``, empty HOME, 8 cores, ``../shared`` copied beside the clone), took 47 minutes 33 seconds of wall time and 329 CPU minutes, still over the 30 minutes that CI is allowed, and exited with status 0. ``signoff/apusc.toml`` ended in SIGNOFF OPEN, its spec check passing 58 of its 59 items in 2466 s with only the pending ``comparator_delay_high`` failed, and its fault check caught all 6 planted faults in 337 s. The three drawn blocks' configurations ended in SIGNOFF PASS, and the logic testbench gave 0 failures and its 3 listed misses. The datasheet's table of rows, its pulse width and converter plots, and the README's status tables were written from this run. Against the CI run of revision ef41ee4, before the 2:3 stage, these figures moved, each still within its limit:

==========================================================  ============  ========  ========
Figure                                                      Corner        ef41ee4   c063bc3
==========================================================  ============  ========  ========
Calibrated code at 0.5 V, 100 uA                            tt_27C_1v80   3         4
Last code change after reset at that point                  tt_27C_1v80   72        96
Ripple at that point                                        tt_27C_1v80   9.11 mV   11.43 mV
Ripple reduction against code 15 at that point              tt_27C_1v80   63.2%     54.0%
Efficiency at that point, calibrated code                   tt_27C_1v80   32.2%     26.1%
Efficiency at that point, code 15                           tt_27C_1v80   46.6%     34.2%
Efficiency at that point, calibrated code                   ff_85C_1v98   25.8%     18.2%
Efficiency at that point, code 15                           ff_85C_1v98   35.9%     24.5%
Efficiency at 0.7 V, 300 uA                                 ff_85C_1v98   47.1%     44.3%
Controller current without load                             tt_27C_1v80   31.8 uA   33.4 uA
Worst mean output, 20 to 300 uA, 4 mismatch samples         ff_85C_1v98   2.6 mV    10.6 mV
Mean output, 20 to 300 uA at 0.65 V                         ff_85C_1v98   8.24 mV   13.8 mV
Decision resolution (``decision_resolution``)               ff_85C_1v98   0.00 mV   0.40 mV
Ripple at 0.5 V, 300 uA, two-code mode                      ff_85C_1v98   15.9 mV   17.8 mV
==========================================================  ============  ========  ========

At 0.5 V and 100 uA the converter testbench already settled at code 4 after 96 cycles at tt_27C_1v80 on revision a1041d9 (section 2:3 stage losses). The revision at which that point left code 3 was not traced, and the causes of the other moves were not looked into in this record.

Whole-circuit runs in CI
------------------------

The table lists every whole-circuit run of the spec check of the CI run of revision ef41ee4, with its wall time taken from the times of the first and the last file of its run folder. Each run is a single-threaded ngspice, with up to eight of them and the drawn blocks' own configurations running at once on the eight cores, so the wall time is the run's CPU time plus what the shared cores and memory cost it. A converter run took 165 CPU seconds alone on a core with breakpoints every 0.4 ns, and 180 to 185 s beside nine other runs with breakpoints every 0.2 ns, measured with ``/usr/bin/time`` on copies of a run folder (note "CI over its time with the comparator drawn").

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - Runs
     - Wall time of each
     - Sum
   * - converter
     - 0.5 V and 100 uA at every corner, 0.7 V and 300 uA at every corner, 0.45 and 0.7 V at tt, 0.59 V and 300 uA from 1.62 V at ff, 0.5 V and 300 uA at ff, two-code mode at 0.5 V and 300 uA at ff, 0.65 V and 20 uA at ss
     - 12
     - 164 to 386 s
     - 3766 s
   * - load
     - 0.5 V with 4 mismatch samples at every corner, 0.5 V at ss, 0.65 V at every corner, 0.65 V with 4 samples at tt
     - 20
     - 76 to 138 s
     - 2130 s
   * - resolution
     - every corner
     - 3
     - 88 to 105 s
     - 288 s
   * - model bench, with its 2 us held run
     - every corner
     - 3
     - 231 to 234 s
     - 696 s
   * - idle
     - tt
     - 1
     - 26 s
     - 26 s
   * - fire and no-fire
     - ss
     - 1
     - 28 s
     - 28 s

The whole-circuit runs sum to 6934 s, about 116 minutes of one core, against the 240 core minutes of 30 minutes on 8 cores. The comparator bench (9 runs, 55 to 66 s each) and the seeded offset row (6 samples, 75 to 87 s each) add 1001 s. The five faults rerun their rows in the fault check, the longest being ``s1a_half_width`` with the model bench at ff_85C_1v98. The rest of the 154 CPU minutes went to the drawn blocks' configurations, the short benches, the flow (215 s), the logic bench, the layout and the Tcl tests.

In the CI run of revision 25546d2, with the 2:3 ratio, the spec check's runs took, from the times of the first and the last file of each run folder: converter 18 runs, 204 to 806 s, 9586 s in all; load 20 runs, 168 to 282 s, 4451 s; model bench 3 runs, 435 to 458 s; ratio change 3 runs, 162 to 186 s; resolution 3 runs, 187 to 198 s; comparator 9 runs, 830 s, and its offset 6 samples, 797 s; high-range comparator 3 runs, 354 s, and its offset 6 samples, 537 s; logic bench 270 s; loss bench 51 s; fire and no-fire 2 runs, 90 s. The eight converter runs that started first, beside the three drawn blocks' configurations, the flow and the logic testbench, took 718 to 806 s, and the ten that started later 204 to 558 s.

The table of the CI run of revision 1c4e04d, with the comparator simulated from its schematic, gave 175 to 229 s a converter run, 60 to 84 s a load run and 4720 s in all.

Load step with mismatch
-----------------------

The stretch row ``load_step_droop_samples`` prints the droop after the 20 to 300 uA step at 0.5 V in the four mismatch samples of the mean output runs at each corner. In the CI run of revision 1c4e04d they are 17.6, 26.8, 17.6 and 26.9 mV at tt_27C_1v80, 27.8, 27.0, 17.8 and 18.3 mV at ss_m20C_1v62, and 17.8, 31.1, 37.9 and 26.2 mV at ff_85C_1v98. Two samples, both fast and hot, droop more than the 30 mV that the row ``load_step_droop`` holds without mismatch. In the CI run of revision 22fc806, before the attack was mended, four samples drooped 69.3 to 119.7 mV. No sample beyond these twelve has been run.

Mismatch of the coarse range
----------------------------

CI holds the mean output at 0.65 V in the coarse range at every corner without mismatch, and with four mismatch samples at tt_27C_1v80 only, because four samples at every corner would take CI past its budget. Four samples were run once at each corner outside CI (``signoff sim signoff/apusc.toml load --corner CORNER --at vref=0.65 --samples 4``), before the delay generator and the bias were drawn, so on their schematics. The worst mean error was 15.3 mV at tt_27C_1v80, 8.3 mV at ss_m20C_1v62 and 16.8 mV at ff_85C_1v98, where coarse code 0 overshoots at 20 uA. These runs have not been repeated on the extracted layout. With the 6-leg delay generator, extracted, the nominal load bench at 0.65 V gave a worst mean error of 6.18, 3.16 and 8.45 mV at tt, ss and ff (``signoff sim signoff/apusc.toml load --corner CORNER --at vref=0.65 --samples 0``, 57, 61 and 59 CPU s), and the four samples at tt_27C_1v80 gave 2.47 to 12.46 mV (``--samples 4 -j 1``, 272 CPU s).

Load over eight further seeds
-----------------------------

``make load-samples`` (revision 9391b0a, comparator, delay generator and bias extracted) ran the load bench at tt_27C_1v80 over the 8 seeds 20001 to 20008, none of which CI draws, at 0.5 V and at 0.65 V, with four runs at once, 94 CPU minutes and 30 minutes of wall time for the 16 runs:

======  ==============================  =================================  =================================
VREF    Worst mean error, 20 to 300 uA  Droop after the 20 to 300 uA step  Nominal run, mean error and droop
======  ==============================  =================================  =================================
0.5 V   8.55 mV (seed 20003)            17.9 to 27.8 mV (worst 20008)      1.03 mV, 27.5 mV
0.65 V  8.41 mV (seed 20001)            18.7 to 21.7 mV (worst 20005)      3.27 mV, 19.2 mV
======  ==============================  =================================  =================================

Every sample meets the mean output rows' 35 mV, and no sample droops beyond the 30 mV of ``load_step_droop``. The mean errors' sigma over the 8 seeds is 2.5 and 1.6 mV.

Revision 73b4984 merges the comparator's 80 extracted capacitor fingers into one device, which changes every later device's mismatch draw, so ``make load-samples`` was run again on it, with eight runs at once:

======  ==============================  =================================  =================================
VREF    Worst mean error, 20 to 300 uA  Droop after the 20 to 300 uA step  Nominal run, mean error and droop
======  ==============================  =================================  =================================
0.5 V   5.37 mV (seed 20002)            17.0 to 27.6 mV (worst 20002)      1.47 mV, 27.6 mV
0.65 V  9.80 mV (seed 20001)            18.3 to 21.5 mV (worst 20001)      6.19 mV, 18.6 mV
======  ==============================  =================================  =================================

Every sample meets the 35 mV of the mean output rows, and none droops beyond 30 mV. The mean errors' sigma over the 8 seeds is 1.4 and 2.4 mV. These 16 runs and the 12 samples of the CI runs are the only mismatch samples of the whole converter that have been run.

Runs outside CI
---------------

``make comparator-offset`` takes about 100 CPU minutes for its 20 samples with the comparator extracted (15 minutes with eight runs at once), because the offset bench caps the step at 0.05 ns. ``make crossings`` runs 24 short bench runs, one for each block and crossing, with the comparator at three values of VREF.

VREF input
----------

``make vref-input`` runs the testbench ``vref_input`` at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98, one corner after the other. Each run takes the capacitance at the VREF pin by ``.ac`` at 0.45, 0.5 and 0.7 V and then two transients of 15.2 us with the step capped at 0.1 ns, one for a source step from 0.5 to 0.58 V and one from 0.5 to 0.42 V. The three corners took 713 CPU seconds together, about 4 minutes a corner, on one core. The figures are in the datasheet, section VREF input.

The pin holds 136.9 pF at 0.5 V at tt_27C_1v80, not the 40 pF of the MIM alone, and the time constant is 1.56 us for the step up and 1.50 us for the step down. The two directions differ by 4% in the time constant and by 8% in the settling, because the MOS capacitor's value follows the voltage, so both are kept. The feed resistance that the same ``.ac`` tables give, worked out by hand from the pin's voltage and current, is 11.2, 12.1 and 10.2 kohm at the three corners, above the 10 kohm that the feed is named for. The step cap of 0.1 ns was not compared with a finer one. It moves where each decision falls, not the RC, and the kick's share of the settled level is under 0.6 mV at every corner.

Switch sizing
-------------

On-resistance was taken from operating points of single devices at the node voltages of each switch, with the three corner headers that signoff writes. At ss_m20C_1v62 with 1.62 V on the gate, nfet_01v8_lvt gives 12.7 kohm um at 0.8 V (S2) and 3.7 kohm um at 0.7 V (S4), nfet_01v8 gives 0.83 kohm um to ground (S6), and pfet_01v8 gives 4.3 kohm um from VIN (S1). The native nfet_03v3_nvt gives 2.3 kohm um at 0.8 V but leaks 6 uA/um at zero gate voltage, which would short VOUT to ground through S2 and S6 in P2, so it is not used.

Charge per pulse of the switch matrix was taken with ideal gate drive in a design-only deck (not part of CI). At tt_27C_1v80, VOUT 0.5 V, fine range, the charge from VIN is 2.5, 4.7, 8.9, 16.5 and 22.7 pC for pulses of 1, 2, 4, 8 and 12 ns, which is a time constant of about 15 ns. With both S1 segments at ss_m20C_1v62, 0.7 V, it is 8.7 pC at 8 ns and 11.9 pC at 20 ns.

2:3 switch matrix
-----------------

The switch matrix holds the 2:3 switches of the plan (Architecture, section 2:3 ratio). C2's bottom plate is on B2, S7 takes B2 to ground, S9 joins T1 and T2, and S8 and S10 take B2 and B1 to VOUT. Until the phase generator drives the new ports, ``apusc`` and every testbench tie them for 2:1 (S2_G to P1, S56_G to P2, S7_G to VDDC, PAR to ground and PAR_N to VDDC). The comparator testbenches tie them to VDRIVE, the supply of their phase generator, because they keep VDDC for the comparator alone.

The sizes come from the on-resistance of single devices at ss_m20C_1v62 with 1.62 V of gate drive, in a design deck that is not committed:

======================================  ==========================  ===================
Device                                  Node voltage                On-resistance
======================================  ==========================  ===================
nfet_01v8, body on ground (S7)          0 V                         0.70 kohm um
nfet_01v8_lvt, body on ground           0.7, 0.8 and 0.9 V          3.3, 9.7 and 81 kohm um
pfet_01v8_lvt, l = 0.35, n-well on VIN  0.8 and 0.9 V               50 and 23 kohm um
pfet_01v8, n-well on VIN                0.9 V                       2.9 Mohm um
pfet_01v8, n-well on VIN (S9)           1.3 and 1.6 V               10.4 and 4.6 kohm um
======================================  ==========================  ===================

S8 and S10 are therefore transmission gates of 60 um of nfet_01v8_lvt and 60 um of pfet_01v8_lvt, the nfet carrying them near 0.7 V and the pfet near 0.9 V. S9 is 96 um of pfet_01v8 and S7 160 um of nfet_01v8. The nfet_01v8_lvt leaks 0.25 nA/um at zero gate voltage and 0.9 V at ff_85C_1v98, so S8's nfet adds about 15 nA of load to VOUT in 2:1. S4 sits in an isolated p-well on VOUT (note "2:3 dump starved by S4 at 0.9 V").

The 2:1 testbenches that the change touches were run before the change, on a copy of revision 8eeb7b0 with the same time-constant measure added to the charge testbench, and after it. Each was run with ``signoff sim signoff/apusc.toml BENCH --schematic`` at the corner and point given, except the first row, which simulates the delay generator and the bias from their extraction (``make layout`` first):

=============================================================  ============  ========  ========
Figure                                                         Corner        Before    After
=============================================================  ============  ========  ========
``fine_charge_fast_hot``, fine code 15, 0.6 V from 1.62 V      ff_85C_1v98   8.876 pC  8.785 pC
The same with the delay generator on its schematic             ff_85C_1v98   7.893 pC  7.830 pC
Charge of coarse code 15 at 0.7 V from 1.62 V                  ss_m20C_1v62  12.11 pC  12.12 pC
Charging time constant at that point                           ss_m20C_1v62  7.13 ns   7.43 ns
``fire_nofire_stray`` and ``fire_nofire_missed``               ss_m20C_1v62  0 and 0   0 and 0
Ripple at 0.5 V, 100 uA (``converter``)                        tt_27C_1v80   10.47 mV  10.34 mV
Ripple reduction against code 15 at that point                 tt_27C_1v80   51.6%     52.5%
Mean output error at that point                                tt_27C_1v80   0.22 mV   0.61 mV
Last code change after reset at that point                     tt_27C_1v80   72        72
Efficiency at 0.7 V, 300 uA, controller included               tt_27C_1v80   60.5%     58.9%
Mean output error at that point                                tt_27C_1v80   2.21 mV   0.28 mV
Last code change after reset at that point                     tt_27C_1v80   72        96
=============================================================  ============  ========  ========

The charging time constant is taken from the decay of the VIN current between 2 ns after S1A turns on and 2 ns before it turns off (``tau_ns`` of the charge testbench, coarse code 15 cut by P1 to 22.4 ns). With S7 at 64 um it read 8.05 ns, above the plan's 8 ns, so S7 was widened to 160 um. The fine row reads 7.89 pC on the schematic before the change too, because the schematic's fine code 15 lasts 6.54 ns against 7.61 ns extracted, and CI judges it with the delay generator extracted. At 0.7 V and 300 uA the calibration settled at code 4 after the change and at code 3 before it. The efficiency lost 1.6 points against the 40% of its row, and the cause (the junctions of S8 to S10 on B1, T1, T2 and VOUT, or the other code) was not looked into. The other points of the converter testbench and the other corners were not run.

``benches/ratio_charge.sp`` drives the switch matrix alone with ideal phases, PWL sources through kit buffers with 1 ns of dead time, and holds VOUT at VREF on the decoupling array (``signoff sim signoff/apusc.toml ratio_charge --schematic --at cycles=24 --at settle=16`` with the corner and point given, averaged over cycles 16 to 24). The charging time constant is taken from the decay of the VIN current 4 to 12 ns into the S1 pulse, or to 1 ns before its end:

===========================  ============  ===========  =============  =================
Point                        Corner        Charge, VIN  Charge, VOUT   Time constant
===========================  ============  ===========  =============  =================
2:3, 0.9 V, 20 ns pulse      ss_m20C_1v62  18.48 pC     26.25 pC       51.6 ns
2:3, 0.8 V, 20 ns pulse      ss_m20C_1v62  31.87 pC     46.45 pC       55.4 ns
2:3, 0.9 V, 8 ns pulse       tt_27C_1v80   25.32 pC     36.48 pC       27.4 ns
2:3, 0.9 V, 20 ns pulse      tt_27C_1v80   51.57 pC     75.78 pC       27.6 ns
2:1, 0.7 V, 20 ns pulse      ss_m20C_1v62  11.75 pC     22.67 pC       7.04 ns
===========================  ============  ===========  =============  =================

At 0.9 V from 1.62 V a full pulse carries 525 uA, so 300 uA takes a middle code of the coarse range. At the other end, a 2 ns pulse at ff_85C_1v98 and 0.8 V moves 13.58 pC from VIN and 18.97 pC into VOUT, about 19 mV on the 1 nF of decoupling, which the 30 mV ripple target at 0.8 V and 100 uA must allow for. The testbench also reads the gate charge from the drive supply and counts the VIN charge beyond two thirds of the output charge as the loss of the bottom plates and junctions. At tt_27C_1v80 and 0.9 V a firing costs 3.71 pJ in the gates, the kit buffers' own charge included, and 1.81 pJ in the plates with an 8 ns pulse, or 3.76 and 1.88 pJ with a 20 ns pulse. At 300 uA that is 30.5 and 14.9 uW at the 8.2 MHz of firings that the 8 ns pulse needs, and 14.9 and 7.5 uW at 4.0 MHz with the 20 ns pulse. With the idle controller's 31.8 uA from 1.8 V (57.2 uW, CI run of revision ef41ee4) the 8 ns case gives about 103 uW against the plan's 90 uW, so the 2:3 loss budget is not met at a code that fires on about 40% of cycles.

2:3 stage losses
----------------

The 2:3 stage at 0.9 V and 300 uA gets 90 uW at tt_27C_1v80 for the controller, the switched gates and both bottom plates (Architecture, section 2:3 ratio). On revision a1041d9 the loss bench spent 140.7 uW there. Three changes bring it under the budget.

- S2 and S7 are segmented by ratio. S2 (210 um) now conducts in 2:1 only, and a new segment S2D of 32 um on the new gate S2D_G takes its place in the 2:3 dump. S7 keeps its gate and shrinks to 16 um, and the new segment S7B of 144 um on S7B_G, high in 2:1 and low in 2:3, makes up the 160 um of the 2:1 charge path. S2D, S7 and S4 carry the 2:3 dump in series, and S4 at VOUT sets its time constant, so the small segments cost little charge. In 2:3 the gates of S2 and S7B stay still.
- The nfet halves of S8 and S10 shrink from 60 to 20 um and S9 from 96 to 64 um. At 0.9 V slow and cold the pfet halves carry S8 and S10, and the nfet halves are needed only toward 0.7 V. The drivers of S7_G and PAR, and the P1 driver, which has driven only logic and wire since S2 got a driver of its own, are sized to their loads.
- The high-range comparator's input pair narrows from 40 to 12 um at 1 um length. The precharge refills the pair's channel and drains on every 2:3 clock, so its current follows the pair's area. The clock buffer of the high-range comparator in the comparator select is halved.

The loss bench splits the supply power at the code that the calibration picks. At a held code the firing rate follows the charge per firing, so a bench held at another code misreads the gates and plates. The design before the change calibrated to code 2 at tt_27C_1v80, and the design after it to code 3 (converter bench below). Each figure comes from ``signoff sim signoff/apusc.toml loss --corner tt_27C_1v80 --at vdd=1.8 --at code=CODE``, with the comparator, the delay generator and the bias extracted after ``make layout extracted``:

=======================================  ===================  ==================  ==================
Figure, uW unless marked                 a1041d9, code 2      this, code 2        this, code 3
=======================================  ===================  ==================  ==================
Output                                   270.2                269.7               270.2
VIN                                      377.7                379.5               362.3
VDDC                                     116.6                86.6                70.8
High-range comparator                    18.9                 8.3                 8.3
Comparator select                        3.8                  3.1                 3.1
Delay generator                          4.0                  4.7                 4.0
Bias                                     11.8                 11.7                11.7
Controller                               38.3                 27.4                26.8
Phase generator and switch gates         78.3                 59.2                44.1
VIN beyond two thirds of the output      24.1                 20.0                14.2
Loss                                     140.7                106.6               85.0
Efficiency                               54.7%                57.9%               62.4%
Decoupling's share of the output         not printed          0.4                 8.9
=======================================  ===================  ==================  ==================

The second column is the earlier design at its calibrated code and the last column the present design at its own. The present design held at code 2 fires on more cycles than at code 3 and shows what the calibration saves. The bench's efficiency counts the decoupling's energy over the window as output (``decap_uw``), so it reads up to two points above the converter bench, whose window starts and ends at the same output. ``loss_uw`` counts the charge that the stage delivered, the decoupling's included, and does not depend on the window.

The switch matrix alone with ideal phases (``signoff sim signoff/apusc.toml ratio_charge --schematic --corner ss_m20C_1v62 --at vdd=1.62 --at width=21n --at cycles=24 --at settle=16 --at vref=VREF``) shows what the smaller switches cost in charge at the slowest corner:

==========  ===========  =============  ===========  =============  ==============  ==============
VOUT        VIN before   VOUT before    VIN after    VOUT after     Gates, before   Gates, after
==========  ===========  =============  ===========  =============  ==============  ==============
0.9 V       19.11 pC     27.20 pC       17.73 pC     25.23 pC       1.76 pC         0.96 pC
0.7 V       51.94 pC     76.65 pC       40.97 pC     60.32 pC       1.75 pC         0.93 pC
==========  ===========  =============  ===========  =============  ==============  ==============

The charging time constant is 51.6 and 53.6 ns at 0.9 V and 65.5 and 66.8 ns at 0.7 V, before and after. 300 uA takes 15 pC a cycle.

Each step was first taken on the switch matrix alone in design decks made from the ratio testbench, which are not committed. At ss_m20C_1v62, 0.9 V and a 21 ns pulse, S2D at 40 um and S7 at 20 um moved 26.28 pC into VOUT against 27.20 pC, and 24 and 12 um moved 25.57 pC. S8N and S10N at 20 um cost 1.3% beside that, and S9 at 64 um a further 2.8%. The pfet halves at 40 um cost 14% and were kept at 60 um. S4 at 72 um cut the charge by 17%, because S4 at VOUT sets the 2:3 dump, so S4 keeps 120 um.

The first cut changed the switch matrix and the phase generator alone and was judged at code 2. It fired 27 times in the 40 cycles of the window against 23 before, because the smaller S8N, S10N and S9 lower the charge per firing at tt_27C_1v80, and so it read 118.4 uW (gates 59.0, plates 20.2, controller 39.2) and 56.4%. Held at code 3, which fires on 21 cycles of the 40, and with the comparator's pair at 16 um, it read 89.5 uW and 61.8%, and the converter bench gave 60.06% at code 3. The pair at 12 um and the smaller clock buffer give the figures in the table. The converter bench's own split over its window (a copy of its deck with the supplies integrated apart, not committed) gave 376.0 uW from VIN and 70.9 uW from VDDC at 20 firings in the 40 cycles, so the loss beyond the ideal two thirds of the output charge is 86.9 uW there.

The converter bench from reset, with the comparator, the delay generator and the bias extracted (``signoff sim signoff/apusc.toml converter --corner CORNER --at vdd=SUPPLY --at vref=VREF --at iload=LOAD --at ratio=RATIO --at two_code=0``):

=====================================  ============  =========  ===========  ==========  ==========  ===========
Point                                  Corner        Revision   Efficiency   Mean error  Ripple      Final code
=====================================  ============  =========  ===========  ==========  ==========  ===========
2:3, 0.9 V, 300 uA                     tt_27C_1v80   a1041d9    55.1%        1.3 mV      22.9 mV     2
2:3, 0.9 V, 300 uA                     tt_27C_1v80   this       60.36%       0.95 mV     14.63 mV    3
2:3, 0.9 V, 300 uA, VIN 1.62 V         ss_m20C_1v62  this       68.81%       1.01 mV     11.25 mV    15
2:1, 0.7 V, 300 uA                     tt_27C_1v80   a1041d9    55.57%       1.70 mV     26.46 mV    2
2:1, 0.7 V, 300 uA                     tt_27C_1v80   this       55.95%       1.76 mV     26.51 mV    2
2:1, 0.5 V, 100 uA                     tt_27C_1v80   a1041d9    25.85%       0.04 mV     10.92 mV    4
2:1, 0.5 V, 100 uA                     tt_27C_1v80   this       26.12%       0.11 mV     11.43 mV    4
=====================================  ============  =========  ===========  ==========  ==========  ===========

The 2:3 point on revision a1041d9 was not run again for this record, and its figures are those recorded beside the loss bench's first split. The 2:3 ripple at tt falls with the wider code, which fires on half of the cycles. At 0.5 V and 100 uA the ripple reduction is 54.0% against 56.0% before, and every 2:1 point calibrated in 96 cycles on both revisions. The 2:3 points calibrated in 72 cycles.

At ss_m20C_1v62 code 15 fires on 20 of the 40 cycles of the window, so the widest code still carries about twice the load at 0.9 V. The 2:1 points were run on revision a1041d9 and on this revision on the same machine.

The blocks' own testbenches were run again:

=========================================================  ============  ===================  ==================
Testbench and point                                        Corner        a1041d9              This revision
=========================================================  ============  ===================  ==================
Fire and no-fire, 2:1, stray moves and missed firings      ss_m20C_1v62  0 and 0              0 and 0
Fire and no-fire, 2:1, dead time before P1 and P2          ss_m20C_1v62  0.48 and 0.50 ns     0.43 and 0.50 ns
Fire and no-fire, 2:3, stray moves and missed firings      ss_m20C_1v62  0 and 0              0 and 0
Fire and no-fire, 2:3, dead time before P1 and P2          ss_m20C_1v62  0.56 and 0.48 ns     0.49 and 0.49 ns
Charge, coarse code 15, 0.7 V, time constant               ss_m20C_1v62  7.51 ns              7.32 ns
Charge, coarse code 15, 0.7 V                              ss_m20C_1v62  11.995 pC            11.986 pC
Charge, fine code 15, 0.6 V                                ss_m20C_1v62  12.023 pC            12.020 pC
Charge, fine code 15, 0.6 V, VIN 1.62 V                    ff_85C_1v98   8.894 pC             8.785 pC
=========================================================  ============  ===================  ==================

The fire and no-fire runs are ``signoff sim signoff/apusc.toml fire_nofire --corner ss_m20C_1v62 --at vdd=1.62``, which also runs the 2:3 rows, and their earlier figures are those of section Phase generator in the 2:3 ratio. The charge runs are ``signoff sim signoff/apusc.toml charge --corner CORNER --at vdd=1.62``, with ``--at vref=0.7 --at range=1`` for the coarse rows and ``--at vref=0.6`` at ff_85C_1v98, and the earlier figure at ff_85C_1v98 is the one recorded in that section. The fine charge at ff_85C_1v98 fell by 1.2%, because the lighter P1 driver and the junctions of S2D come with the new circuit, and it stays above the 8 pC of ``fine_charge_fast_hot``. The fine range's time constant from the charge testbench's default point, which no row holds, rose from 24.9 to 26.4 ns at ss_m20C_1v62 with the same charge.

The high-range comparator's testbench with the 12 um pair (``signoff sim signoff/apusc.toml comparator_high --corner tt_27C_1v80,ss_m20C_1v62,ff_85C_1v98 --at vref=0.7,0.8,0.9 -j 1``, schematic) made no wrong decision at any of the nine points. Its delay is 0.43 to 0.78 ns at tt_27C_1v80, 0.59 to 1.12 ns at ss_m20C_1v62 and 0.36 to 0.66 ns at ff_85C_1v98, the worst at 0.7 V, against 1.03 ns at ss_m20C_1v62 and 0.7 V with the 40 um pair. The kick is 0.16 mV at most, and the current 3.7 to 6.0 uA against 7.3 to 12.2 uA before. The seeded offset row (``signoff sim signoff/apusc.toml comparator_high_offset --corner tt_27C_1v80 --at vdd=1.8 --at vref=0.8 --at step=0.002 --samples 6 -j 1``) gives 1.86 mV of sigma against 4 mV, from offsets of 0.99, -0.01, -0.02, 1.99, 1.98 and -3.02 mV. One sample read a hysteresis of -1.99 mV, a flip one step apart in the two directions of the ramp.

Not run for this record: the ratio change bench, the converter at ff_85C_1v98 in 2:3, the model bench (whose charge sweeps take the 2:1 switch matrix and phase generator, so its parameters in ``model/params`` were written before this change), the load bench and the full ``signoff run``.

2:3 ratio on transistors
------------------------

``make two-three`` at revision 053fa92 ran every 2:3 and automatic range row at the three corners, all fourteen runs at once with the comparator, the delay generator and the bias extracted. The 0.9 V points calibrate from reset over 120 cycles and judge cycles 80 to 120, the automatic points over 160 (0.62 V) and 300 cycles (0.8 V), and the ratio change steps RATIO and VREF from 0.7 to 0.8 V through 1 kohm at 0.51 us and judges the last 2 us of a 5.5 us run.

===============================================  ================  ================  ================
Figure                                           tt_27C_1v80       ss_m20C_1v62      ff_85C_1v98
===============================================  ================  ================  ================
0.9 V, 300 uA, efficiency                        60.45%            68.79%            53.06%
0.9 V, 300 uA, mean error                        0.49 mV           0.98 mV           1.55 mV
0.9 V, 300 uA, ripple                            15.1 mV           11.3 mV           24.1 mV
0.9 V, 300 uA, code and last change              3, cycle 58       8, cycle 13       2, cycle 46
Ratio change, highest and lowest output          0.811, 0.697 V    0.803, 0.700 V    0.816, 0.701 V
Ratio change, last code change after it          57 cycles         58 cycles         57 cycles
0.8 V, 100 uA, ripple and mean error             8.45, 0.53 mV     8.29, 0.93 mV     8.27, 0.10 mV
AUTO_RANGE, 0.62 V, 100 uA, ripple and mean      10.20, 0.09 mV    9.03, 0.61 mV     9.67, 0.87 mV
AUTO_RANGE, 0.62 V, last change                  cycle 72          cycle 72          cycle 96
===============================================  ================  ================  ================

The AUTO_RANGE point at 0.8 V and 100 uA is given below. The high-range comparator at VREF 0.8 V made no wrong decision at any corner and decided in 0.53, 0.72 and 0.47 ns with 0.12, 0.10 and 0.14 mV of kick at tt, ss and ff. The loss bench at tt_27C_1v80, code 3, gave the split of the section above again, 85.0 uW. Each row is judged in CI at the corner where these runs put it closest to its limit.

An earlier run of the target, at revision 13bd3ce, with 160 cycles at 0.9 V and the ratio change through the 10 kohm feed over 11 us, gave 60.37, 68.80 and 51.01% at 0.9 V. There the reference at the pin was still 3 to 12 mV below 0.8 V at the end of the run, which made the mean error of the 0.8 V point 9.3, 12.1 and 6.7 mV against the nominal reference and 0.01, 0.33 and 0.19 mV against the pin's own mean. The feed was made 1 kohm, which the datasheet allows, and the run shortened.

Before the fast attack was kept out of 2:3, the ratio change at ff_85C_1v98 on revision a1041d9 (with RATIO passed through by the logic, 10 kohm feed) went between codes 0 and 8 in turns, peaked at 0.868 V and read 75.5 mV of ripple at its end (note "Fast attack cycles in 2:3"). On revision a845513, before the loss work, the 0.9 V point from reset over 240 cycles gave 55.1, 64.1 and 43.7% at tt, ss and ff.

Output decoupling
-----------------

The benches' decoupling array is built of nfet_01v8_lvt gates of 10 by 5 um, sized with ``m`` and ``mult`` together because the kit's ``mult`` alone scales only the mismatch term. The decap bench ramps the array from 0.4 to 0.75 V at 0.25 V/us through a metal resistor and takes the capacitance from the current at six levels from 0.45 to 0.7 V. With 3420 units it gave 1.047 to 1.235 nF at tt_27C_1v80, 1.082 to 1.233 nF at ff_85C_1v98, and 0.996 to 1.236 nF at ss_m20C_1v62, under 1.0 nF at 0.45 V when slow and cold. With 3600 units it gives 1.048 to 1.302 nF at ss_m20C_1v62 (``signoff sim signoff/apusc.toml decap``, one corner a run). CI holds the least value to 1.0 nF at every corner (own row ``decoupling``).

Model bench
-----------

The model bench (``benches/model.tcl``) runs, at each corner, the comparator testbench for 24 cycles, the offset testbench on a ramp of 4 mV either side of VREF, the decoupling testbench, six charge sweeps (fine range at 0.45, 0.5 and 0.6 V, coarse range at 0.6, 0.65 and 0.7 V), the model's calibration, and a 2 us transistor run held at the model's code. On one core with two other corners running beside it, a corner took about 28 s for the comparator, 55 to 68 s for the offset, 12 to 25 s for each sweep and about 100 s for the held run (``make model-params``).

The charge sweeps cap the step at 0.2 ns, because the charge per firing agrees within 0.3% with a 0.05 ns cap (Whole-circuit run time, above). The held run caps it at 0.05 ns. At ff_85C_1v98, 0.5 V, 100 uA and code 3 the held run gave 16.5 mV of ripple with a 0.5 ns cap, where the comparator skipped cycles with VOUT 5 to 9 mV below VREF, and 9.41 mV with a 0.05 ns cap, against 9.49 mV from the model. The fine cap costs about 93 CPU seconds a run.

The model bench also runs the model at 0.59 V and 300 uA from a VIN of 1.62 V with the parameters of its corner, for the own row ``model_fine_heavy``. At ff_85C_1v98 it gave code 15 and a mean error of 4.91 mV (``signoff sim signoff/apusc.toml model --corner ff_85C_1v98``, 211 CPU s for the whole bench), and 184.8 mV on a copy with the planted fault ``s1a_half_width`` applied (206 CPU s).

The logic testbench picks its loads from the tt_27C_1v80 parameters. Run once with the ss_m20C_1v62 and ff_85C_1v98 parameters (``make -f mk/logic.mk logic-bench LOGIC_PARAMS=...``), it gave 6 and 3 failures, every one a load that lies too close to a code boundary of that corner, or a straddle load that the slow corner's codes 0 and 1 do not bracket. The logic has no analog corner, so CI runs it with the typical parameters only.

The parameters were written again for the 6 coarse legs with the command of ``make model-params`` on two cores instead of three (``signoff sim signoff/apusc.toml model --corner tt_27C_1v80,ss_m20C_1v62,ff_85C_1v98 -j 2``, 493 CPU s and 331 s of wall time for the three corners). The model held at its code met the transistors within 1.12, 1.07 and 5.21% at tt, ss and ff, and ``model_fine_heavy`` gave 4.91 mV at ff_85C_1v98. With these parameters ``make logic-test`` gives 4 failures, all in two cases of the coarse range, and ``straddle_settle_cycles`` of 374 against 100 before (note "Re-spanned coarse range fails two cases of the logic testbench"). The step runs with the ss_m20C_1v62 and ff_85C_1v98 parameters in ``make -f mk/logic.mk logic-bench`` have no failure. The model map and the ripple against code were drawn again from these parameters with two runs at once (``make map MAP_JOBS=2``, 14 minutes of wall time and 27 CPU minutes beside other work, and ``make plot-ripple-code MAP_JOBS=2``, 108 CPU s).

The parameters were written again once the comparator was drawn (``make model-params`` at revision 5cc657c, with the comparator, the delay generator and the bias extracted, 35 CPU minutes and 12.7 minutes of wall time for the three corners beside two other runs). The model bench now reads a comparator delay of 1.07, 1.71 and 0.84 ns and an offset of 0.45, 0.08 and 0.34 mV at tt, ss and ff. The model held at its code met the transistors within 11.65, 1.43 and 4.86% (``model_agreement``, 20% or less), against 1.12, 1.07 and 5.21% before: at tt_27C_1v80 the transistors gave 9.22 mV and the model 8.15 mV, both at code 3. The cause of the larger error at tt was not looked into. ``model_fine_heavy`` gave 4.62 mV at ff_85C_1v98. In the CI run of revision ef41ee4, with the comparator's capacitor fingers merged and the same parameters, ``model_agreement`` read 11.88, 1.60 and 4.86% and ``model_fine_heavy`` 4.62 mV. With these parameters ``make logic-test`` gives no failure and its 3 listed misses (52 s).

With the high-range comparator in the top level the bench stopped in its held run, because its list of cells did not name ``comparator_high`` and ``comparator_select`` (note "Model bench lost its held run when the top level gained the high-range comparator"). This was seen in ``signoff sim signoff/apusc.toml model --corner tt_27C_1v80 --schematic`` at revision a845513 with the 2:3 sweeps added, so the figures of that revision could not be taken again and the CI run of revision ef41ee4 above is the last record before the 2:3 tables.

For the 2:3 ratio the bench adds three charge sweeps with RATIO high in the coarse range, at 0.7, 0.8 and 0.9 V, and writes them into the parameter file with the gains over VIN - 1.5 VOUT, in lines that begin with ``#ratio``, so that the logic testbench's own reader of the 2:1 tables skips them as comments (note "2:3 table refused by the logic testbench"). The 2:1 tables keep their form. In 2:3 P2 stacks the two capacitors from ground to VOUT, so the bench takes one time constant from the decay of (T1 - B1) + (T2 - B2) - VOUT, and the charge sweep now also writes B2. At tt_27C_1v80 and 0.7 V with code 15 the stack's excess peaked at 0.907 V for 136.2 pC a cycle, which gives 100 pF a capacitor, and 64% of the charge flowed through the output in P1, against the two thirds that the model assumes. The bench then holds the model and the transistors at the code that the model's calibration picks in 2:3 at 0.8 V and 100 uA, and prints both ripples, which no row judges. The model is held too, because in 2:3 its calibration can end between two codes.

The parameters were written again with the 2:3 sweeps (``signoff sim signoff/apusc.toml model --corner tt_27C_1v80,ss_m20C_1v62,ff_85C_1v98 -j 2`` at revision 2bc4d2e, with the comparator, the delay generator and the bias extracted, 21 minutes of wall time for the three corners). A corner's runs took 486 to 550 s, of which the three 2:3 sweeps took 45 to 51 s and the 2:3 held run 125 to 138 s.

.. list-table:: 2:3 charge sweeps, charge of code 0 and code 15 to the output and the stack's dump time constant
   :header-rows: 1

   * - Corner
     - 0.7 V
     - 0.8 V
     - 0.9 V
   * - tt_27C_1v80
     - 11.33 and 136.19 pC, 1.28 ns
     - 8.98 and 111.41 pC, 1.48 ns
     - 6.76 and 83.14 pC, 1.84 ns
   * - ss_m20C_1v62
     - 13.68 and 79.64 pC, 2.08 ns
     - 8.48 and 50.15 pC, 3.27 ns
     - 4.68 and 28.57 pC, 10.74 ns
   * - ff_85C_1v98
     - 11.09 and 176.87 pC, 1.00 ns
     - 9.70 and 150.86 pC, 1.08 ns
     - 7.24 and 123.24 pC, 1.16 ns

.. list-table:: Model rows and the 2:3 agreement with the new parameters
   :header-rows: 1

   * - Corner
     - ``model_agreement``, model and transistors at code 3
     - ``model_fine_heavy``
     - 2:3 at 0.8 V, 100 uA, model and transistors at code 0
   * - tt_27C_1v80
     - 1.91% (9.15 and 9.32 mV)
     - 3.55 mV
     - 8.1% (9.90 and 9.16 mV)
   * - ss_m20C_1v62
     - 0.18% (9.15 and 9.17 mV)
     - 2.20 mV
     - 8.7% (9.13 and 8.40 mV)
   * - ff_85C_1v98
     - 1.58% (8.99 and 9.13 mV)
     - 4.87 mV
     - 10.9% (10.48 and 9.45 mV)

Both rows stay within their limits (20% and 35 mV), against 11.88, 1.60 and 4.86% and 4.62 mV at ff_85C_1v98 in the CI run of revision ef41ee4. The 2:1 tables moved because the circuits changed since they were last written at revision 5cc657c, and the drop of the typical error from 11.9 to 1.9% was not looked into further. In 2:3 the model keeps the low-range comparator's delay and offset, because the bench characterises only that comparator, and it holds the decoupling at its 0.7 V value above 0.7 V, because the decoupling bench stops there. With these parameters ``make logic-test`` gives no failure, no unknown output after reset, its 3 listed misses and ``straddle_settle_cycles`` of 133 (28 s). Written in the first form of the 2:3 table, the parameter files had stopped it at its reader (note "2:3 table refused by the logic testbench"). The same bench command run again at revision ec22502 wrote all three files byte for byte as committed. At ss_m20C_1v62 and 0.9 V the stack's time constant of 10.7 ns leaves about a tenth of the dump undone when the next cycle fires, because P2 then lasts about 25 ns.

``make map`` runs 126 model points in about 4 minutes with four runs at once, and ``make plot-ripple-code`` 48 held points in about one minute. With the 2:3 rows from 0.7 to 0.9 V, ``make map MAP_JOBS=2`` at revision a15b787 ran 693 model points in 25 minutes of wall time and 48 CPU minutes.

After the 2:3 stage was segmented (section 2:3 stage losses), ``make model-params`` at revision 053fa92 stopped. Its parameter files had ten decoupling levels, since the decoupling bench now reaches 0.9 V, and the model and the logic testbench held eight, so the model refused them at tt and ff. At ss_m20C_1v62 the series stack of 2:3 at 0.9 V decayed with about 14 ns and had not fallen to 20% of its peak by the end of the low half cycle. Both now hold twelve levels, and the dump time constant is read from the window's end when it lies between 20% and 40% of the peak (Tcl tests ``decay-slow-window`` and ``decay-too-slow``). ``make model-params`` at revision 028516b then wrote the three parameter files in ``model/params/``. With them the model ripple agreement at 0.5 V and 100 uA is 5.60, 2.74 and 4.55% and the fine range's heavy point 3.68, 2.18 and 4.87 mV from VREF at tt, ss and ff, and the 2:3 agreement at 0.8 V and 100 uA, held at code 0, is 9.1, 10.1 and 10.4% (model 8.09, 7.84 and 8.83 mV, transistors 7.41, 7.12 and 8.00 mV). A run of the model bench at tt_27C_1v80 without the 2:3 part, as CI runs it, gave the same 5.60% and 3.68 mV.

Routed logic
------------

``make flow`` took 157 to 192 s of wall time on two cores and 222 s on one, most of it in detailed routing. The logic without fast attack and two-code mode synthesised to 225 cells, 39 of them flip-flops. With both, and with EVERY_CYCLE constrained like CODE, ``make flow`` gave a worst setup slack of 9.36 ns at the slow corner, a worst hold slack of 0.21 ns at the fast corner, and no routing, antenna or DRC violation.

Range and ratio in the calibration logic
----------------------------------------

RANGE_OUT and RATIO_OUT are registered on the falling edge of CK. Against the pass-through that came before, this moved four figures of the logic testbench by a little, and no case changed its result (``make -f mk/logic.mk logic-bench`` with the parameters that carry the 2:3 table, the pass-through at revision 2bc4d2e with its testbench taught to read that table, which was not committed there):

================================================  ============  ============  ==========
Figure                                            Parameters    Pass-through  Registered
================================================  ============  ============  ==========
``straddle_settle_cycles``                        tt_27C_1v80   133           132
``straddle_step_recovery_cycles``                 tt_27C_1v80   5             4
``step_droop_mv_ss_m20C_1v62``                    ss_m20C_1v62  35.85         35.73
``step_droop_mv_ff_85C_1v98``                     ff_85C_1v98   35.19         34.55
================================================  ============  ============  ==========

The testbench sets RANGE with VREF just after a falling edge, before or under reset, and the model takes its range from RANGE_OUT. With the register the model fires one more pulse in the old range, so each search starts from a slightly different output. With the parameters from before the 2:3 table, the same change took the coarse search at 250 uA from code 1 to code 0 (tracking still widened it to code 1), the straddle case from 136 to 134 cycles and the step droop at ss_m20C_1v62 from 25.43 to 34.88 mV. A copy of the logic that passed RANGE and RATIO through while reset was asserted gave every old figure exactly, so the moves come from the cycles under reset.

The cases of the range and ratio run with the model as plant, at tt_27C_1v80 in ``make logic-test`` and CI, and at the other corners in ``make -f mk/logic.mk logic-ratio-corners`` outside CI (5.4 to 5.8 CPU minutes for both corners). With them the logic bench took 195 to 276 CPU s against 41 s before, the longer times with a second run beside it, most of it in the two VREF sweeps.

With the range and ratio, ``tclsh flow/flow.tcl`` synthesised the logic to 789 cells, 106 of them flip-flops, and gave a worst setup slack of 8.40 ns at the slow corner, a worst hold slack of 0.17 ns at the fast corner, and no routing, antenna or DRC violation (191 s of wall time on two cores). RANGE_OUT and RATIO_OUT map to two flip-flops without reset on the inverted clock.

Before the overload mark, the plain step rule hopped between coarse 2:1 and 2:3 at 0.9 V in sweeps at 20, 40 and 100 uA (note "Automatic range hops between coarse 2:1 and 2:3 near 0.9 V"). Before fast attack was kept out of 2:3, the automatic case at 0.8 V and 100 uA did not settle with the ss_m20C_1v62 parameters (note "Fast attack cycles in 2:3").
