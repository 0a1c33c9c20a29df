# apusc

apusc is a 2:1 switched-capacitor step-down converter on SKY130 for the near-threshold core of an accelerator tile. It takes 1.62 to 1.98 V at VIN and regulates 0.45 to 0.7 V at VOUT by pulse density and pulse width modulation (PDWM). On each rising edge of the 20 MHz clock a StrongARM comparator decides whether the cycle fires. A firing cycle charges two 100 pF MIM flying capacitors in series from VIN through a switch that conducts only for a pulse whose width a 4-bit code sets, and then dumps them in parallel into the output. A calibration in SystemVerilog picks the widest code that still fires on at least 8 of 16 cycles, so each pulse carries only the charge that the load needs and the ripple stays small at low output. The technique follows "A Variable Output Voltage Switched-Capacitor DC-DC Converter with Pulse Density and Width Modulation (PDWM) for 57% Ripple Reduction at Low Output Voltage" (IEICE Transactions on Electronics, 2011), sections on the PDWM principle and the pulse width control circuit.

```
             +------------+ FIRE_NOW +------------+ P1 P2 S1A_N S1B_N +---------------+
 VREF, VOUT >| comparator |--------->| nonoverlap |------------------>| switch_matrix |--> VOUT
 CK -------->| + SR latch |    CK -->| + drivers  |                   | S1 S2 S4 S5 S6|<-- VIN
             +-----+------+          +--+-----^---+                   | C1 C2 (MIM)   |
                   | FIRE            P1 |     | PW_N                  +---------------+
                   v                    v     |
          +-------------------+ CODE +-----------------+  IBIAS  +------+
 RANGE -->| pulse_calibration |----->| delay_generator |<--------| bias |
 RST_N -->|  (SystemVerilog)  |      | (RANGE too)     |         +------+
 TWO_CODE>|                   |      +-----------------+
          +---------+---------+
                    | EVERY_CYCLE to nonoverlap
```

## Status

The CI run on a clean clone of revision c063bc3 took 47 minutes 33 seconds of wall time and 329 CPU minutes on 8 cores, over the 30 minutes that CI is allowed (note "CI over its time with the 2:3 ratio"). It ended in SIGNOFF OPEN for the whole converter, whose only failed item is the pending `comparator_delay_high`, and in SIGNOFF PASS for the drawn comparator, delay generator and bias, and the logic testbench passed beside them with its 3 listed misses. Each 2:1 whole-circuit run takes about twice the CPU time that it took before the 2:3 ratio, because the 2:3 switches, their drivers, the high-range comparator and the comparator select are simulated in every run, although they are static in 2:1. The items open in `signoff/pending`, which `make test` prints, are the PMOS-input comparator's decision at VREF 0.9 V, which the high-range comparator now serves, one listed miss of the logic testbench, and CI's time. The datasheet is `doc/datasheet.md`, and its table of rows comes from the same run.

The figures below come from that run. Its `signoff run signoff/apusc.toml` ran at the three corners (tt_27C_1v80, ss_m20C_1v62 with resistors and capacitors high, ff_85C_1v98 with both low) and simulated the comparator, the delay generator and the bias from their extracted layout, the comparator with its capacitor fingers merged, and the phase generator, the switch matrix, the high-range comparator and the comparator select from their schematics.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Ripple at 0.5 V, 100 uA, calibrated code | 30 mV or less | 11.4 mV | 9.5 mV | 9.3 mV |
| Ripple, stretch row | 15 mV or less | met | met | met |
| Ripple reduction against code 15, typical | 40% or more | 54.0% | | |
| Efficiency at 0.7 V, 300 uA, controller included | 40% or more | 54.1% | 64.5% | 44.3% |
| Mean output from 20 to 300 uA, 4 mismatch samples, untrimmed | within 35 mV | 7.8 mV | 5.6 mV | 10.6 mV |
| Mean output at 0.5 V, 100 uA | within 35 mV | 0.1 mV | 0.9 mV | 0.9 mV |
| Mean output at 0.45 and 0.7 V, 100 uA, typical | within 35 mV | 0.8 and 0.2 mV | | |
| Calibration from reset | 200 cycles or less | 96 | 72 | 72 |
| Controller current without load, typical | 60 uA or less | 33.4 uA | | |
| Fine pulse width at code 0 | 2 ns or less | 0.71 ns | 1.29 ns | 0.48 ns |
| Coarse pulse width at code 15 | 20 ns or more | 30.5 ns | 48.0 ns | 22.5 ns |
| Least step from code to code, fine and coarse | above 0 | 0.26 and 1.17 ns | 0.61 and 2.39 ns | 0.21 and 0.90 ns |
| Bias settled after a 1 us VIN ramp | 3 us or less | 0.96 us | 0.97 us | 0.95 us |
| Model ripple against the transistors, held at the model's code | within 20% | 5.6% | 2.7% | 4.5% |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | | |
| Routed logic, worst setup and hold slack at the slow and fast libraries, 5% derate | 0 ns or more | 9.23 and 0.16 ns | | |
| Routed logic, routing, antenna and DRC violations | 0 | 0 | | |

