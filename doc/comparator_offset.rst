Comparator offset
=================

The comparator is a StrongARM with a pfet_01v8_lvt input pair, a cross-coupled latch, and reset switches on both integration nodes and both outputs. Its input offset adds to the mean output error of the converter, and the plan budgets it at 4 mV of sigma (aim 3 mV) with no sample beyond 12 mV, so that three sigma of offset, half the ripple, the reference kick and the delay together stay near 23 mV against the 35 mV of the mean output row. The same budget asks for a decision within 3 ns at 2 mV of overdrive at ss_m20C_1v62.

The latch and reset devices add their own offset divided by the voltage gain of the integration phase, and that gain grows with the gm / ID of the input pair. The first comparator (pair 10 by 2 um, latch 1 um, reset 0.42 um) gave 8.88 mV of sigma. The present one has these sizes, of which the tail, the latch's p pair and the sense pull-downs were changed once the comparator was drawn (section Drawn comparator):

==============================  ==============================  =========================================
Devices                         Size                            Reason
==============================  ==============================  =========================================
Input pair XM1, XM2             pfet_01v8_lvt, 40 by 2 um       wider for gm / ID, 80 um2 for its own 1.7 mV
Tail XMT                        pfet_01v8, 24 by 0.15 um        decision within 3 ns at ss_m20C_1v62, drawn
Clock inverter XMCKP, XMCKN     4 and 2 um                      drives the wider tail
Latch p pair XM3, XM4           pfet_01v8_lvt, 4 by 0.35 um     matching; lvt for an early start, drawn
Latch n pair XM5, XM6           nfet_01v8, 4 by 0.15 um         matching, at minimum length for speed
Reset XMR1 to XMR4              nfet_01v8, 1.68 by 0.15 um      matching of the release
Sense pull-downs XMI1N, XMI2N   nfet_01v8, 0.84 by 0.15 um      FIRE_B's drawn wiring, trip above the loser
VREF hold                       MIM 190 by 190 um, lvt MOS      kick of the larger pair (see below)
                                35000 um2 under it
==============================  ==============================  =========================================

Offset testbench
----------------

``benches/comparator_offset.sp`` feeds the comparator as the comparator testbench does:

=============  ==============================================================================
Pin            Testbench feed
=============  ==============================================================================
VOUT           ramp through 0.24 ohm of res_generic_m4 onto the 1 nF output decoupling array
VREF           0.5 V through 10 kohm of res_high_po onto the comparator's hold capacitor
CK             20 MHz through a kit buffer (buf_4) on a supply of its own
FIRE_NOW       the phase generator, with the switch matrix as the load of its drivers
FIRE           kit buffer (buf_1), as the calibration logic's input
=============  ==============================================================================

VOUT starts 30 mV below VREF for 10 cycles, rises across VREF at 1 mV a cycle for 60 cycles, holds 30 mV above it for 6 cycles, and falls back at the same rate. Each cycle's input is VOUT minus VREF at the pins at the rise of CK, so the shift of VREF under the kick is included. A cycle fires when FIRE_NOW passes half the supply before CK falls. ``scripts/comparator_offset_figures.tcl`` finds the cycle at which the decisions flip on each ramp and takes the input halfway between the two cycles on either side of it.

==================  =====================================================================
Figure              Definition
==================  =====================================================================
``offset_mv``       mean of the flip inputs of the rising and the falling ramp, signed. A positive offset means that the comparator still fires with VOUT above VREF
``hysteresis_mv``   flip input of the rising ramp less that of the falling ramp
==================  =====================================================================

A ramp whose decisions change more than once, flip the wrong way, or never flip fails the run, so an offset beyond 30 mV, a swapped input or a chattering comparator gives no figure. The step of 1 mV a cycle resolves each flip to 0.5 mV.

The transient step is capped at 0.05 ns. With a 0.2 ns cap the decisions were wrong 4 mV from VREF, while caps of 0.05 and 0.025 ns gave the same decision in every cycle (see the failure note on the time step).

Running the samples
-------------------

You run the offset over mismatch with::

    make comparator-offset

The target draws the comparator, runs ``signoff sim signoff/apusc.toml comparator_offset --corner tt_27C_1v80 --samples 20`` with the comparator extracted, which draws seeds 1 to 20 from the kit's mismatch models onto the extracted devices, and then prints every sample's offset with their mean, sigma and worst (``--summary`` of the figure script). The bench takes the ramp of the seeded row below, 2 mV a cycle, and signoff prints that row's sigma over all 20 samples. The target fails when any sample gives no offset. 20 samples take about 100 CPU minutes (15 minutes with eight runs at once), so CI does not run it. Before the comparator was drawn, the target ran the schematic on ``mk/corners.toml`` with 1 mV steps, under a row ``comparator_offset_sigma`` of its own that no target runs any longer and that was removed.

