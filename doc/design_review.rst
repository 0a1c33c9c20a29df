Design review
=============

The plan was reviewed before design work against the specification and its locked limits, by reading and hand calculation, and again after the first circuit landed, with the landed netlists run at tt_27C_1v80. Each finding below is carried into the design. The last column names the test or run that covers it, or says plainly that none exists yet. Figures come from the schematic unless a row says otherwise.

Review of the plan
------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A latched decision from the last cycle gated the phases and gave a stray pulse after every firing (ss_m20C_1v62, 0.5 V, 100 uA).
     - high
     - The phases are gated by FIRE_NOW, the present cycle's output, which is low while CK is low. The held FIRE goes only to the logic.
     - Fire and no-fire bench at ss_m20C_1v62 (own rows ``fire_nofire_stray`` and ``fire_nofire_missed``), 0 stray moves and 0 missed firings. The planted fault ``held_fire_gating`` gates the phases with the held FIRE and gives 6 stray moves there.
   * - Kickback of the input pair moved VREF by 26 to 34 mV and shifted regulation (ff_85C_1v98).
     - high
     - 40 pF of MIM on VREF inside the comparator, with an lvt MOS capacitor under it, because the MIM alone gave 3.57 mV at ff_85C_1v98.
     - Comparator bench at every corner (own row ``comparator_kick``, 2 mV), 0.06 to 1.73 mV with the present pair and its 300 pF hold, extracted. The converter bench prints ``vref_kick_mv``.
   * - The pulse-width budget left no room for spread and extraction (coarse code 15 at 15.5 ns fast and hot at 1.62 V).
     - high
     - Fine code 0 at 1.0 ns or less and coarse code 15 at 40 ns or more at tt, a starving current that follows VDDC/R, and the crossings of the specification.
     - Pulse bench at every corner (the four pulse rows). Fine code 0 is 0.55, 0.97 and 0.35 ns and coarse code 15 is 46.8, 74.1 and 34.8 ns at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98. Those are schematic figures from before the block was drawn. The four crossings of the specification's ranges (``make crossings``, schematic without wire loads, outside CI) give fine code 0 at 0.39 ns or less and coarse code 15 at 37.2 ns or more, with both ranges monotonic.
   * - The 4-bit code wrapped at both ends.
     - medium
     - The code saturates at 0 and 15.
     - Icarus logic test (code 15 held under 400 cycles of firing, code 0 held under sparse firing).
   * - The converter bench ended before the calibration could be shown settled.
     - medium
     - The bench runs to cycle 240 after reset and reports ``cal_cycles``.
     - Converter bench, every corner (row ``cal_settle``).
   * - A step from 20 to 300 uA sagged about 48 mV.
     - medium
     - After the first widening every further consecutive firing widens again.
     - Icarus logic test (recovery in 10 cycles against the stand-in plant). The load bench prints the droop, 72 mV at tt_27C_1v80.
   * - The CI time was spent before anything but the converter runs.
     - medium
     - 5 CPU minutes a whole-circuit run, the transient step capped at 0.5 ns with time points forced into each comparator decision, the load bench started in HOLD at code 0.
     - One converter run took about 235 CPU seconds and one load run 117 CPU seconds at tt_27C_1v80 (``doc/runs.rst``).
   * - The dump path was sized four times tighter than needed.
     - low
     - 60 ohm or less through S4, S5 and S6 at ss_m20C_1v62.
     - Sizing by operating points at ss_m20C_1v62 (``doc/runs.rst``). No bench checks the dump resistance.
   * - Kind models judges no drawn layout.
     - low
     - The drawn delay generator and bias get a configuration of kind analog.
     - None yet. Nothing is drawn.

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Status
   * - The fine range cannot supply 300 uA near 0.6 V fast and hot at 1.62 V if fine code 15 is only 7 ns.
     - Fixed. Fine code 15 carries 9.6 pC at 0.6 V from 1.62 V fast and hot (charge bench, own row ``fine_charge_fast_hot``, 8 pC or more). The converter at 0.59 V and 300 uA there settles at fine code 15 with a mean error of 4.2 mV (own row ``fine_range_heavy``).
   * - The output can sag at 0.7 V, 300 uA slow and cold while every row passes.
     - The own row ``mean_error_heavy`` holds the mean error at 0.7 V and 300 uA to 35 mV at every corner, from the efficiency runs. 1.4, 3.0 and 0.4 mV at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98.
   * - A fixed coarse capacitor gives a coarse range with no width control.
     - Fixed. The delay generator scales the starving current with RANGE (21 fine legs against 4 coarse ones) and has no fixed coarse capacitor. The pulse bench at tt_27C_1v80 gives a coarse step of 2.88 to 3.09 ns against a fine step of 0.44 to 0.60 ns, monotonic over 16 codes in each range.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The output decoupling was 0.35 pF instead of 1 nF, because the kit's ``mult`` scales only mismatch, and VOUT fell to -0.40 V in every P1 (converter bench, tt_27C_1v80, 0.5 V, 100 uA).
     - high
     - The array is sized with ``m`` and ``mult`` together. 3420 units gave 0.996 nF at 0.45 V at ss_m20C_1v62, so it has 3600.
     - Decap bench at every corner (own row ``decoupling``, 1.0 nF or more), 1.048 nF least at ss_m20C_1v62. The converter bench regulates at tt_27C_1v80 with 11.6 mV of ripple.
   * - The comparator bench fed VOUT through a bare 57 ohm resistor, the input pair's gate charge lifted VOUT by 31 mV at each clock edge, and every decision read "skip".
     - high
     - VOUT is fed through 0.24 ohm of metal onto the decoupling array, and FIRE_NOW drives the phase generator with the switch matrix as its load.
     - Comparator bench at every corner (own rows ``comparator_decisions``, ``comparator_delay`` at 0.5 and 0.7 V, ``comparator_kick``). 0 wrong decisions, 1.08 ns at tt_27C_1v80 and 2.69 ns worst (ss_m20C_1v62, 0.7 V), with the comparator drawn and extracted.
   * - The pulse bench did not run (a resistor model instanced as a subcircuit, braces inside ``.control``).
     - medium
     - The deck is mended and listed with the four pulse rows.
     - Pulse bench at every corner. At tt_27C_1v80 fine 0.55 to 8.88 ns and coarse 2.26 to 46.8 ns, monotonic.
   * - Tracking hops between two fine codes and never settles (ff_85C_1v98, 0.5 V, 100 uA, code 0 moving 3.1 pC and code 1 5.7 pC).
     - medium
     - The tracking holds hysteresis. A step back to the code left within 32 cycles pins the narrower code, which only 12 consecutive firings (8 before the coarse range was re-spanned) or a window with fewer than 4 firings release. The fine step stays at 0.7 ns or less at tt.
     - Icarus straddle case (own row ``logic_straddle_settle``), settled at cycle 120 and held to cycle 400, against 390 cycles and 30 changes without the hysteresis. The planted fault ``logic_return_mark`` breaks the return mark and fails the logic bench.
   * - The coarse budget did not add up (36 ns at tt times 0.55 is under 20 ns).
     - low
     - Coarse code 15 at 40 ns or more at tt, and a coarse step about 5 times the fine step.
     - Pulse bench at every corner. Coarse code 15 is 46.8 ns at tt_27C_1v80 and 34.8 ns at ff_85C_1v98, with a coarse step of 2.88 to 3.09 ns at tt.