The controller current was 12.3 uA before the comparator was redesigned for its offset and drawn, and is 33.4 uA now. The comparator testbench puts 27.4 uA of it in the comparator at tt_27C_1v80 and VREF 0.5 V (Comparator offset, section Drawn comparator).

The project's own rows hold the cases that the specification's rows could miss. Each row added for the operating range is judged in CI at the corner where it binds, and `make operating-range` runs the other corners (Run records, section Operating range):

| Own row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Mean output from 20 to 300 uA at 0.65 V, coarse range | within 35 mV | 7.0 mV | 3.6 mV | 13.8 mV |
| The same with 4 mismatch samples | within 35 mV | 11.9 mV | | |
| Mean output at 0.7 V, 300 uA | within 35 mV | 1.9 mV | 2.9 mV | 1.4 mV |
| Mean output at 0.59 V, 300 uA, fine range, VIN 1.62 V | within 35 mV | | | 5.7 mV |
| Charge of fine code 15 at 0.6 V, VIN 1.62 V | 8 pC or more | | | 8.79 pC |
| Model's mean output at 0.59 V, 300 uA, VIN 1.62 V | within 35 mV | | | 4.9 mV |
| Output decoupling of the benches, 0.45 to 0.9 V | 1.0 nF or more | 1.10 nF | 1.05 nF | 1.14 nF |
| Comparator wrong decisions at 2 mV, VREF 0.5, 0.7 and 0.9 V | 0 | 0 | 0 | 0 |
| Comparator decision time at 2 mV, VREF 0.5 and 0.7 V | 3 ns or less | 1.20 ns | 2.69 ns | 0.87 ns |
| Comparator decision time at 2 mV, VREF 0.9 V (pending) | 3 ns or less | 1.64 ns | 12.23 ns | 0.97 ns |
| VREF kick during a decision | 2 mV or less | 1.10 mV | 0.53 mV | 1.73 mV |
| Comparator offset sigma, 6 fixed seeds | 4 mV or less | 2.83 mV | | |
| Stray and missed phase moves, alternate fire and no-fire cycles, 2:1 and 2:3 | 0 | | 0 and 0 | |
| Calibration settling with the load between codes 0 and 1, Icarus, model as plant | 200 cycles or less | 132 | | |
| Comparator and reference noise referred to VOUT, estimate from .noise | 2 mV or less | 0.60 mV | 0.50 mV | 0.69 mV |
| Comparator switching point in a whole-circuit deck against a 0.05 ns cap | 1 mV or less | 0.00 mV | 0.00 mV | 0.40 mV |
| Ripple at 0.5 V, 300 uA, two-code mode | 20 mV or less | | | 17.8 mV |
| Calibration from reset at 0.5 V, 300 uA, default mode | 200 cycles or less | | | 72 |
| Droop of the 20 to 300 uA step at 0.5 V | 30 mV or less | | 28.2 mV | |
| Mean output after that step | within 35 mV | | 2.1 mV | |
| The droop in the 4 mismatch samples of the mean output runs, printed (stretch) | 30 mV or less | 27.2 to 27.8 mV | 26.8 to 27.8 mV | 18.1 to 27.8 mV |
| Ripple of the calibrated code at 0.65 V, 20 uA, below the widest code's | reduction 0% or more | | 60.6% | |

The 2:3 ratio carries the output from 0.7 to 0.9 V, and AUTO_RANGE lets the logic choose the range and the ratio (datasheet, sections Ratios and ranges and 2:3 ratio). CI judges each of its own rows at the corner where it binds, and `make two-three` runs them at every corner. The figures below come from `make two-three` at revision 053fa92, with the comparator, the delay generator and the bias extracted:

| Own row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Efficiency at 0.9 V, 300 uA in 2:3, controller included | 60% or more at tt, 45% or more | 60.4% | 68.8% | 53.1% |
| Mean output at 0.9 V, 300 uA in 2:3 | within 35 mV | 0.5 mV | 1.0 mV | 1.6 mV |
| Output after RATIO rises at 0.7 V and VREF moves to 0.8 V, 100 uA | 0.65 to 0.85 V | 0.697 to 0.811 V | 0.700 to 0.803 V | 0.701 to 0.816 V |
| Ripple and mean at 0.8 V, 100 uA in 2:3, at the end of that run | 30 mV, within 35 mV | 8.5 and 0.5 mV | 8.3 and 0.9 mV | 8.3 and 0.1 mV |
| AUTO_RANGE from reset, 0.62 V, 100 uA: ripple and mean | 30 mV, within 35 mV | 10.2 and 0.1 mV | 9.0 and 0.6 mV | 9.7 and 0.9 mV |
| AUTO_RANGE from reset, 0.8 V, 100 uA: ripple and mean | 30 mV, within 35 mV | 6.0 and 0.4 mV | 7.2 and 0.4 mV | 9.5 and 0.3 mV |
| Loss of the 2:3 stage at 0.9 V, 300 uA, calibrated code 3 | 90 uW or less | 85.0 uW | | |
| High-range comparator at VREF 0.8 V: decision time and kick | 3 ns, 2 mV | 0.53 ns, 0.12 mV | 0.72 ns, 0.10 mV | 0.47 ns, 0.14 mV |

With AUTO_RANGE high at 0.8 V the logic keeps fine 2:1 at tt and ff and steps through coarse 2:1 to 2:3 at ss, where its last code change comes at cycle 225. At 0.62 V it keeps fine 2:1 at every corner.

At 0.5 V and 300 uA the default mode gives 25.8, 31.6 and 30.7 mV of ripple and two-code mode 12.4, 15.0 and 15.9 mV at tt, ss and ff, at 39.7, 47.6 and 32.5% against 36.6, 44.3 and 30.0% efficiency (`make operating-range` at revision 73b4984, with the comparator drawn, before the 2:3 stage; Run records, section Operating range). The CI run named above gives 17.8 mV in two-code mode at ff_85C_1v98, the only corner at which it runs that point. None of the twelve mismatch samples of that CI run droops more than 30 mV after the load step. The row on the droop is judged without mismatch, and the samples are printed by a stretch row that gates nothing.

The pulse and bias rows are also judged on each block alone by its own configuration, from the same run of `.ci/run`. `signoff/delay_generator.toml` gives fine code 0 at 0.72, 1.29 and 0.49 ns, `signoff/bias.toml` gives the bias settled at 0.96, 0.97 and 0.95 us, and `signoff/comparator.toml` gives the comparator's systematic offset at 0.34, 0.16 and 0.59 mV, at tt, ss and ff. All three are clean in DRC and match in LVS.

The comparator's offset sigma is 2.24 mV over 20 fixed seeds at tt_27C_1v80, with mismatch on its extracted devices, and the worst sample is 6.27 mV, against the plan's budget of 4 mV of sigma and 12 mV worst (`make comparator-offset` at revision 73b4984, Comparator offset, section Drawn comparator). CI holds it with the own row `comparator_offset_seeded` over six of those seeds. The first comparator's sigma was 8.88 mV. The whole-circuit benches force a time point every 0.2 ns in the first 3 ns after each rising clock edge, which places the comparator's switching point within 0.0001 mV of a run capped at 0.05 ns at tt_27C_1v80 and ss_m20C_1v62 and within 0.40 mV at ff_85C_1v98, two cycles of the resolution testbench's ramp of 0.2 mV a cycle (own row `decision_resolution`, 1 mV or less; Run records, section Decision accuracy; note "Decision resolution missed with the comparator drawn").

The four crossings of the corners (slow and cold at 1.98 V, fast and hot at 1.62 V, and the passives against the transistors) are recorded in Corner crossings, section Results, with the comparator, the delay generator and the bias extracted (`make crossings` at revision 9391b0a). Each block's shortest bench meets its rows there, except the own row `comparator_delay_high` at ss_m20C_1v62_rclow, which is in `signoff/pending`.