CI holds the offset with the own row ``comparator_offset_seeded`` of ``signoff/apusc.toml``, which runs the same bench at tt_27C_1v80 over seeds 1 to 6 with 2 mV steps (80 cycles, about 1 CPU minute a sample on the schematic) and takes signoff's sigma of the six offsets against the 4 mV budget. Six samples of a comparator with a sigma twice the budget, 8 mV, give a sigma estimate above 4 mV unless the six draws fall within half their spread, which happens for about 6% of sets (the chi-square distribution with five degrees of freedom). The first comparator, whose sigma over 20 seeds is 8.88 mV, gives 6.87 mV in this row and misses it, and the present one gives 2.34 mV (``signoff sim signoff/apusc.toml comparator_offset --corner tt_27C_1v80 --samples 6 --schematic``, once with each comparator at revision bc4fbf5).

Results
-------

Twenty samples at tt_27C_1v80 (``make comparator-offset`` at revision d4b261c, schematic with its estimated wire loads, VREF 0.5 V) gave these offsets in mV:

======  =======  ======  =======  ======  =======  ======  =======
Sample  Offset   Sample  Offset   Sample  Offset   Sample  Offset
======  =======  ======  =======  ======  =======  ======  =======
1       -0.67    6       3.84     11      1.34     16      -6.67
2       -0.66    7       -2.17    12      -1.17    17      -3.67
3       1.34     8       1.34     13      -4.67    18      -1.66
4       1.33     9       0.34     14      -1.67    19      6.34
5       -1.66    10      3.34     15      2.34     20      0.84
======  =======  ======  =======  ======  =======  ======  =======

=======================  ==================  ==========
Figure                   Result              Budget
=======================  ==================  ==========
Mean offset              -0.11 mV
Offset sigma             3.03 mV             4 mV
Worst offset             -6.67 mV            12 mV
Hysteresis               -0.23 to 0.84 mV
=======================  ==================  ==========

Each sample took about 100 s of CPU time. The samples that were widest before (6, 13, 16 and 19) are still the widest, at about a third of their former offset, which is what a gain before the latch does to the latch's share.

Attempts
--------

The sizes were found in an exploration deck that is not committed: twenty copies of the comparator in one deck at tt_27C_1v80 with mismatch on (each copy draws its own devices, seed 1), ideal supply, clock with 0.1 ns edges every 10 ns, VREF held at 0.5 V by an ideal source, and VOUT stepped by 1 mV a cycle from 24 mV below VREF. Each copy's offset is the middle of the step at which its decision flips, so these figures have 1 mV steps and no kick, and they are comparable with one another but not with the testbench's. The decision time comes from a second deck with one copy without mismatch and VOUT held 2 mV below VREF at ss_m20C_1v62, or from the comparator testbench where the table says so. Attempt 11 is the comparator that was kept.

The first deck separated the first comparator's offset by device group, each group given a ``mult`` of 10000 in turn (the kit scales only the mismatch term by ``mult``) and compared sample by sample: the latch gave 4.8 mV rms, the reset switches 4.9 mV, the input pair 3.4 mV, the sense inverters 0.5 mV and the clock devices 0.6 mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from the first comparator
     - Sigma (mV)
     - Worst (mV)
     - Decision at ss, 0.5 V (ns)
     - Decision at ss, 0.7 V (ns)
   * - 0
     - none
     - 7.61
     - -15.5
     - 2.03
     - 2.86
   * - 1
     - pair 40 by 1, tail 1 by 0.5, latch 2 by 0.3
     - 17 of 20 copies never flipped cleanly
     -
     -
     -
   * - 2
     - pair 40 by 1, latch 2 by 0.3
     - 7.13
     - -18.5
     -
     -
   * - 3
     - latch 2 by 0.5
     - 9.59
     - -18.5
     -
     -
   * - 4
     - latch 4 um, reset 1.68 um
     - 5.13
     - -13.5
     -
     -
   * - 5
     - latch 2 by 0.3, reset 0.84 by 0.3
     - 7.46
     - -20.5
     -
     -
   * - 6
     - as 4, pair 20 by 2
     - 3.84
     - -10.5
     - 2.34
     - 3.35
   * - 7
     - as 4, pair 40 by 1
     - 4.04
     - -10.5
     -
     -
   * - 8
     - as 4, pair 40 by 2
     - 2.74
     - -7.5
     - 2.39
     - 3.09
   * - 9
     - latch 6 um, reset 2.5 um, pair 30 by 2
     - 2.93
     - -7.5
     -
     -
   * - 10
     - as 6, tail 8 um
     - 4.18
     - -11.5
     - 1.94
     - 2.86
   * - 11
     - as 8, tail 8 um, clock inverter 4 and 2 um
     - 3.20
     - -8.5
     - 1.89
     - 2.47
   * - 13
     - as 11, latch 6 um, reset 2.5 um
     - 2.74
     - -7.5
     -
     - 2.75
   * - 14
     - as 4, pair 60 by 2, tail 12 um, clock inverter 6 and 3 um
     - 2.91
     - -8.5
     -
     - 2.19
   * - 15
     - as 4, pair 80 by 1, tail 16 um, clock inverter 8 and 4 um
     - 3.83
     - -9.5
     -
     - 1.31
   * - 17
     - as 4, pair 120 by 1, tail 24 um, clock inverter 12 and 6 um
     - 3.29
     - -8.5
     -
     -