Found while building
--------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Taken literally, the hysteresis pins a code that is too wide after a load step. From code 0 a step of the stand-in plant's load from 510 to 2550 widens on each firing to code 12, narrows to 11 within 32 cycles, and pins code 11, which fires on about 35% of cycles and is never released.
     - medium
     - Widening on each firing after the fourth of a run leaves no mark, so only the first widening of a run and a narrowing count as leaving a code.
     - Icarus step case, settles at code 9 again after 10 cycles.
   * - The first drawn delay generator ran RAMP, DET and the bank lines the full width of the block twice. Extraction gave 44 fF on RAMP and 25 fF on DET against estimates of 3.5 and 0.5 fF, and fine code 0 rose to 3.73, 6.69 and 2.49 ns at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98.
     - high
     - Each net crosses the logic row beside its own device, with the threshold inverter in the middle and bit 0 of the bank innermost, which brings RAMP to 17.8 fF and DET to 3.8 fF. The pull-up of the threshold inverter goes from 0.5 to 0.15 um long, because it charged the drawn DET too slowly when slow and cold.
     - Pulse bench on the extracted layout at every corner (``signoff/delay_generator.toml`` and the four pulse rows in ``signoff/apusc.toml``). The planted fault ``bank_bit2_on_code3`` is made alike in the schematic and the layout and fails the fine monotonic row.
   * - Extraction puts 9.5, 12.0, 17.5 and 23.6 fF on the bank lines of bits 0 to 3, so the binary weights are no longer exact and the coarse step ranges from 1.8 to 3.5 ns at tt_27C_1v80.
     - low
     - Open. Both ranges stay monotonic at every corner. A step that varies this much widens the band in which tracking pins a code.
     - Pulse bench, extracted, at every corner (least steps).
   * - The comparator's offset sigma is 8.88 mV over 20 fixed seeds at tt_27C_1v80, against the plan's budget of 4 mV. Swapping one device group at a time to a mismatch-free copy shows that the input pair adds about 1 mV and the minimum-size latch with its clock, reset and sense devices sets the rest.
     - high
     - Fixed. Splitting the offset by device group showed the latch (4.8 mV rms), the reset switches (4.9 mV) and the pair (3.4 mV). The pair went to 40 by 2 um, whose higher gm / ID divides the latch's and the reset devices' share, the latch to 4 um and the reset switches to 1.68 um, and an 8 um tail keeps the decision at 2.50 ns at ss_m20C_1v62 and 0.7 V (Comparator offset, section Attempts).
     - ``make comparator-offset`` (outside CI), 3.03 mV of sigma and -6.67 mV worst over the 20 seeds on the schematic, and 2.27 mV of sigma and 6.26 mV worst with the comparator drawn and extracted (revision 5cc657c). Own row ``comparator_offset_seeded`` in CI, sigma of six seeds on 2 mV steps at tt_27C_1v80, 4 mV or less, 2.34 mV on the schematic and 3.60 mV extracted, where the first comparator gives 6.87 mV.
   * - With the 0.5 ns step cap of the whole-circuit benches, the offset bench at tt_27C_1v80 without mismatch fired 7.7 and 8.2 mV above VREF, skipped 4.4 mV below it, and changed its decision four times on one ramp. The comparator's own benches use 0.05 ns, where the decisions are exact.
     - medium
     - Fixed. The converter, load and idle benches force a time point every 0.4 ns in the first 3 ns after each rising CK edge, and keep the 0.5 ns cap elsewhere (see the review of the third landing below).
     - Offset bench with the coarse cap (design run, not in CI). Held-code run of the model bench at both caps (design run at ff_85C_1v98).
   * - The input pair's channel charge pulls the comparator's integration nodes X_FIRE and X_SKIP to about -0.77 V at tt_27C_1v80 when the tail turns on, where the drain junctions clamp them, although their reset is released late (CK_BD) to avoid it. The 0.42 um reset switches cannot sink that charge in the 0.1 ns of delay.
     - low
     - Open. The decisions, delay and kick rows are met, but an uneven split of that charge may add to the offset. The noise estimate takes its window from the moment the nodes recover.
     - Noise bench (``noise``), which measures the integration window from the transient.
   * - After a load step from 20 to 300 uA at 0.5 V the output droops by 58.5 mV and is back at VREF after 15.8 cycles at tt_27C_1v80, where the plan expected about 10 cycles and 48 mV. Widening on each firing takes the code from 0 to 14 in 13 cycles, and the output crosses VREF only once the widened pulses have paid back the droop.
     - low
     - None needed for the specification, whose mean output row takes each load's mean once tracking has settled and is met at every corner. The droop is given in the datasheet.
     - Load step plot (``make plot-load-step``), load bench without mismatch at tt_27C_1v80.
   * - Fine code 15 carries 8.90 pC at 0.6 V, fast and hot at 1.62 V, with the drawn delay generator, against 9.6 pC on the schematic. At the crossing ``ff_85C_1v62`` the schematic without wire loads gives 7.90 pC.
     - low
     - None needed. The crossing is the same point as the own row ``fine_charge_fast_hot``, which is judged on the extracted layout and met with 11% to spare.
     - Charge bench, extracted, at ff_85C_1v98 and 1.62 V (own row ``fine_charge_fast_hot``).