`make sim` runs the converter bench at tt_27C_1v80, 0.5 V and 100 uA, prints its figures and draws `build/sim/converter_tt.png`. The copy below was drawn by `scripts/plot_converter.tcl` from the typical run of the CI run named above (`make test` draws it into `build/ci/converter_tt.png`). The top panel shows the search from code 15 and the settled code, and the lower panels show a few cycles at code 15 and at the calibrated code, where the comparator gates the cycles and S1's pulse follows the code.

![Converter at tt_27C_1v80, 0.5 V, 100 uA](doc/plots/converter_tt.png)

## Calibration

Reset sets the code to 15, the widest pulse. After reset a successive-approximation search tries each bit from the top, waits 8 cycles, counts firings over the next 16, and keeps the bit when at least 8 fired, so the search ends 96 cycles after reset. Tracking then follows the load:

| Event | Action |
|---|---|
| A 16-cycle window with fewer than 7 firings | the code narrows by one |
| Four consecutive firings | the code widens by one, and again on every further consecutive firing |
| A step back to the code left within the last 32 cycles | the narrower code of the two is pinned |
| While pinned, 12 consecutive firings, or a window with fewer than 4 firings | the code widens or narrows by one and tracking is free again |
| A change of RANGE or TWO_CODE | the search starts again |
| HOLD asserted | CODE_IN is applied, and tracking resumes from it when HOLD is released |

The code saturates at 0 and 15 and changes on the falling edge of CK, while P1 is low. The pin keeps the code from hopping between two neighbours when the load lies between them. Widening on each further firing of a run does not count as leaving a code, so the overshoot after a load step is never pinned. Tracking narrows only below 7 firings, one short of the search's 8, because a code that fires on exactly every other cycle (0.5 V, 300 uA, for example) counts 8 in most windows and would otherwise be narrowed by a single slip of its pattern at a random time after the search.

### Fast attack

Fast attack is always on in 2:1, and never starts in 2:3 (note "Fast attack cycles in 2:3"). A code that fires on well under half the cycles lifts the next sample above VREF, so two consecutive firings at such a code mean that the load has grown. A window of 7 firings at code 0 does not arm it, because code 0 then carries about twice the load and pairs of firings are normal (in the model at 0.7 V, 200 uA, fast and hot, it started false attacks). The attack is armed by a window with fewer than 7 firings at code 0, or with fewer than 4 at any code, whether or not the code is pinned, and it is not armed during the attack's first step. A window with 4 to 6 firings at a wider code only narrows the code, because the narrower code may fire in pairs at the same load, while fewer than 4 firings mean a light load whatever the code.

| Event | Action |
|---|---|
| A second consecutive firing while armed | the code widens by 8 |
| The next firing, if consecutive | the code widens by 4, and a fresh run of four is needed for any further widening |
| The first window with fewer than 4 firings after an attack | the code returns to the one held before the last widening, and a fresh attack is armed |
| A second such window in a row | the code returns to the one held before the attack |
| A window with 8 or more firings, or a widening by tracking after the first return | the attack ends and tracking is plain again |

The attack's widening leaves no mark for the pin, and an attack clears a pin. Only a quiet window returns the code, because the right code for the new load fires on about every other cycle and may count 6 in a window, and the plain narrowing by one handles a window of 4 to 6 firings. The first two firings after a load step are at code 0 whatever the rule, so the droop is set by the third cycle's pulse, and a first step of 8 makes that pulse carry more than 300 uA takes at 0.5 V. A step from 20 to 300 uA at 0.5 V takes the code from 0 to 8 and 12 on the first firings and droops 27.6, 28.1 and 17.4 mV at tt, ss and ff (load bench without mismatch, `make operating-range` at revision 73b4984). A first step of 4 drooped 30.05 mV at ss.

![Load step at tt_27C_1v80, 0.5 V, 20 to 300 uA](doc/plots/load_step.png)

### Two-code mode

With TWO_CODE high and the search done, every cycle fires, and the comparator's decision picks the next cycle's pulse between the kept code K and K + 1. The logic then raises EVERY_CYCLE, which makes the phase generator ignore FIRE_NOW. Under reset, during a search and in the default mode EVERY_CYCLE is low and the comparator gates the phases, so the output stays regulated by pulse density while the logic calibrates.