A tail that limits the current (attempt 1) holds the tail node, and with it the integration nodes, near VREF plus one gate-source drop, so the latch's PMOS devices, whose wells sit at VDDC, never turn on. A larger latch alone (attempts 3 and 5) does not help, because a longer latch is slower and lets the reset devices' share grow. A wider pair raises the gain and shrinks every sample alike (attempts 4, 6 and 8). Attempt 8 met the budget but took 3.09 ns at 0.7 V, and the wider tail of attempt 11 brought that to 2.47 ns at a small cost in offset. Attempts 14 and 17 decide faster but kick VREF harder: in the comparator testbench at ff_85C_1v98 and 0.5 V, attempt 14 kicked 5.68 mV with the former 137 pF hold, and attempt 17 kicked 2.63 mV even with the present 300 pF.

Decision time
-------------

The comparator testbench (``signoff sim mk/corners.toml comparator``, schematic with its estimated wire loads, 60 cycles) gives these figures for the kept comparator:

=============  ===========  ==========  =========  ===========
Corner         VREF         Delay       Kick       Current
=============  ===========  ==========  =========  ===========
tt_27C_1v80    0.5 V        1.26 ns     1.09 mV    21.0 uA
tt_27C_1v80    0.9 V        1.65 ns     0.40 mV    11.7 uA
ss_m20C_1v62   0.7 V        2.50 ns     0.20 mV    7.8 uA
ss_m20C_1v62   0.9 V        9.00 ns     0.04 mV    5.0 uA
ff_85C_1v98    0.5 V        0.97 ns     1.73 mV    30.4 uA
ff_85C_1v98    0.7 V        0.96 ns     1.29 mV    25.6 uA
ff_85C_1v98    0.9 V        1.02 ns     0.95 mV    20.9 uA
=============  ===========  ==========  =========  ===========

Every run made 0 wrong decisions. The threshold noise at tt_27C_1v80 fell from 1.07 to 0.50 mV (``signoff sim signoff/apusc.toml noise``, schematic), because the wider pair also lowers the noise referred to its input.

VREF 0.9 V
----------

The 2:3 ratio needs a decision at VREF 0.9 V, where the lvt pair sees at most 0.72 V of source-gate voltage at ss_m20C_1v62 (1.62 V), near its threshold when cold. Three attempts were recorded in the comparator testbench at ss_m20C_1v62 and 0.9 V:

=======  =======================================================  ==========  =============================
Attempt  Sizes                                                    Delay       Cost
=======  =======================================================  ==========  =============================
11       pair 40 by 2, tail 8 um (kept)                           9.00 ns
15       pair 80 by 1, tail 16 um, clock inverter 8 and 4 um      3.40 ns     3.83 mV of sigma
17       pair 120 by 1, tail 24 um, clock inverter 12 and 6 um    3.10 ns     2.63 mV kick at ff, 50 uA
=======  =======================================================  ==========  =============================

None decides within 3 ns, and each step toward it costs offset, kick or current in the 2:1 range that the specification covers. The PMOS-input comparator therefore stays as it is, the own row ``comparator_delay_high`` stays in ``signoff/pending``, and the 2:3 ratio adds a comparator with an NMOS input pair for its range.

Drawn comparator
----------------

