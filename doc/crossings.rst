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

The target runs ``signoff sim`` on ``mk/corners.toml`` with the comparator, fire_nofire, charge, pulse and startup testbenches at the four corners, prints each run's figures and the rows that they meet or miss, and leaves the table in ``build/corners/crossings/spec/table.md``. A missed row is printed and does not stop the target, while a run that gives no figure does. The configuration lies outside ``signoff/``, so CI never runs it. It gives no block a layout and is run with ``--schematic``, so the delay generator and the bias are simulated as schematics here, without the estimated wire loads that they carried before they were drawn.

========================  ================  =============================================================
Block                     Testbench         Rows
========================  ================  =============================================================
comparator                comparator        ``comparator_decisions``, ``comparator_delay``, ``comparator_kick`` at VREF 0.5 and 0.7 V
phase generator, gating   fire_nofire       ``fire_nofire_stray``, ``fire_nofire_missed``
switch matrix             charge            ``fine_charge`` (fine code 15 at VOUT 0.6 V, 8 pC or more, at the corner's own supply)
delay generator           pulse             ``pulse_fine_monotonic``, ``pulse_coarse_monotonic``, ``pulse_fine_min``, ``pulse_coarse_max``
bias                      startup           ``bias_startup``
========================  ================  =============================================================

Results
-------

Every figure below comes from one run of ``make crossings`` (``signoff sim mk/corners.toml comparator fire_nofire charge pulse startup --corner ss_m20C_1v98,ff_85C_1v62,ss_m20C_1v62_rclow,ff_85C_1v98_rchigh --schematic``) on the schematics of this revision.

Comparator, at 2 mV from VREF on alternate cycles, 60 cycles:

========================  ====  =====  =====  =====  ===========
Corner                    VREF  Wrong  Delay  Kick   Current
========================  ====  =====  =====  =====  ===========
``ss_m20C_1v98``          0.5   0      1.17   0.59   6.9 uA
``ss_m20C_1v98``          0.7   0      1.21   0.37   5.7 uA
``ff_85C_1v62``           0.5   0      1.36   0.61   6.5 uA
``ff_85C_1v62``           0.7   0      1.44   0.41   5.4 uA
``ss_m20C_1v62_rclow``    0.5   0      2.01   0.29   4.2 uA
``ss_m20C_1v62_rclow``    0.7   0      2.86   0.11   3.1 uA
``ff_85C_1v98_rchigh``    0.5   0      0.93   0.89   9.3 uA
``ff_85C_1v98_rchigh``    0.7   0      0.93   0.67   8.2 uA
========================  ====  =====  =====  =====  ===========

Delay is in ns and kick in mV. All three comparator rows are met at every crossing. The slowest decision, 2.86 ns at 0.7 V, is at ``ss_m20C_1v62_rclow`` and is that of ``ss_m20C_1v62`` within 0.01 ns, because the comparator holds no resistor or capacitor whose corner moves its decision.

Phase generator and gating, 12 alternate fire and no-fire cycles at 5 mV: no stray move and no missed firing at any crossing, so ``fire_nofire_stray`` and ``fire_nofire_missed`` are met.

Switch matrix, fine code 15 at VOUT 0.6 V, every cycle firing:

========================  ===========  ===========  ======================
Corner                    Charge       S1A pulse    ``fine_charge``
========================  ===========  ===========  ======================
``ss_m20C_1v98``          16.86 pC     7.84 ns      met
``ff_85C_1v62``           7.90 pC      6.56 ns      missed on the schematic
``ss_m20C_1v62_rclow``    8.00 pC      8.56 ns      met, with no margin
``ff_85C_1v98_rchigh``    17.17 pC     6.89 ns      met
========================  ===========  ===========  ======================

Delay generator with 6 coarse legs, 160 ns of IN high a code. This table was run again alone after the coarse range was re-spanned (``signoff sim mk/corners.toml pulse --corner ss_m20C_1v98,ff_85C_1v62,ss_m20C_1v62_rclow,ff_85C_1v98_rchigh --schematic -j 2``, 124 CPU s for the four runs). With 4 coarse legs coarse code 15 was 37.24 ns or more:

========================  =========  ============  =============  ============  ===============  =====
Corner                    Fine (ns)  Fine step     Coarse (ns)    Coarse step   Pulse rows       IBIAS
========================  =========  ============  =============  ============  ===============  =====
``ss_m20C_1v98``          0.26-7.74  0.12 to 0.68  0.65-28.73     1.79 to 1.91  all four met     3.54
``ff_85C_1v62``           0.22-6.46  0.09 to 0.59  0.46-24.58     1.50 to 1.69  all four met     3.09
``ss_m20C_1v62_rclow``    0.39-8.39  0.21 to 0.94  1.07-32.99     1.66 to 3.63  all four met     2.50
``ff_85C_1v98_rchigh``    0.17-6.78  0.13 to 0.49  0.46-25.76     1.63 to 1.72  all four met     3.82
========================  =========  ============  =============  ============  ===============  =====

Steps are in ns and IBIAS in uA. Fine code 0 stays at 0.39 ns or less against 2 ns, and coarse code 15 at 24.58 ns or more against 20 ns, fast and hot at 1.62 V. Note that the largest fine step at ``ss_m20C_1v62_rclow`` is 0.94 ns. The plan's 0.7 ns step is a budget at the typical corner only, but a wide step is what lets tracking hop between neighbouring codes.

Bias, after a 1 us ramp of VDDC: settled in 0.96, 0.96, 0.97 and 0.95 us at ``ss_m20C_1v98``, ``ff_85C_1v62``, ``ss_m20C_1v62_rclow`` and ``ff_85C_1v98_rchigh``, with 3.54, 3.09, 2.50 and 3.82 uA, so ``bias_startup`` is met at every crossing.

The miss of fine code 15
------------------------

The only row missed at a crossing is ``fine_charge`` at ``ff_85C_1v62``, by 0.10 pC, and ``ss_m20C_1v62_rclow`` meets it by 0.002 pC. Both are set by the width of fine code 15 from the delay generator's schematic. Since the delay generator was drawn, its schematic carries no estimated wire load, so its ramps end sooner than in the extracted netlist, which holds the drawn wiring.

``ff_85C_1v62`` is the same point as the fast corner of the sign-off at 1.62 V, which the own row ``fine_charge_fast_hot`` judges with the extracted delay generator and bias. That run (``signoff sim signoff/apusc.toml charge --corner ff_85C_1v98``) gives 8.90 pC with a 7.63 ns S1A pulse. A scratch configuration equal to ``mk/corners.toml`` with the two drawn blocks extracted gave 8.90 pC at ``ff_85C_1v62`` and 9.87 pC (11.23 ns) at ``ss_m20C_1v62_rclow``. The switch matrix itself is therefore not the cause, and it is not changed. Fine code 15 carries about 10% over the 8 pC that 300 uA at 0.6 V needs, extracted, fast and hot at the lowest supply, and that margin rests on the wiring of the drawn delay generator.