Review of the third landing
---------------------------

The landed converter and load decks were rerun off the points where the specification states its rows, inside the 20 to 300 uA that the datasheet allows. Figures in the last column come from the transistors with the delay generator and the bias extracted, at 0.5 V, unless a row says otherwise. ``make operating-range`` runs the new rows at every corner.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The whole-circuit benches misread each decision by several millivolts, because their 0.5 ns step cap does not resolve the comparator's 1 ns of integration. At tt_27C_1v80, 0.5 V, 100 uA the converter read 11.1 mV of ripple and 55.3% reduction, against 9.4 mV and 64.4% with a 0.05 ns cap.
     - high
     - A breakpoint source that drives only a resistor forces a time point every 0.4 ns in the first 3 ns after each rising CK edge in the converter, load and idle benches, for about 7% more CPU time. A 0.2 ns cap gave no switching point at all, and a 0.1 ns cap or a reltol of 1e-4 passed at about twice the CPU time. The held-code run of the model bench and the fire and no-fire bench keep their 0.05 ns cap.
     - Resolution bench at every corner (own row ``decision_resolution``, 1 mV or less), 0.20, 0.00 and 0.20 mV at tt, ss and ff in design runs. The converter at tt_27C_1v80, 0.5 V, 100 uA now reads 9.22 mV and 65.1%.
   * - Calibration from reset at 0.5 V and 300 uA made its last change at cycle 208, and at cycle 224 with accurate decisions, because the kept code 13 fires on exactly every other cycle and one slip of that pattern gave a window of 7 firings.
     - medium
     - Tracking narrows only after a window with fewer than 7 firings, one short of the search's 8. Fast attack does not bear on this case, because it is armed only at code 0.
     - Converter bench at 0.5 V, 300 uA (own row ``cal_settle_heavy``, 200 cycles or less), 72, 96 and 96 cycles at tt, ss and ff; with the comparator drawn (``make operating-range``, revision 73b4984) 72, 72 and 96, so the row is now judged at ff_85C_1v98.
   * - The ripple reaches the 30 mV headline at 0.5 V and 300 uA, and the width code buys almost nothing there.
     - high
     - Two-code mode (TWO_CODE), in which every cycle fires and the decision picks the next pulse between K and K + 1. The logic raises EVERY_CYCLE to the phase generator only after its search, so the output stays regulated while it calibrates.
     - Converter bench in two-code mode from reset (own row ``two_code_ripple_heavy`` at ff_85C_1v98, 20 mV or less), 12.5, 12.5 and 15.1 mV at tt, ss and ff, against 31.7, 20.9 and 32.8 mV in the default mode. The efficiency is 40.3, 47.0 and 33.9% against 44.0, 51.4 and 38.7%. With the comparator drawn (``make operating-range``, revision 73b4984) 12.4, 15.0 and 15.9 mV against 25.8, 31.6 and 30.7 mV.
   * - The datasheet stated 40 pF on VREF, while the pin holds the MIM and the lvt MOS capacitor under it.
     - medium
     - The datasheet states the capacitance and the settling from the 10 kohm feed, from a bench. The redesigned comparator's wider pair kicked VREF by 3.8 mV at ff_85C_1v98 with the former 137 pF, so the MIM and the MOS capacitor under it were grown to about 300 pF, 1.73 mV at ff.
     - VREF input bench (``make vref-input``, outside CI, schematic at revision bc4fbf5), 298.8, 301.0 and 294.8 pF at 0.5 V and a settling to 1 mV in 13.6 to 16.6 us at tt, ss and ff. Before the redesign, 136.9, 138.9 and 134.2 pF and 5.8 to 7.7 us.
   * - The fault that moves a figure of the model (``s1a_half_width``) failed a transistor row, not the model's own output.
     - low
     - The model bench also runs the model at 0.59 V and 300 uA from 1.62 V, and the fault points at that figure.
     - Own row ``model_fine_heavy`` at ff_85C_1v98 (35 mV or less), 4.9 mV, and 184.8 mV with the fault applied to a copy (model bench, ``signoff sim``).
   * - A 20 to 300 uA step drooped 50 to 100 mV in mismatch samples beyond the four that CI runs.
     - medium
     - Fast attack (see the next table).
     - The droop of every mismatch sample of the mean output runs is printed by the stretch row ``load_step_droop_samples``. In the CI run of revision 1c4e04d the twelve samples droop 17.6 to 37.9 mV, two of them (31.1 and 37.9 mV, ff_85C_1v98) over 30 mV. No further samples have been run.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A density target cannot lower the ripple of pulse-or-skip control, because n firings and a skip always span about two cycles of droop.
     - high
     - Two-code mode, as above.
     - Own row ``two_code_ripple_heavy``, as above.
   * - Fast attack from a run of four cannot hold the droop of a 20 to 300 uA step to 30 mV.
     - high
     - After a window with fewer than 7 firings at code 0, or fewer than 4 at any code, a second consecutive firing widens the code by 8 and the next one by 4. The plan's order, 4 and then 8, drooped 29.67 and 30.05 mV at tt and ss, and 8 and then 4 droops 27.16 and 27.50 mV, because the third cycle's pulse then carries more than the load. The first quiet window (fewer than 4 firings) after an attack returns to the code before the last widening and arms a fresh attack, a second one returns to the code before the attack.
     - Load bench at 0.5 V without mismatch (own rows ``load_step_droop``, 30 mV or less, and ``load_step_recovery``, 35 mV or less, at ss_m20C_1v62), 27.2, 27.5 and 17.4 mV of droop at tt, ss and ff, and 27.6, 28.1 and 17.4 mV with the comparator drawn (``make operating-range``, revision 73b4984). Icarus step cases at each corner's parameters with the model as plant, the step back down, the straddle case and a release after 40 cycles held low (logic bench).
   * - A change of RATIO overshoots through a restarted search.
     - high
     - In the logic, a change of RATIO resumes tracking from code 0, as a release of HOLD does, and RANGE_OUT and RATIO_OUT change only on the falling edge of CK. Fast attack is kept out of 2:3 (below).
     - Logic testbench, scripted ratio cases, and the change from 0.7 V in coarse 2:1 to 0.8 V in 2:3 at 100 uA around the model with its 2:3 table, which must stay within 0.65 to 0.85 V. It gave 0.701 to 0.841 V at tt_27C_1v80 (``make logic-test``), and 0.700 to 0.828 V and 0.696 to 0.843 V with the ss_m20C_1v62 and ff_85C_1v98 parameters (``make logic-ratio-corners``, outside CI). On transistors the ratio change testbench (own rows ``ratio_change_high`` and ``ratio_change_low``, judged at ff_85C_1v98) steps RATIO and VREF at 100 uA; see the run records, section 2:3 ratio on transistors.
   * - The 2:3 efficiency target had no loss budget, and S7 had no sizing rule.
     - medium
     - A 2:3 loss budget of 90 uW at tt for the controller, the gates and the bottom plates. The 2:1 charge path through C2's bottom plate is S7 (16 um) beside S7B (144 um), which conducts in 2:1 only, so the charging time constant stays at 7.32 ns at ss_m20C_1v62 (7.43 ns with one 160 um S7, 8.05 ns with 64 um). S2 (210 um) conducts in 2:1 only and S2D (32 um) carries the 2:3 dump, so the two large gates stay still in 2:3 (run records, section 2:3 stage losses).
     - Loss testbench at 0.9 V, 300 uA, tt_27C_1v80, held at the calibrated code 3 (own row ``two_three_loss``, 90 uW or less): 85.0 uW, of which 26.8 uW controller, 44.1 uW gates and 14.2 uW bottom plates, against 140.7 uW before the segmentation. Own rows ``two_three_efficiency_typical`` (60% or more at tt) and ``two_three_efficiency`` (45% or more, judged at ff_85C_1v98), from the converter testbench. Charge testbench, ``tau_ns`` at coarse code 15, 0.7 V, ss_m20C_1v62 (not a CI row).
   * - The new rows do not fit CI's 30 minutes if each runs at every corner.
     - medium
     - Each new row is judged in CI at the corner where it binds, and ``make operating-range`` runs the other corners.
     - CI's own time and each whole-circuit run's CPU time, recorded in the run records.