Once the comparator was drawn (``layout/comparator.tcl``) and every bench simulated it from its extraction, its decision at ss_m20C_1v62 and VREF 0.7 V slowed from 2.50 to 4.03 ns, because the drawn wiring loads each integration node with 19 fF and each latch output with 12 fF, against the 1 to 2 fF that the schematic had estimated. The note "The drawn comparator decides too slowly at ss_m20C_1v62" gives the split of that time. Four changes, each tried on a short copy of the extracted deck and then drawn, brought it back:

===================================  ==========================  ==========================
Device                               Before                      After
===================================  ==========================  ==========================
Tail XMT                             8 by 0.15 um                24 by 0.15 um, two halves
Latch p pair XM3, XM4                pfet_01v8, 4 by 0.15 um     pfet_01v8_lvt, 4 by 0.35 um
Sense pull-downs XMI1N, XMI2N        0.42 by 0.5 um              0.84 by 0.15 um
Delay chain XMDP1, XMDN2             0.42 um                     1 um
===================================  ==========================  ==========================

The comparator testbench on the drawn comparator (``signoff sim signoff/apusc.toml comparator --corner tt_27C_1v80,ss_m20C_1v62,ff_85C_1v98 -j 3``, revision 5cc657c, 60 cycles each, 30 CPU minutes for the nine runs) gives:

=============  ===========  ==========  =========  ===========
Corner         VREF         Delay       Kick       Current
=============  ===========  ==========  =========  ===========
tt_27C_1v80    0.5 V        1.08 ns     1.10 mV    27.4 uA
tt_27C_1v80    0.7 V        1.20 ns     0.72 mV    22.8 uA
tt_27C_1v80    0.9 V        1.64 ns     0.42 mV    18.4 uA
ss_m20C_1v62   0.5 V        1.71 ns     0.53 mV    18.2 uA
ss_m20C_1v62   0.7 V        2.69 ns     0.22 mV    13.9 uA
ss_m20C_1v62   0.9 V        12.23 ns    0.06 mV    11.1 uA
ff_85C_1v98    0.5 V        0.85 ns     1.73 mV    38.3 uA
ff_85C_1v98    0.7 V        0.87 ns     1.30 mV    33.5 uA
ff_85C_1v98    0.9 V        0.97 ns     0.97 mV    29.0 uA
=============  ===========  ==========  =========  ===========

Every run made 0 wrong decisions, so ``comparator_decisions``, ``comparator_delay`` (2.69 ns against 3 ns) and ``comparator_kick`` (1.73 mV against 2 mV) are met, and ``comparator_delay_high`` stays missed at 12.23 ns. The wider tail raises the current by about a third.

The offset of the drawn comparator:

===========================================================================  ==========================================
Run                                                                          Figure
===========================================================================  ==========================================
Systematic offset without mismatch, ``signoff run signoff/comparator.toml``  0.34, 0.16 and 0.59 mV at tt, ss and ff
Seeded row ``comparator_offset_seeded``, 6 seeds, comparator as first drawn  3.37 mV of sigma
The same, circuit of revision 5cc657c                                         3.60 mV of sigma
``make comparator-offset``, 20 seeds (revision 5cc657c)                      sigma 2.27 mV, mean 0.96 mV, worst 6.26 mV
The same, capacitor fingers merged (revision 73b4984)                        sigma 2.24 mV, mean 2.46 mV, worst 6.27 mV
===========================================================================  ==========================================

The 20 seeds run the offset bench at the seeded row's ramp of 2 mV a cycle, which places each flip to within 1 mV, with mismatch on the extracted devices, in 100 CPU minutes. The sigma of the first 6 of them is above that of all 20, which is what six samples give: the spread of a sigma from six samples is about 30%. The budget of 4 mV of sigma and 12 mV worst is met with the comparator drawn. Revision 73b4984 merges the 80 extracted fingers of the hold capacitor into one device (note "CI over its time with the comparator drawn"), which draws the mismatch of every later device from other random numbers, so the 20 seeds were run again: the sigma moved from 2.27 to 2.24 mV and the worst sample from 6.26 to 6.27 mV, and eleven of the twenty samples flip in the same step of the 2 mV ramp, at 2.25 to 2.27 mV, so the figures are quantised to that step.

High-range comparator
---------------------