| Pin | Direction | Function |
|---|---|---|
| TWO_CODE | input of the logic | high selects two-code mode, low (the default) pulse density with one code. In the d_cosim wrapper it is IN[9] |
| EVERY_CYCLE | output of the logic, input of the phase generator and of `apusc` | high while two-code tracking runs, so that every cycle fires. In the d_cosim wrapper it is OUT[4] |

| Event | Action |
|---|---|
| The search in two-code mode | keeps a bit only when every counted cycle of its window fires, which gives the widest code that carries no more than the load, and that code is K |
| Every falling edge | CODE becomes K + 1 when the decision asked for more (VOUT below VREF), and K otherwise, saturating at 15 |
| A 16-cycle window that asks for more on every cycle | K moves up by one |
| A 16-cycle window that never asks | K moves down by one |
| A second such window the same way since the last move | needed before K moves that way again |
| A change of TWO_CODE | the search starts again |
| HOLD asserted | CODE_IN is applied as K, and every cycle fires |

A move of K waits for a second window when it follows a move the same way, because the output still carries the charge that the wrong code left. Without that wait the model cycles K between 4 and 7 at 0.5 V and 300 uA with 46 mV of ripple (model run at tt_27C_1v80, cycles 300 to 460, before the wait was added). Two-code mode regulates only above the load that code 0 carries when it fires on every cycle, about 100 uA at 0.5 V in the model at tt (Model map, `make map`), so it serves heavy loads. At 0.5 V and 300 uA it gives 12.5, 12.5 and 15.1 mV of ripple at tt, ss and ff, against 31.7, 20.9 and 32.8 mV in the default mode, at an efficiency of 40.3, 47.0 and 33.9% against 44.0, 51.4 and 38.7% (converter bench from reset, `make operating-range`). While the two-code search tries a code below the load, the output sags for that trial's 24 cycles, by about 75 mV at 300 uA in the model (logic testbench, `two_code_search_droop_mv`).

The ripple against load in both modes, from the model at each corner (`make map`, Model map):

![Ripple against load, default mode, model](doc/plots/model_ripple_map.png)

![Ripple against load, two-code mode, model](doc/plots/model_two_code_ripple_map.png)

### Range and ratio

The logic hands the core its setting on RANGE_OUT and RATIO_OUT. Both are registered and change only on the falling edge of CK, together with CODE, because the comparator select and the phase generator take them while the clock is low. They have no reset. Under reset they still take the selected setting at every falling edge, so that the core holds the output at code 15 in the range that you chose, and they are unknown only until the first falling edge of CK.

| Pin | Direction | Function |
|---|---|---|
| RATIO | input of the logic | high selects 2:3 for VOUT of 0.7 to 0.9 V, always with RANGE high, and low (the default) 2:1. In the d_cosim wrapper it is IN[10] |
| AUTO_RANGE | input of the logic | high lets the logic choose the range and the ratio, and RANGE and RATIO are then ignored. Low is the default. In the d_cosim wrapper it is the top input bit, IN[11] |
| RANGE_OUT | output of the logic, RANGE of the core | the selected range. In the d_cosim wrapper it is OUT[5] |
| RATIO_OUT | output of the logic, RATIO of the core | the selected ratio. In the d_cosim wrapper it is the top output bit, OUT[6] |

| Event | Action |
|---|---|
| A change of RATIO | tracking resumes from code 0 without a search, as after a release of HOLD |
| A change of RANGE and RATIO on the same edge | as a change of RATIO |
| A change of RANGE alone | the search starts again from code 8 |
| Reset released with RATIO high | the first falling edge counts as a change of RATIO, so tracking starts at code 0 |
| A change of RATIO while HOLD is asserted | CODE_IN stays applied, and tracking resumes from it on release |