Found while building beyond the specification
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - In the first CI run with fast attack (revision 22fc806) four of the twelve mismatch samples drooped 69.3 to 119.7 mV after the load step, and one read a mean output 33.3 mV from VREF under 300 uA. A false attack at light load had left a return to code 0 pending, and a code left at 1 or pinned at 0 by the comparator's offset never armed the attack.
     - high
     - A widening after the first return ends the attack, a return arms a fresh one, a quiet window arms it at any code, a code pinned at 0 arms it, and only a quiet window returns (note "Fast attack kept a stale return after a false start").
     - Scripted cases of the logic testbench for each rule. The CI run of revision 1c4e04d, 17.6 to 37.9 mV over the twelve samples and a worst mean output of 14.4 mV.
   * - In the model map, coarse code 0 at 0.7 V and 200 uA, fast and hot, fires on about every other cycle, and a window of 7 firings armed false attacks to code 8, which read 39.3 mV of ripple.
     - medium
     - At code 0 the attack is armed only by a window with fewer than 7 firings.
     - ``make map``, 17.7 mV at code 0 there.
   * - The search in two-code mode fired every trial code on every cycle and left the output 204 mV low, and a change of mode kept a code twice too wide.
     - high
     - The logic drives EVERY_CYCLE only once two-code tracking runs, the two-code search keeps a bit only when every counted cycle fires, and a change of TWO_CODE restarts the search.
     - Scripted two-code cases and the two-code model case of the logic testbench. The own row ``two_code_ripple_heavy``.