The 2:3 ratio regulates VOUT from 0.7 to 0.9 V, where the PMOS-input comparator is too slow at ss_m20C_1v62 (section VREF 0.9 V). A second comparator, ``comparator_high`` (``circuits/comparator_high.sp``), serves that range, and RATIO will select between the two. It is a StrongARM with an nfet_01v8_lvt input pair, a tail switch to GND, and precharge switches that hold both integration nodes and both outputs at VDDC while CK is low. Its ports, its NOR latch and the timing of FIRE_NOW and FIRE are those of ``comparator``: FIRE_NOW rises soon after CK when VOUT is below VREF, stays low otherwise and while CK is low, and FIRE holds the decision through the cycle. It has no hold capacitor of its own, because the low-range comparator's 300 pF stays on the same VREF net.

When VOUT is below VREF, the VREF device pulls its integration node X_FIRE down faster, the latch pulls OUT_FIRE to GND, and the inverter on OUT_FIRE drives FIRE_NOW and sets the latch. The equal inverter on OUT_SKIP clears it. The release of the integration nodes is delayed by two inverters behind the tail, as in ``comparator``.

==============================  ==============================  ==============================================
Devices                         Size                            Reason
==============================  ==============================  ==============================================
Input pair XM1, XM2             nfet_01v8_lvt, 40 by 1 um       40 um2 for 1.2 mV of pair sigma, wide for gm / ID; lvt for the decision at 0.7 V, ss_m20C_1v62
Tail XMT                        nfet_01v8, 4 by 0.15 um         a switch; the decision already meets 3 ns with it
Latch n pair XM3, XM4           nfet_01v8, 4 by 0.15 um         matching, minimum length for regeneration
Latch p pair XM5, XM6           pfet_01v8, 4 by 0.15 um         matching
Precharge XMR1 to XMR4          pfet_01v8, 1.68 by 0.15 um      matching of the release
Delay chain XMDN1, XMDP2        1 and 2 um                      a sharp release of the integration nodes
Sense inverters                 pfet 1 um, nfet 2 um            trip point well below the losing output's dip
==============================  ==============================  ==============================================

The losing output dips with the common mode before the latch pulls it back. In the short design runs of the attempts below (ss_m20C_1v62 at 0.7 and 0.9 V, ff_85C_1v98 at 0.9 V) it came down to 1.20 V at the lowest, at ss_m20C_1v62 and 0.9 V, and the sense inverters did not trip on it.

Testbenches
~~~~~~~~~~~

``benches/comparator_high.sp`` and ``benches/comparator_high_offset.sp`` are the comparator testbench and the offset testbench with ``comparator_high`` as the device under test, at VREF 0.8 V by default. The feeds, the loads, the clock buffer and the figures (``scripts/comparator_figures.tcl`` and ``scripts/comparator_offset_figures.tcl``) are unchanged. An instance of ``comparator`` with its CK tied to GND sits on the same VREF and VOUT, so that VREF has the hold capacitor and VOUT the gate that they will have in the product. It has a supply of its own, so ``current_ua`` is the high-range comparator's alone.

The own rows of ``signoff/apusc.toml`` on the new comparator:

===================================  ===================================================  ==========
Row                                  Figure                                               Limit
===================================  ===================================================  ==========
``comparator_high_decisions``        wrong decisions at 2 mV, VREF 0.7, 0.8 and 0.9 V     0
``comparator_high_delay``            CK rise to FIRE_NOW rise at 2 mV, the same points    3 ns
``comparator_high_kick``             VREF deviation during a decision, the same points    2 mV
``comparator_high_offset_seeded``    offset sigma, six fixed seeds, tt_27C_1v80, 0.8 V    4 mV
===================================  ===================================================  ==========

Results
~~~~~~~

The comparator testbench, schematic, 60 cycles (``signoff sim signoff/apusc.toml comparator_high --corner tt_27C_1v80,ss_m20C_1v62,ff_85C_1v98 --schematic -j 2``, and the same with ``--at vref=0.6`` for the lowest row of the table):

=============  ===========  ==========  =========  ===========
Corner         VREF         Delay       Kick       Current
=============  ===========  ==========  =========  ===========
tt_27C_1v80    0.6 V        1.30 ns     0.27 mV    7.2 uA
tt_27C_1v80    0.7 V        0.76 ns     0.33 mV    8.3 uA
tt_27C_1v80    0.8 V        0.57 ns     0.40 mV    9.5 uA
tt_27C_1v80    0.9 V        0.48 ns     0.47 mV    10.7 uA
ss_m20C_1v62   0.6 V        2.18 ns     0.22 mV    6.1 uA
ss_m20C_1v62   0.7 V        1.03 ns     0.27 mV    7.3 uA
ss_m20C_1v62   0.8 V        0.74 ns     0.34 mV    8.5 uA
ss_m20C_1v62   0.9 V        0.62 ns     0.41 mV    9.7 uA
ff_85C_1v98    0.6 V        0.91 ns     0.34 mV    8.8 uA
ff_85C_1v98    0.7 V        0.61 ns     0.40 mV    9.8 uA
ff_85C_1v98    0.8 V        0.47 ns     0.47 mV    11.0 uA
ff_85C_1v98    0.9 V        0.41 ns     0.54 mV    12.2 uA
=============  ===========  ==========  =========  ===========

