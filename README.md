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
          +-------------------+      +-----------------+
```

## Status

The IP is not signed off. The whole converter runs at transistor level with its calibration logic in ngspice, and every row of the specification that has its bench is met at all three corners on the schematic. The real-number model, the layout of the delay generator and its bias, and the routed logic are not built yet, so their rows stand in `signoff/pending`, which `make test` prints with every other open item.

Figures from the schematic at the three corners (tt_27C_1v80, ss_m20C_1v62 with resistors and capacitors high, ff_85C_1v98 with both low):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Ripple at 0.5 V, 100 uA, calibrated code | 30 mV or less | 11.6 mV | 9.8 mV | 11.3 mV |
| Ripple, stretch row | 15 mV or less | met | met | met |
| Ripple reduction against code 15, typical | 40% or more | 53.3% | | |
| Efficiency at 0.7 V, 300 uA, controller included | 40% or more | 62.1% | 71.7% | 52.6% |
| Mean output from 20 to 300 uA, 4 mismatch samples, untrimmed | within 35 mV | 14.7 mV | 7.2 mV | 15.1 mV |
| Mean output at 0.5 V, 100 uA | within 35 mV | 0.4 mV | 0.8 mV | 0.6 mV |
| Mean output at 0.45 and 0.7 V, 100 uA, typical | within 35 mV | 0.5 and 1.4 mV | | |
| Calibration from reset | 200 cycles or less | 72 | 72 | 72 |
| Controller current without load, typical | 60 uA or less | 12.3 uA | | |
| Fine pulse width at code 0 | 2 ns or less | 0.55 ns | 0.97 ns | 0.35 ns |
| Coarse pulse width at code 15 | 20 ns or more | 46.8 ns | 74.1 ns | 34.8 ns |
| Least step from code to code, fine and coarse | above 0 | 0.44 and 2.88 ns | 0.81 and 4.52 ns | 0.33 and 2.16 ns |
| Bias settled after a 1 us VIN ramp | 3 us or less | 0.96 us | 0.97 us | 0.95 us |
| Model ripple against the transistors | within 20% | not built | | |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | | |
| Routed logic, slack and violations | | not built | | |

The project's own rows hold the cases that the specification's rows could miss:

| Own row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Mean output at 0.7 V, 300 uA | within 35 mV | 1.4 mV | 3.0 mV | 0.4 mV |
| Mean output at 0.59 V, 300 uA, fine range, VIN 1.62 V | within 35 mV | | | 4.2 mV |
| Charge of fine code 15 at 0.6 V, VIN 1.62 V | 8 pC or more | | | 9.6 pC |
| Output decoupling of the benches, 0.45 to 0.7 V | 1.0 nF or more | 1.10 nF | 1.05 nF | 1.14 nF |
| Comparator wrong decisions at 2 mV, VREF 0.5 and 0.7 V | 0 | 0 | 0 | 0 |
| Comparator decision time at 2 mV | 3 ns or less | 1.34 ns | 2.87 ns | 0.93 ns |
| VREF kick during a decision | 2 mV or less | 0.59 mV | 0.27 mV | 0.95 mV |
| Stray and missed phase moves, alternate fire and no-fire cycles | 0 | | 0 and 0 | |
| Calibration settling with the load between codes 0 and 1, Icarus | 200 cycles or less | 120 | | |

Each figure comes from `signoff sim signoff/apusc.toml BENCH --corner CORNER`, one bench at one corner a run, on the sources of this revision, and CI makes them again with `signoff run`. The load bench also prints the droop after the step from 20 to 300 uA, which is 70 to 152 mV over the mismatch samples at tt_27C_1v80. Nothing is drawn yet, so the pulse and start-up rows are judged on the schematic, not on an extracted layout.

`make sim` runs the converter bench at tt_27C_1v80, 0.5 V and 100 uA, prints its figures and draws `build/sim/converter_tt.png`. The copy below was drawn by `scripts/plot_converter.tcl` from the run that `make sim` made on the sources of this revision. The top panel shows the search from code 15 and the settled code, and the lower panels show a few cycles at code 15 and at the calibrated code, where the comparator gates the cycles and S1's pulse follows the code.

![Converter at tt_27C_1v80, 0.5 V, 100 uA](doc/plots/converter_tt.png)

## Calibration

Reset sets the code to 15, the widest pulse. After reset a successive-approximation search tries each bit from the top, waits 8 cycles, counts firings over the next 16, and keeps the bit when at least 8 fired, so the search ends 96 cycles after reset. Tracking then follows the load:

| Event | Action |
|---|---|
| A 16-cycle window with fewer than 8 firings | the code narrows by one |
| Four consecutive firings | the code widens by one, and again on every further consecutive firing |
| A step back to the code left within the last 32 cycles | the narrower code of the two is pinned |
| While pinned, 8 consecutive firings, or a window with fewer than 4 firings | the code widens or narrows by one and tracking is free again |
| A change of RANGE | the search starts again |
| HOLD asserted | CODE_IN is applied, and tracking resumes from it when HOLD is released |

The code saturates at 0 and 15 and changes on the falling edge of CK, while P1 is low. The pin keeps the code from hopping between two neighbours when the load lies between them. Widening on each further firing of a run does not count as leaving a code, so the overshoot after a load step is never pinned.

## Tools

The project needs ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog, Tcl with tcltest, GNU make, the sky130A PDK under `$PDK_ROOT`, gnuplot for the plot of `make sim`, and the sign-off command `signoff`. `signoff` judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the calibration logic for ngspice's d_cosim (`build/cosim/`) |
| `make sim` | runs the converter bench at tt_27C_1v80 (0.5 V, 100 uA), prints its figures and rows, and plots VOUT, CODE, FIRE, P1 and the S1 gate into `build/sim/converter_tt.png`. A missed row is printed, and only a run that cannot complete is an error |
| `make test` | runs the Tcl measurement tests, the Icarus logic test, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` runs `make test` on a clean clone.

## Layout of the source

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the top level `apusc.sp` |
| `benches/` | ngspice decks that signoff runs |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `scripts/` | Tcl measurements that turn bench output into figures |
| `tests/` | tcltest tests, the Icarus testbench, the d_cosim smoke deck, test inputs, and the planted faults that signoff applies to a copy (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | the review table, design failures and run records |