Found while redesigning the comparator
--------------------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The comparator decides in 9.00 ns at ss_m20C_1v62 and VREF 0.9 V, where the 2:3 ratio needs 3 ns. Its lvt pair has at most 0.72 V of source-gate voltage there.
     - high for the 2:3 ratio, none for the 2:1 range
     - Open. Three recorded attempts reached 9.00, 3.40 and 3.10 ns, the faster two at 3.83 mV of offset sigma or at 2.63 mV of kick and 50 uA at ff_85C_1v98. The 2:3 ratio adds a comparator with an NMOS input pair for its range, and the own row ``comparator_delay_high`` stays in ``signoff/pending``.
     - Comparator testbench at 0.9 V (own rows ``comparator_decisions`` and ``comparator_kick``, met, and ``comparator_delay_high``, pending), 1.65 ns at tt_27C_1v80 and 1.02 ns at ff_85C_1v98 on the schematic.
   * - A tail of 1 by 0.5 um that limits the pair's current kept the integration nodes below 1.4 V for the whole high phase, and the latch never regenerated.
     - medium
     - Fixed. The tail stays a switch of minimum length, and the gain comes from a wider pair.
     - Offset exploration deck, not committed (Comparator offset, section Attempts).
   * - The VREF input testbench ended before a step through 10 kohm into about 300 pF had settled to 1 mV.
     - low
     - Fixed. The run lasts 600 cycles after the step.
     - ``make vref-input``.

