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

The IP is not signed off. The whole converter runs at transistor level with its calibration logic in ngspice, but it does not regulate yet, because the comparator's first cut never decides "fire". Every unmet row and every part not built yet is listed in `signoff/pending`, which `make test` prints.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Ripple at 0.5 V, 100 uA | 30 mV or less | 894 to 1032 mV, missed | converter bench, schematic, three corners |
| Ripple reduction | 40% or more | 11.4%, missed | converter bench, schematic, tt_27C_1v80 |
| Efficiency at 0.7 V, 300 uA | 40% or more | 20.1 to 41.6%, missed at ff_85C_1v98 | converter bench, schematic, three corners |
| Calibration settling | 200 cycles or less | 96 to 112 cycles, met, but on a loop that does not regulate, so the figure says little | converter bench, schematic, three corners |
| Mean output at 0.5 V | within 35 mV | 231 to 279 mV, missed | converter bench, schematic, three corners |
| Mean output at 0.45 and 0.7 V | within 35 mV | 229 and 102 mV, missed | converter bench, schematic, tt_27C_1v80 |
| Logic bench failures | 0 | 0, against a stand-in plant in Icarus (not yet the model) | logic bench |
| Unknown outputs after reset | 0 | 0 | logic bench, Icarus |

These figures come from one `signoff run signoff/apusc.toml` on a clean clone of the committed sources (the ripple reduction is judged at tt_27C_1v80 only).

## Tools

The project needs ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog, Tcl with tcltest, GNU make, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the calibration logic for ngspice's d_cosim (`build/cosim/`) |
| `make sim` | runs the converter bench at tt_27C_1v80 and prints its figures |
| `make test` | runs the Tcl measurement tests, the Icarus logic test, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` runs `make test` on a clean clone.

## Layout of the source

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the top level `apusc.sp` |
| `benches/` | ngspice decks that signoff runs |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `scripts/` | Tcl measurements that turn bench output into figures |
| `tests/` | tcltest tests, the Icarus testbench, the d_cosim smoke deck, test inputs |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | the review table, design failures and run records |
