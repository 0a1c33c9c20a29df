Corner crossings
================

The three corners of the sign-off pair slow with cold and the lowest supply, and fast with hot and the highest supply, with the resistors and capacitors on the side that slows the circuit further. The specification's ranges also allow the crossings below, and each block's shortest testbench is run once at each of them, outside CI.

========================  =======  ======  ======  ==========================
Corner                    Process  Temp    Supply  Resistors and capacitors
========================  =======  ======  ======  ==========================
``ss_m20C_1v98``          ss       -20 C   1.98 V  high
``ff_85C_1v62``           ff       85 C    1.62 V  low
``ss_m20C_1v62_rclow``    ss       -20 C   1.62 V  low
``ff_85C_1v98_rchigh``    ff       85 C    1.98 V  high
========================  =======  ======  ======  ==========================

The first two are slow and cold at the highest supply and fast and hot at the lowest. The last two set the passives against the transistors. The passives of the first two follow the nearer corner of the sign-off, so that the bias resistor takes the side on which the pulse rows are tightest.

Running the crossings
---------------------

You run every crossing with::

    make crossings

The target draws the layout and runs ``signoff sim`` on ``mk/corners.toml`` with the comparator, comparator_high, fire_nofire, charge, pulse and startup testbenches at the four corners, prints each run's figures and the rows that they meet or miss, and leaves the table in ``build/corners/crossings/spec/table.md``. A missed row is printed and does not stop the target, while a run that gives no figure does. The configuration lies outside ``signoff/``, so CI never runs it. It gives the three drawn blocks, the comparator, the delay generator and the bias, their layout, as ``signoff/apusc.toml`` does, so they are simulated from their extraction (capacitance only) and the phase generator and the switch matrix from their schematics. Before the comparator was drawn, the crossings ran every block on its schematic.