Found while drawing the comparator
----------------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The drawn comparator decided in 4.03 ns at ss_m20C_1v62 and VREF 0.7 V and in 3.04 ns at 0.5 V, against the own row's 3 ns. Its wiring loads each integration node with 19 fF and each latch output with 12 fF, where the schematic had estimated 1 to 2 fF.
     - high
     - Fixed. Tail 24 um, lvt latch pfets at 0.35 um, sense pull-downs 0.84 by 0.15 um and a faster release of the integration nodes (note "The drawn comparator decides too slowly at ss_m20C_1v62").
     - Comparator testbench, extracted, at every corner (own rows ``comparator_delay``, ``comparator_kick``, ``comparator_decisions``), 2.69 ns at ss_m20C_1v62 and 0.7 V, 1.73 mV of kick at ff_85C_1v98. ``make comparator-offset``, 2.27 mV of sigma.
   * - The first drawn comparator had a systematic offset of 7.35 mV at tt_27C_1v80 without mismatch, because one latch output ran next to the CK_BD track in one channel and took 0.62 fF from it against 0.22 fF into the other.
     - high
     - Fixed. The reset switches moved to the ends of the n row and six free tracks separate the outputs from the clocks, each output lying nearer the clocks in one of its two channels (note "Clock coupling into one latch output of the drawn comparator").
     - Row ``comparator_offset`` of ``signoff/comparator.toml``, 1 mV or less without mismatch: 0.34, 0.16 and 0.59 mV at tt, ss and ff.
   * - The first comparator layout broke latch-up, metal 3 area and local interconnect spacing rules in the MOS capacitor and its via stacks, and later metal 2 and via2 spacing where the output columns met the reset switches' pads.
     - medium
     - Fixed. The MOS capacitor is drawn as sixteen devices each in its own ring, metal 3 squares pad the via stacks, and the output columns sit clear of the pads (note "DRC errors in the first drawn comparator").
     - DRC of ``signoff/comparator.toml`` in KLayout and Magic, clean. The planted fault ``comparator_latch_gate`` fails its LVS.
   * - With the comparator drawn, the whole-circuit deck's switching point at tt_27C_1v80 lay 1.19 mV from that of a 0.05 ns cap, against the own row's 1 mV, because a time point every 0.4 ns after the clock edge left the faster decision of about 1.1 ns to two or three steps.
     - high
     - Fixed. The benches force a time point every 0.2 ns in the first 3 ns after each rising CK edge, for 4% more time points (note "Decision resolution missed with the comparator drawn").
     - Row ``decision_resolution`` in the CI run of revision ef41ee4: 0.00004, 0.00001 and 0.0000004 mV at tt, ss and ff.
   * - The first CI run with the comparator drawn took 63 minutes against 30. Magic gives the hold capacitor as 80 transistors, which cost a converter run 216 against 165 CPU s as one device; the rest of that run's threefold slowdown did not appear again.
     - medium
     - Fixed. ``make extracted`` merges the capacitor's fingers into one device of m = 80 for the whole-circuit runs, and ``make test`` runs the four configurations at once (note "CI over its time with the comparator drawn").
     - The CI run of revision ef41ee4, with its time in the run records (section CI time). ``signoff/comparator.toml`` still signs off Magic's own netlist.