A search restarted at code 8 would move the output by about 70 mV a firing in 2:3 at 0.8 V in the model at tt_27C_1v80 (the plan's estimate in Architecture, section 2:3 ratio, is about 120 mV), because both flying capacitors charge in parallel. From code 0 the runs of four widen the code within a few cycles if the load needs more.

#### Automatic range and ratio

With AUTO_RANGE high the logic steps through three settings in this order: fine 2:1, coarse 2:1 and coarse 2:3. Reset selects fine 2:1. The steps are judged over 16-cycle windows of their own, which count only while tracking runs with the selected setting applied and HOLD is low.

| Event | Action |
|---|---|
| A window in which code 15 fires on all 16 cycles | one step up |
| A window at code 0 with fewer than 4 firings | one step down, except as below after an overload of coarse 2:1 |
| A step between fine 2:1 and coarse 2:1 | the search starts again, as after a change of RANGE |
| A step between coarse 2:1 and coarse 2:3 | tracking resumes from code 0, as after a change of RATIO |
| AUTO_RANGE raised | the pins' setting is kept as the present step |
| AUTO_RANGE lowered | the pins' setting applies again, with the action of its change |

In two-code mode the windows judge the kept code K, and a firing there is a cycle that asked for K + 1.

The step between the two ranges of 2:1 does not hop, because coarse code 0 carries about 45% of fine code 15's charge (Architecture, section Operating range). The step between coarse 2:1 and 2:3 would. Near VIN / 2 coarse 2:1 carries almost nothing, while 2:3 code 0 fires on fewer than 4 of 16 cycles at light load, so a plain rule steps up on the overload and straight back down (note "Automatic range hops between coarse 2:1 and 2:3 near 0.9 V"). After a step up from an overloaded coarse 2:1, the logic therefore times each four firings at code 0. The first four after the step are skipped, because the output is still refilling, and the next four give the reference. The step down then also needs four firings at code 0 that span more than 1.5 times the reference's cycles (a span that is still running counts once it is that long), which takes a third less load or a lower output, where 2:3 code 0 carries more charge. A fall of VREF pauses the firings until the output has followed it, and such a pause counts as well. In the 20 uA sweep this took the logic back to coarse 2:1 at the first step down from 0.9 V, where coarse 2:1 already carried the load again. The spans are counted to 1023 cycles, so a reference longer than 682 cycles, which only a load under about 1 uA gives at 0.9 V, keeps the logic in 2:3.

The logic testbench runs the cases below with the model as plant, at tt_27C_1v80 in `make logic-test` and in CI, and at the other two corners in `make logic-ratio-corners`, which CI does not run. From 1.98 V fine 2:1 carries both loads up to 0.9 V, so the sweeps change nothing at ff_85C_1v98.

| Case | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| RATIO raised with VREF from 0.7 V in coarse 2:1 to 0.8 V, 100 uA, output after the change | 0.701 to 0.841 V | 0.700 to 0.828 V | 0.696 to 0.843 V |
| The same, last code change after the change | 71 cycles | 88 cycles | 71 cycles |
| AUTO_RANGE from reset at 0.62 V, 100 uA, setting, last code change and mean error | fine 2:1, 72, 0.74 mV | fine 2:1, 72, 0.29 mV | fine 2:1, 96, 0.06 mV |
| AUTO_RANGE from reset at 0.8 V, 100 uA | fine 2:1, 72, 0.02 mV | coarse 2:3, 225, 0.44 mV | fine 2:1, 72, 0.11 mV |
| VREF from 0.45 to 0.9 V and back in 10 mV steps of 200 cycles, 20 uA, setting changes | 4, up at 0.89 and 0.90 V, down at 0.89 and 0.85 V | 4, up at 0.80 and 0.81 V, down at 0.78 and 0.77 V | none |
| The same at 100 uA | 2, up at 0.84 and 0.88 V | 4, up at 0.77 and 0.79 V, down at 0.58 and 0.55 V | none |
| Worst mean error of the sweep's steps, 20 and 100 uA | 3.78 and 3.73 mV | 2.56 and 3.79 mV | 4.54 and 1.69 mV |

At 100 uA and tt_27C_1v80 the logic never steps back down from 2:3, and regulates there down to 0.45 V. 2:3 code 0 carries 9.0 pC at 0.8 V, under twice the load's 5 pC a cycle, so no window at code 0 has fewer than 4 firings, with or without the overload mark. Below 0.7 V 2:3 lies outside the range that the architecture gives it, and its ideal efficiency, 1.5 VOUT / VIN, is below the 2 VOUT / VIN of 2:1. Lower AUTO_RANGE and select 2:1 yourself if you move VREF down at such a load.

## Layout of the core

The delay generator, its bias and the comparator are drawn with Magic from the PDK's device generators by the scripts in `layout/`, and `make layout` writes their GDS into `build/layout/`. Every bench in `signoff/apusc.toml` then simulates the three blocks from Magic's extraction (capacitance only), the comparator with the 80 fingers of its MOS capacitor merged into one device by `scripts/merge_capacitor_fingers.tcl` (`make extracted`, note "CI over its time with the comparator drawn"), while the phase generator and the switch matrix are still simulated from their schematics with estimated wire loads.

![Delay generator layout](doc/plots/delay_generator_layout.png)

The delay generator is drawn in three rows. The capacitor bank at the top holds its 15 units in a common-centroid row with bit 0 at the centre and a dummy at each end. The logic row in the middle places the threshold inverter and its buffer at the centre with the bank switches either side, bit 0 innermost, so that DET is the shortest net and each bank line grows with its weight. The mirror row at the bottom interdigitates the two diode units, the six coarse legs and the 15 fine legs with a dummy at each end, and the two mirror-gate capacitors sit at its left. Nets run on metal 3 tracks in the channels between the rows and cross the logic row beside their own devices.

![Bias layout](doc/plots/bias_layout.png)

The bias places its four PMOS units as diode, output, output, diode in one n-well, with a dummy at each end, above a row of five res_high_po segments of which the outer two are dummies. The resistor's guard ring is the block's substrate tap.

![Comparator layout](doc/plots/comparator_layout.png)

The comparator is drawn in rows about its vertical axis, with the reference's hold capacitor to its right. The input pair is a common-centroid quad: each device of the pair is split into two halves of 20 by 2 um, the upper row holds M1A and M2A and the lower row, flipped, M2B and M1B, so that each side's halves lie on a diagonal, and each row has a dummy at both ends. Below the quad, the latch's p row (the sense inverters' p devices, the lvt latch pair and the tail switch in two halves) and its n row (the reset switches at the ends, the sense inverters' n devices and the n latch pair) are mirrored about the axis, the FIRE side on the left and the SKIP side on the right. The clock inverter, the delay chain, the drivers and the output latch form the bottom row. The latch outputs keep six free tracks from the clock tracks, and each output lies nearer the clocks in one of its two channels, which balances the clock coupling into them (the note on the clock coupling into one latch output gives the figures). The hold capacitor is 42 MIM units of 30 by 28.65 um, with the lvt MOS capacitor of 80 fingers of 87.5 by 5 um drawn under them in sixteen devices, each in its own guard ring.

Each drawn block has a configuration of kind analog of its own (`signoff/delay_generator.toml`, `signoff/bias.toml`, `signoff/comparator.toml`) that holds its DRC in the PDK's KLayout deck and Magic's full rules, its LVS against the schematic, and one row on the block alone. The comparator's row is its systematic offset from its extraction without mismatch, 1 mV or less at each corner, and its planted fault gives one latch device the wrong gate in the drawing, which LVS catches. The pictures are drawn by `layout/picture.py` with `make pictures`.

| Block | Area | Extracted wiring | DRC | LVS |
|---|---|---|---|---|
| delay_generator | 4364 um2 | 258 fF | clean | match |
| bias | 766 um2 | 24 fF | clean | match |
| comparator | 51744 um2 | 5700 fF in all: 319 fF, and 5.38 pF from VREF to GND in the hold capacitor's plates and buses | clean | match |

The figures come from each block's own configuration in the same run of `.ci/run` as the status tables. The split of the comparator's wiring into 319 fF and 5.38 pF comes from its extraction at revision 5cc657c, which later revisions draw unchanged.

## Tools

The project needs ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog, Tcl with tcltest, GNU make, the sky130A PDK under `$PDK_ROOT`, gnuplot for the plots (`.ci/run` installs it with Debian's gnuplot-nox where it is missing), Magic for the layout, KLayout and its Python module for the flow's DRC and the layout pictures, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD for the logic, and the sign-off command `signoff`. `signoff` judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the calibration logic for ngspice's d_cosim (`build/cosim/`) |
| `make sim` | runs the converter bench at tt_27C_1v80 (0.5 V, 100 uA, about 3 CPU minutes), prints its figures and the rows that its point judges (ripple, ripple_stretch, ripple_reduction, cal_settle and regulation), and plots VOUT, CODE, FIRE, P1 and the S1 gate into `build/sim/converter_tt.png`. Rows stated at other points are printed as not judged by this run. A missed row is printed, and only a run that cannot complete is an error |
| `make layout` | draws the delay generator, the bias and the comparator with Magic into `build/layout/` |
| `make extracted` | extracts the comparator with `signoff extract signoff/comparator.toml`, which matches it with its schematic, and merges its MOS capacitor's fingers into `build/extracted/comparator_merged.spice`, the netlist that `signoff/apusc.toml` simulates |
| `make pictures` | draws the committed layout pictures in `doc/plots/` from the GDS |
| `make crossings` | runs each block's shortest bench at the four crossings of the corners, with the drawn blocks extracted, outside CI |
| `make comparator-offset` | runs the comparator's offset bench over 20 fixed seeds at tt_27C_1v80 with the comparator extracted, outside CI |
| `make load-samples` | runs the load bench at tt_27C_1v80 over 8 fixed seeds other than CI's, at 0.5 and 0.65 V, outside CI |
| `make model-params` | runs the model bench at the three corners with its 2:3 sweeps (`ratio_table=1`, which CI's model runs leave out) and copies the parameters it writes into `model/params/` |
| `make map` | runs the real-number model alone over load and output at each corner (0.45 to 0.7 V in 2:1 and 0.7 to 0.9 V in 2:3), in the default mode, in two-code mode and held at code 15, and writes `doc/model_map.rst` and its plots |
| `make plot-ripple-code` | runs the model held at each fine code at 0.5 V and 100 uA and plots the ripple |
| `make logic-ratio-corners` | runs the logic testbench's ratio change and automatic range cases with the ss_m20C_1v62 and ff_85C_1v98 model parameters, outside CI (about 6 CPU minutes) |
| `make flow` | takes the calibration logic through the stock OpenROAD flow into `build/flow/` and prints its slack and violations |
| `make noise` | runs the noise estimate at the three corners |
| `make vref-input` | runs the VREF input bench at the three corners, one after the other (about 15 minutes for ss_m20C_1v62), and prints the capacitance at the VREF pin and the settling of a VREF step through the 10 kohm feed |
| `make operating-range` | runs the converter at 0.5 V and 300 uA in both modes, at 0.65 V and 20 uA, and the load step at 0.5 V at every corner, outside CI, for the own rows that CI judges at one corner |
| `make two-three` | runs the 2:3 rows (the converter at 0.9 V and 300 uA, the ratio change into 0.8 V, the automatic range at 0.62 and 0.8 V, the high-range comparator at 0.8 V) at every corner and the loss bench at tt_27C_1v80, all at once, outside CI |
| `make plot-pulse`, `make plot-load-step` | rerun the pulse bench and the load step and redraw their plots in `doc/plots/` |
| `make test` | runs the Tcl measurement tests, draws the layout and merges the comparator's extraction, runs `signoff run` on every configuration in `signoff/` and the Icarus logic test at once and prints their outputs in turn, draws the converter plot from signoff's typical run into `build/ci/converter_tt.png`, and prints `signoff/pending` |

`.ci/run` runs `make test` on a clean clone.

## Layout of the source

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file (the two comparators and their select, the phase generator, the switch matrix, the delay generator and the bias), and the top level `apusc.sp` |
| `layout/` | Magic scripts that draw the delay generator, the bias and the comparator from the PDK's device generators, the helpers that two of them share, and the picture script |
| `benches/` | ngspice decks that signoff runs |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `model/` | the real-number model, its run harness, and the parameters of each corner that the model bench wrote |
| `flow/` | the script, constraints and configuration that take the calibration logic through OpenROAD |
| `scripts/` | Tcl measurements that turn bench output into figures, and the merge of the comparator's extracted capacitor fingers |
| `tests/` | tcltest tests, the Icarus testbench, the d_cosim smoke deck, test inputs, and the planted faults that signoff applies to a copy (`tests/faults/`) |
| `signoff/` | the sign-off configurations (the whole converter, and the drawn delay generator, bias and comparator each alone), the blocks file that the whole converter and the crossings share, the copy of the locked limits, and the pending list |
| `mk/` | make rules for the logic, the layout, and the runs outside CI with their configuration |
| `doc/` | the datasheet, the model map, the noise estimate, the review table, design failures and run records |