========================  ================  =============================================================
Block                     Testbench         Rows
========================  ================  =============================================================
comparator                comparator        ``comparator_decisions``, ``comparator_delay``, ``comparator_kick`` at VREF 0.5 and 0.7 V, and at 0.9 V ``comparator_decisions``, ``comparator_kick`` and ``comparator_delay_high``
high-range comparator     comparator_high   ``comparator_high_decisions``, ``comparator_high_delay``, ``comparator_high_kick`` at VREF 0.7, 0.8 and 0.9 V
phase generator, gating   fire_nofire       ``fire_nofire_stray``, ``fire_nofire_missed``, and in 2:3 at VREF 0.8 V ``fire_nofire_stray_two_three``, ``fire_nofire_missed_two_three``
switch matrix             charge            ``fine_charge`` (fine code 15 at VOUT 0.6 V, 8 pC or more, at the corner's own supply)
delay generator           pulse             ``pulse_fine_monotonic``, ``pulse_coarse_monotonic``, ``pulse_fine_min``, ``pulse_coarse_max``
bias                      startup           ``bias_startup``
========================  ================  =============================================================

Results
-------

Every figure below comes from one run of ``make crossings`` at revision 9391b0a (``signoff sim mk/corners.toml comparator fire_nofire charge pulse startup --corner ss_m20C_1v98,ff_85C_1v62,ss_m20C_1v62_rclow,ff_85C_1v98_rchigh -j 6``), with the comparator, the delay generator and the bias extracted: 24 runs in 48 CPU minutes and 9 minutes of wall time beside two other runs.

Comparator, at 2 mV from VREF on alternate cycles, 60 cycles:

========================  ====  =====  =====  =====  ===========
Corner                    VREF  Wrong  Delay  Kick   Current
========================  ====  =====  =====  =====  ===========
``ss_m20C_1v98``          0.5   0      0.98   1.10   28.8 uA
``ss_m20C_1v98``          0.7   0      1.07   0.71   24.1 uA
``ss_m20C_1v98``          0.9   0      1.43   0.42   19.5 uA
``ff_85C_1v62``           0.5   0      1.21   1.13   27.2 uA
``ff_85C_1v62``           0.7   0      1.34   0.75   22.7 uA
``ff_85C_1v62``           0.9   0      1.81   0.45   18.4 uA
``ss_m20C_1v62_rclow``    0.5   0      1.71   0.56   18.2 uA
``ss_m20C_1v62_rclow``    0.7   0      2.69   0.23   13.9 uA
``ss_m20C_1v62_rclow``    0.9   0      12.23  0.07   11.1 uA
``ff_85C_1v98_rchigh``    0.5   0      0.85   1.64   38.3 uA
``ff_85C_1v98_rchigh``    0.7   0      0.87   1.24   33.5 uA
``ff_85C_1v98_rchigh``    0.9   0      0.97   0.92   29.0 uA
========================  ====  =====  =====  =====  ===========

Delay is in ns and kick in mV. ``comparator_decisions``, ``comparator_delay`` and ``comparator_kick`` are met at every crossing. The slowest decision in the 2:1 range, 2.69 ns at 0.7 V, is at ``ss_m20C_1v62_rclow`` and equals that of ``ss_m20C_1v62``, because the comparator holds no resistor whose corner moves its decision, and its hold capacitor only slows VREF's settling. ``comparator_delay_high`` is missed at ``ss_m20C_1v62_rclow`` with 12.23 ns, as at ``ss_m20C_1v62``, and is met at the other three crossings; it stays in ``signoff/pending``.

Phase generator and gating, 12 alternate fire and no-fire cycles at 5 mV: no stray move and no missed firing at any crossing, so ``fire_nofire_stray`` and ``fire_nofire_missed`` are met.

Switch matrix, fine code 15 at VOUT 0.6 V, every cycle firing:

========================  ===========  ===========  ======================
Corner                    Charge       S1A pulse    ``fine_charge``
========================  ===========  ===========  ======================
``ss_m20C_1v98``          19.01 pC     9.06 ns      met
``ff_85C_1v62``           8.88 pC      7.61 ns      met
``ss_m20C_1v62_rclow``    9.84 pC      11.19 ns     met
``ff_85C_1v98_rchigh``    18.82 pC     7.71 ns      met
========================  ===========  ===========  ======================

The run on the schematics had missed ``fine_charge`` at ``ff_85C_1v62`` with 7.90 pC, because the delay generator's schematic carries no wiring and ends its ramps sooner. With the delay generator extracted, fine code 15 carries 8.88 pC there, 11% over the 8 pC that 300 uA at 0.6 V needs, fast and hot at the lowest supply, and that margin rests on the drawn delay generator's wiring.

Delay generator with 6 coarse legs, 160 ns of IN high a code, extracted:

========================  ==========  ============  =============  ============  ===============  =====
Corner                    Fine (ns)   Fine step     Coarse (ns)    Coarse step   Pulse rows       IBIAS
========================  ==========  ============  =============  ============  ===============  =====
``ss_m20C_1v98``          0.77-8.93   0.30 to 0.72  1.67-32.12     1.23 to 2.46  all four met     3.54
``ff_85C_1v62``           0.65-7.50   0.20 to 0.59  1.23-27.39     1.06 to 2.12  all four met     3.09
``ss_m20C_1v62_rclow``    1.23-11.02  0.50 to 0.91  2.93-38.57     1.98 to 3.20  all four met     2.50
``ff_85C_1v98_rchigh``    0.49-7.61   0.26 to 0.60  1.14-28.41     1.12 to 2.20  all four met     3.82
========================  ==========  ============  =============  ============  ===============  =====

Steps are in ns and IBIAS in uA. Fine code 0 stays at 1.23 ns or less against 2 ns, and coarse code 15 at 27.39 ns or more against 20 ns, fast and hot at 1.62 V. The largest fine step, 0.91 ns at ``ss_m20C_1v62_rclow``, is above the plan's 0.7 ns, which is a budget at the typical corner only, but a wide step is what lets tracking hop between neighbouring codes.

Bias, after a 1 us ramp of VDDC: settled in 0.96, 0.96, 0.97 and 0.95 us at ``ss_m20C_1v98``, ``ff_85C_1v62``, ``ss_m20C_1v62_rclow`` and ``ff_85C_1v98_rchigh``, with 3.54, 3.09, 2.50 and 3.82 uA, so ``bias_startup`` is met at every crossing.

The 2:3 stage
-------------

The high-range comparator and the fire and no-fire testbench in both ratios ran once at the four crossings at revision 25546d2 (``signoff sim mk/corners.toml comparator_high fire_nofire --corner ss_m20C_1v98,ff_85C_1v62,ss_m20C_1v62_rclow,ff_85C_1v98_rchigh -j 4``, at the lowest priority beside a CI run), with the comparator, the delay generator and the bias extracted and the other blocks from their schematics. The other testbenches of the target were not run again at that revision.

High-range comparator, at 2 mV from VREF on alternate cycles, 60 cycles:

========================  ====  =====  =====  =====  ===========
Corner                    VREF  Wrong  Delay  Kick   Current
========================  ====  =====  =====  =====  ===========
``ss_m20C_1v98``          0.7   0      1.03   0.08   4.37 uA
``ss_m20C_1v98``          0.8   0      0.59   0.10   4.69 uA
``ss_m20C_1v98``          0.9   0      0.44   0.12   5.04 uA
``ff_85C_1v62``           0.7   0      0.65   0.11   4.37 uA
``ff_85C_1v62``           0.8   0      0.50   0.13   4.69 uA
``ff_85C_1v62``           0.9   0      0.43   0.15   5.04 uA
``ss_m20C_1v62_rclow``    0.7   0      1.12   0.08   3.65 uA
``ss_m20C_1v62_rclow``    0.8   0      0.72   0.10   4.00 uA
``ss_m20C_1v62_rclow``    0.9   0      0.59   0.13   4.37 uA
``ff_85C_1v98_rchigh``    0.7   0      0.66   0.11   5.50 uA
``ff_85C_1v98_rchigh``    0.8   0      0.47   0.13   5.76 uA
``ff_85C_1v98_rchigh``    0.9   0      0.36   0.15   6.00 uA
========================  ====  =====  =====  =====  ===========

Delay is in ns and kick in mV. Every high-range comparator row is met at every crossing, and the slowest decision, 1.12 ns at 0.7 V, is at ``ss_m20C_1v62_rclow``.

Fire and no-fire, 12 alternate cycles at 5 mV: no stray move and no missed firing at any crossing in either ratio. The dead times before P1 and before P2 are 0.26 and 0.30 ns at ``ss_m20C_1v98``, 0.26 and 0.32 ns at ``ff_85C_1v62``, 0.43 and 0.50 ns at ``ss_m20C_1v62_rclow`` and 0.19 and 0.24 ns at ``ff_85C_1v98_rchigh`` in 2:1, and 0.29 and 0.29, 0.30 and 0.33, 0.50 and 0.48, and 0.21 and 0.23 ns in 2:3.