Found while re-spanning the coarse range
----------------------------------------

The coarse range now takes 6 of the 21 legs, so coarse code 15 is 30.5 ns at tt_27C_1v80 and no longer the 40 ns or more that the first review asked for. That margin was set against the crossings and extraction, and the extracted pulse rows and the crossings are met with 6 legs.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Seven coarse legs cut coarse code 15 to 19.21 ns at ff_85C_1v98, extracted, under the 20 ns of the coarse maximum row.
     - high
     - Fixed. Six coarse legs and 15 fine legs, so the fine range keeps 21 (note "Seven coarse legs cut coarse code 15 below 20 ns").
     - Pulse rows, extracted, at every corner: coarse code 15 at 30.52, 48.01 and 22.51 ns and coarse code 0 at 1.48, 3.34 and 0.98 ns at tt, ss and ff.
   * - At 20 uA the converter testbench's widest-code window of 16 cycles could hold no firing of code 15, and one run read a reduction of -33.5% from the droop of the load alone.
     - medium
     - Fixed. The window spans 64 pC of load and never less than 16 cycles, and the figure script fails a window in which VOUT does not rise.
     - Own row ``ripple_light_coarse`` (0.65 V, 20 uA, 0% or more at ss_m20C_1v62), 74.4, 61.7 and 78.1% at tt, ss and ff. Tcl tests of the figure script.
   * - With the re-spanned charges coarse code 1 carries 2.08 times code 0, and the logic testbench's straddle load left code 0 pinned and released in turn until cycle 374.
     - medium
     - Fixed. A pinned code is released by 12 consecutive firings instead of 8.
     - Logic testbench (own row ``logic_straddle_settle``), 134 cycles. The planted fault ``logic_return_mark`` still fails it.
   * - The logic testbench's coarse search case at 250 uA lost its known answer with margin, because its load now lies above coarse code 0's charge and code 1 fires on just under half the cycles.
     - low
     - Open. The case stays in as a listed miss and in ``signoff/pending``.
     - Logic testbench, ``listed_misses`` 3.

