Design review
=============

The plan was reviewed before design work against the specification and its locked limits, by reading and hand calculation. Each finding below is carried into the design. The last column names the test or run that covers it, or says plainly that none exists yet.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A latched decision from the last cycle gated the phases and gave a stray pulse after every firing (ss_m20C_1v62, 0.5 V, 100 uA).
     - high
     - The phases are gated by FIRE_NOW, the present cycle's output, which is low while CK is low. The held FIRE goes only to the logic. The nonoverlap block gates with CK and FIRE_NOW.
     - None yet. The fire and no-fire bench is not built.
   * - Kickback of the input pair moved VREF by 26 to 34 mV and shifted regulation (ff_85C_1v98).
     - high
     - 40 pF of MIM on VREF inside the comparator.
     - The converter bench prints ``vref_kick_mv``. 1.03 mV at tt_27C_1v80 (0.5 V, 100 uA), with a comparator that does not yet decide correctly.
   * - The pulse-width budget left no room for spread and extraction (coarse code 15 at 15.5 ns fast and hot at 1.62 V).
     - high
     - Fine code 0 at 1.0 ns or less and coarse code 15 at 36 ns or more at tt, a starving current that follows VDDC/R, and the crossings of the specification.
     - None yet. The pulse bench does not run.
   * - The 4-bit code wrapped at both ends.
     - medium
     - The code saturates at 0 and 15.
     - Icarus logic test (code 15 held under 400 cycles of firing, code 0 held under sparse firing).
   * - The converter bench ended before the calibration could be shown settled.
     - medium
     - The bench runs to cycle 240 after reset and reports ``cal_cycles``.
     - Converter bench, every corner.
   * - A step from 20 to 300 uA sagged about 48 mV.
     - medium
     - After the first widening every further consecutive firing widens again.
     - Icarus logic test (recovery in 10 cycles against the stand-in plant). The load bench is not built.
   * - The CI time was spent before anything but the converter runs.
     - medium
     - 5 CPU minutes a whole-circuit run, short held-code runs for the model.
     - One converter run took about 205 CPU seconds at tt (run record in ``doc/runs.rst``).
   * - The dump path was sized four times tighter than needed.
     - low
     - 60 ohm or less through S4, S5 and S6 at ss_m20C_1v62.
     - Sizing by operating-point runs at ss_m20C_1v62 (``doc/runs.rst``). No bench checks it in CI.
   * - Kind models judges no drawn layout.
     - low
     - The drawn delay generator and bias get a configuration of kind analog.
     - None yet. Nothing is drawn.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Status
   * - The fine range cannot supply 300 uA near 0.6 V fast and hot at 1.62 V if fine code 15 is only 7 ns.
     - Still open. Charge runs of the switch matrix with ideal gate drive (ff_85C_1v98 models at 1.62 V, 0.6 V) give 9.4 pC at 8 ns and 6.9 pC near 5.5 ns, so fine code 15 must reach about 7 ns there. The delay generator does not yet meet this. No row covers it yet.
   * - The output can sag at 0.7 V, 300 uA slow and cold while every row passes.
     - Still open. The same charge runs at ss_m20C_1v62, 0.7 V with both S1 segments give 8.7 pC at 8 ns and 11.9 pC at 20 ns against the 7.5 pC needed. No project row holds the mean there yet.
   * - A fixed coarse capacitor gives a coarse range with no width control.
     - Fixed in the design. The delay generator scales the starving current with RANGE and has no fixed coarse capacitor.