Every run made 0 wrong decisions, so the three rows at 0.7 to 0.9 V are met with the worst delay 1.03 ns (ss_m20C_1v62, 0.7 V) and the worst kick 0.54 mV (ff_85C_1v98, 0.9 V). The comparator still decides right at 0.6 V, in 2.18 ns at ss_m20C_1v62, which no row holds. The figures are from the schematic, which has no estimated wire loads, and the drawn comparator lost about 1.5 ns at ss_m20C_1v62 to its wiring (section Drawn comparator), so the margin to 3 ns is needed once this block is drawn.

The seeded row (``signoff sim signoff/apusc.toml comparator_high_offset --corner tt_27C_1v80 --schematic -j 1``, six seeds, VREF 0.8 V, 2 mV steps) gives 1.27 mV of sigma against the budget of 4 mV. The six offsets are -0.06, -0.06, -0.06, 1.94, -0.06 and -2.06 mV, so the 2 mV steps place most flips in the same step and the sigma is an estimate of that resolution only.

The same seeds on 1 mV steps (``signoff sim signoff/apusc.toml comparator_high_offset --corner tt_27C_1v80 --at step=0.001 --schematic -j 2``, 140 cycles a sample) give -0.09, -0.09, -0.09, 1.41, 0.90 and -2.09 mV, a sigma of 1.20 mV and a worst sample of -2.09 mV, against 4 mV of sigma and 12 mV worst. Three of the six still flip in the same step, so the estimate is coarse. Twenty seeds, as ``make comparator-offset`` runs for ``comparator``, were not run for this comparator, and no split of the offset by device group was made.

Narrowed input pair
~~~~~~~~~~~~~~~~~~~

The precharge refills the pair's channel and drains on every clock of the 2:3 ratio, so the comparator drew 18.9 uW at 0.9 V and 300 uA, a fifth of the 2:3 stage's loss budget. The pair was narrowed to 16 and then 12 um at 1 um length, with every other device kept. At 12 um the loss bench puts 8.3 uW in the comparator, the delay at ss_m20C_1v62 and 0.7 V is 1.12 ns, and the seeded sigma is 1.86 mV against the budget of 4 mV (Run records, section 2:3 stage losses). At 16 um the sigma was 1.51 mV and the comparator took 9.8 uW. The figures are from the schematic, and the drawn comparator lost about 1.5 ns to its wiring, so the narrower pair keeps most of the margin to 3 ns.

Attempts
~~~~~~~~

Two input pairs were tried with every other device as kept. The first figures come from design copies of the two testbenches that are not committed, each with its variant of the subcircuit under another name (12 cycles for the delay, the offset testbench unchanged with six seeds), and the kept pair was then run in the committed testbenches as above.

=======  ============================  ===============  ===============  ===========================  ==============  ===============
Attempt  Input pair                    Delay at ss,     Delay at ss,     Kick, worst of ss and ff     Wrong           Offset sigma,
                                       0.7 V            0.9 V            at 0.9 V                     decisions       six seeds
=======  ============================  ===============  ===============  ===========================  ==============  ===============
1        nfet_01v8, 40 by 1 um         2.54 ns          0.79 ns          0.43 mV                      0               1.03 mV
2        nfet_01v8_lvt, 40 by 1 um     1.03 ns          0.62 ns          0.54 mV                      0               1.27 mV
=======  ============================  ===============  ===============  ===========================  ==============  ===============

The delays, kicks and wrong decisions of attempt 1 come from its three short runs (ss_m20C_1v62 at 0.7 and 0.9 V, ff_85C_1v98 at 0.9 V), and its offset from 2 mV steps. The standard pair matches better, but at ss_m20C_1v62 and 0.7 V it sits near its threshold and took 2.54 ns, which leaves too little margin for the drawn wiring. The lvt pair was kept. Both sets of six offsets lie on the same two steps of the 2 mV ramp, so the sigmas are quantised and do not rank the two pairs.