Found while building the 2:3 ratio
----------------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - In 2:3 code 0 carries less than twice the load at 100 uA, so pairs of firings are normal. With the ss_m20C_1v62 parameters at 0.8 V the fast attack and its return cycled between codes 0 and 8 about every 25 cycles, 12.6 mV from VREF on the mean, and on transistors at ff_85C_1v98 (revision a1041d9, before the fix) the ratio change peaked at 0.868 V with 75 mV of ripple.
     - high
     - Fixed. Fast attack never starts in 2:3 (note "Fast attack cycles in 2:3").
     - Scripted ratio case and the ratio change case around the model (logic bench). Own rows ``ratio_change_high``, ``ratio_change_low``, ``two_three_ripple`` and ``two_three_mean`` on transistors.
   * - With AUTO_RANGE high, near 0.9 V coarse 2:1 carries almost nothing while 2:3 code 0 fires on fewer than 4 of 16 cycles at light load, so the plain step rule hopped between the two, 8 setting changes in the 20 uA sweep.
     - high
     - Fixed. After an overload of coarse 2:1 the step down from 2:3 also waits until four firings at code 0 span more than 1.5 times the cycles they spanned after the step up (note "Automatic range hops between coarse 2:1 and 2:3 near 0.9 V").
     - VREF sweeps from 0.45 to 0.9 V and back at 20 and 100 uA around the model (logic bench), 4 and 2 setting changes at tt_27C_1v80, none against the sweep.
   * - At 100 uA and 1.8 V the logic never steps back down from 2:3, because 2:3 code 0 never fires on fewer than 4 of 16 cycles there, and it regulates in 2:3 down to 0.45 V, where 2:1 is more efficient.
     - low
     - Open. The step-down threshold is the plan's and was not changed. The datasheet tells you to lower AUTO_RANGE and select 2:1 if you move VREF down at such a load.
     - VREF sweep at 100 uA around the model (logic bench).
   * - The first 2:3 stage lost 140.7 uW at 0.9 V and 300 uA, tt, against the budget of 90 uW, 78.3 uW of it gate charge, because S2 (210 um) and S7 (160 um) switched on every 2:3 firing.
     - high
     - Fixed. S2 and S7 segmented by ratio, the nfet halves of S8 and S10 and S9 trimmed, their drivers sized to their loads, and the high-range comparator's pair narrowed from 40 to 12 um.
     - As the loss budget row above.
   * - The model bench's held run stopped with an unknown subcircuit once the top level took the high-range comparator and the select, because its cell list did not name them.
     - medium
     - Fixed. Both lists name the two blocks (note "Model bench lost its held run when the top level gained the high-range comparator").
     - Model bench in CI at every corner.
   * - The 2:3 sweeps and the 2:3 held run more than doubled the model bench, about 600 s a corner, which CI's model rows and the planted fault on the model row would have paid.
     - medium
     - The 2:3 sweeps and their agreement run only with ``ratio_table = 1``, which ``make model-params`` gives. A model run that enters 2:3 without a 2:3 table stops.
     - CI's own time. ``make model-params``.
   * - With AUTO_RANGE high the reset holds code 15 in fine 2:1, which near 0.8 V from 1.62 V carries almost no load, so the converter figures' widest-code window would hold no firing and fail the run. Found by reading the reset, before a run.
     - medium
     - The converter figures take no widest-code figures in automatic mode, and the reset there lasts 0.1 us.
     - Tcl tests of the figure script. Own rows ``auto_range_low_*`` and ``auto_range_high_*``.
   * - The 2:3 stage moved the 2:1 point at 0.5 V, 100 uA, tt, from code 3 to code 4, and the ripple from 9.11 to 11.43 mV and the reduction from 63.2 to 54.0%.
     - low
     - Open. Every 2:1 row keeps its figure within its limit (ripple 30 mV and the stretch 15 mV, reduction 40%). The cause was not split between the extra bottom-plate switches, the comparator select's delay and the phase generator's later P1.
     - Converter testbench at tt_27C_1v80 (run records, section 2:3 stage losses). The CI rows at every corner.
   * - A change of RATIO while P2 is on turns S5 and S6 off and S2D on through gates of about the same depth, so VOUT may see a brief path to ground through S5, S2D and S6.
     - medium
     - Open. RATIO moves on the falling edge of CK, and the ratio change testbench shows no dip below 0.69 V at any corner, but the overlap itself was not measured.
     - Ratio change testbench (own rows ``ratio_change_high`` and ``ratio_change_low``).
