Comparator offset
=================

The comparator is a StrongARM with a pfet_01v8_lvt input pair of 10 by 2 um, a cross-coupled latch of minimum-length devices, and reset switches on both integration nodes. Its input offset adds to the mean output error of the converter, and the plan budgets it at 4 mV of sigma, so that three sigma of offset, half the ripple, the reference kick and the delay together stay near 23 mV against the 35 mV of the mean output row. The same budget asks for a decision within 3 ns at 2 mV of overdrive at ss_m20C_1v62.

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

The target runs ``signoff sim mk/corners.toml comparator_offset --corner tt_27C_1v80 --samples 20`` on the schematic, which draws seeds 1 to 20 from the kit's mismatch models, and then prints every sample's offset with their mean, sigma and worst (``--summary`` of the figure script). The target fails when any sample gives no offset. The configuration also holds the row ``comparator_offset_sigma`` (4 mV) for signoff's own sigma. It lies outside ``signoff/`` because 20 samples take about 65 CPU minutes (22 minutes with three runs at once), so CI does not run it.

Results
-------

Twenty samples at tt_27C_1v80 (``make comparator-offset``, schematic, VREF 0.5 V) gave these offsets in mV:

======  =======  ======  =======  ======  =======  ======  =======
Sample  Offset   Sample  Offset   Sample  Offset   Sample  Offset
======  =======  ======  =======  ======  =======  ======  =======
1       -1.75    6       12.27    11      3.26     16      -22.28
2       -3.75    7       -3.75    12      -2.75    17      -9.26
3       4.26     8       1.26     13      -12.77   18      -6.75
4       5.26     9       1.76     14      -5.75    19      15.27
5       -6.25    10      9.26     15      8.26     20      2.26
======  =======  ======  =======  ======  =======  ======  =======

=======================  ==========  ==========
Figure                   Result      Budget
=======================  ==========  ==========
Mean offset              -0.60 mV
Offset sigma             8.88 mV     4 mV
Worst offset             -22.28 mV
Hysteresis               -1.10 to 0.93 mV
=======================  ==========  ==========

The offset sigma misses the plan's budget by a factor of 2.2, and three sigma (27 mV) alone takes most of the 35 mV of the mean output row. Without mismatch the offset is 0.19 mV. The comment on the input pair in the schematic estimates 3.4 mV of sigma for the pair from its area, and that estimate does not hold for the comparator as a whole. Note that the mean output row runs only four mismatch samples of the whole converter, so it can pass while the comparator's offset is this wide.

To find where the offset comes from, samples 6 and 13 were run again as plain ngspice decks with the same seed and signoff's start-up file, with one group of the comparator's devices at a ``mult`` of 10000. The kit scales only the mismatch term by ``mult``, so that group then carries almost no mismatch while every other draw stays the same. The decks are not committed.

=======================================  ========  ========
Devices without mismatch                 Sample 6  Sample 13
=======================================  ========  ========
none                                     12.27     -12.77
input pair (XM1, XM2)                    11.27
cross-coupled latch (XM3 to XM6)         7.26      -4.75
every other device                       6.26      -10.26
=======================================  ========  ========

The input pair adds about 1 mV to sample 6. The rest comes from the minimum-size devices, the cross-coupled latch (about 5 and 8 mV) and the clock, reset and sense devices around it (about 6 and 2.5 mV). A mend must give those devices more area or give the input pair more gain before the latch decides. Both slow the decision, which has only 0.13 ns of margin at ss_m20C_1v62 and 0.7 V, so the two budgets must be traded against each other.

The comparator is not changed yet, and the offset stays an open item.

Decision time
-------------

The decision time at 2 mV comes from the comparator testbench at ss_m20C_1v62 (``signoff sim signoff/apusc.toml comparator --corner ss_m20C_1v62``, schematic, 60 cycles). It is 2.01 ns at VREF 0.5 V and 2.87 ns at VREF 0.7 V, against the 3 ns budget, with no wrong decision and a kick of 0.27 and 0.11 mV. The slowest case is 0.7 V, where the input pair has the least gate drive, and it leaves 0.13 ns of margin. The crossing ``ss_m20C_1v62_rclow`` gives the same 2.86 ns (``doc/crossings.rst``).
