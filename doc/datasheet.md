# apusc datasheet

apusc is a switched-capacitor step-down converter on the SKY130A PDK for the near-threshold core domain of an accelerator tile. It takes 1.62 to 1.98 V at VIN and regulates VOUT between 0.45 and 0.7 V in its 2:1 ratio, with an output ripple of 30 mV or less at 0.5 V, and between 0.7 and 0.9 V in its 2:3 ratio. It regulates by pulse density and pulse width modulation. On each rising edge of the 20 MHz clock a StrongARM comparator decides whether the cycle fires. A firing cycle charges two 100 pF MIM flying capacitors in series from VIN through the switch S1, which conducts only for a pulse whose width a 4-bit code sets, and then dumps them in parallel into VOUT. The calibration logic picks the widest code that still fires on at least 8 of 16 cycles, so each pulse carries about twice the charge that the load takes in a cycle. The technique follows "A Variable Output Voltage Switched-Capacitor DC-DC Converter with Pulse Density and Width Modulation (PDWM) for 57% Ripple Reduction at Low Output Voltage" (IEICE Transactions on Electronics, 2011), sections on the PDWM principle and the pulse width control circuit.

```
              +-------------------+ FIRE_NOW +------------+ P1 P2 S1A_N S1B_N +-----------------+
 VREF, VOUT ->| comparator        |--------->| nonoverlap |------------------>| switch_matrix   |--> VOUT
 CK --------->| comparator_high   |    CK -->| + drivers  | S2_G S56_G S7_G   | S1 S2 S4 to S10 |<-- VIN
 RATIO ------>| comparator_select |          |            | PAR PAR_N         | C1 C2 (MIM)     |
              +---------+---------+          +--+-----^---+                   +-----------------+
                        | FIRE             P1 |     | PW_N
                        v                     v     |
             +-------------------+  CODE  +-----------------+  IBIAS  +------+
 RANGE ----->| pulse_calibration |------->| delay_generator |<--------| bias |
 RATIO ----->| (SystemVerilog)   |        | (RANGE too)     |         +------+
 AUTO_RANGE >|                   |        +-----------------+
 RST_N ----->|                   |--> RANGE_OUT, RATIO_OUT to the core's RANGE and RATIO
 TWO_CODE -->|                   |--> EVERY_CYCLE to nonoverlap
             +-------------------+
```

The analog core is the subcircuit `apusc` in `circuits/apusc.sp`. The calibration logic is the module `pulse_calibration` in `rtl/pulse_calibration.sv`, and `model/apusc_model.sv` is a real-number model of both for your chip-level simulations.

## Ports

### Analog core `apusc`

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | power stage input, S1 source |
| VDDC | supply | same as VIN | comparator, phase generator, delay generator and bias |
| GND | supply | 0 V | ground, and through S7 the bottom plate of C2 |
| VOUT | output | 0.45 to 0.9 V | regulated output to the core domain |
| VREF | input | 0.45 to 0.9 V | target for VOUT, held on about 290 to 345 pF inside the comparator (see VREF input) |
| CK | input | VDDC logic levels | 20 MHz clock, 50% duty |
| RANGE | input | VDDC logic levels | high selects the coarse pulse step, for VREF of 0.6 V and above. Driven by the calibration logic's RANGE_OUT |
| RATIO | input | VDDC logic levels | high selects 2:3 and the high-range comparator, low 2:1. Driven by the calibration logic's RATIO_OUT |
| EVERY_CYCLE | input | VDDC logic levels | from the calibration logic, high makes every cycle fire whatever the comparator decides (two-code mode) |
| CODE3 to CODE0 | input | VDDC logic levels | pulse width code from the calibration logic, CODE3 the most significant |
| FIRE | output | VDDC logic levels | decision of the last clock edge, held by the SR latch for the calibration logic |

VIN and VDDC may be tied to one supply, as every testbench does. They are separate pins so that the controller's current can be measured apart. VOUT must be decoupled by at least 1 nF at the load (the testbenches use a MOS array of 1.05 nF or more over the output range). VREF must come from a source of 10 kohm or less; the testbenches use 10 kohm of res_high_po.

### Calibration logic `pulse_calibration`

| Port | Direction | Width | Function |
|---|---|---|---|
| CK | input | 1 | the converter's clock; the code and the counters move on its falling edge |
| RST_N | input | 1 | asynchronous reset, active low, sets the code to 15 |
| FIRE | input | 1 | the converter's FIRE |
| RANGE | input | 1 | the range that you select; a change restarts the search |
| HOLD | input | 1 | applies CODE_IN while asserted |
| CODE_IN | input | 4 | code applied under HOLD |
| TWO_CODE | input | 1 | high selects two-code mode, low (the default) pulse density with one code. A change restarts the search |
| RATIO | input | 1 | the ratio that you select, high for 2:3 (with RANGE high); a change resumes tracking from code 0 |
| AUTO_RANGE | input | 1 | high lets the logic choose the range and the ratio and ignore RANGE and RATIO, low (the default) takes them from the pins |
| CODE | output | 4 | pulse width code to the converter's CODE3 to CODE0 |
| EVERY_CYCLE | output | 1 | to the converter's EVERY_CYCLE, high while two-code tracking runs |
| RANGE_OUT | output | 1 | to the converter's RANGE, registered on the falling edge of CK |
| RATIO_OUT | output | 1 | to the converter's RATIO, registered on the falling edge of CK |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN and VDDC | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| VREF and VOUT, 2:1 | 0.45 | | 0.7 | V |
| VREF and VOUT, 2:3 | 0.7 | | 0.9 | V |
| Load current | 20 | | 300 | uA |
| Clock frequency | | 20 | | MHz |
| Output decoupling | 1.0 | | | nF |

Every figure in this datasheet is taken at the three corners tt_27C_1v80, ss_m20C_1v62 (slow devices, -20 C, 1.62 V, resistors and capacitors high) and ff_85C_1v98 (fast devices, 85 C, 1.98 V, resistors and capacitors low).

## Ratios and ranges

The switch matrix runs in one of two ratios, and the delay generator in one of two pulse ranges. You select them on RANGE and RATIO of the calibration logic, or let the logic pick them with AUTO_RANGE high (Calibration, section Range and ratio). The 2:3 ratio always takes the coarse range.

| Setting | RATIO | RANGE | VOUT | Ideal output | Comparator |
|---|---|---|---|---|---|
| fine 2:1 | low | low | 0.45 to 0.6 V | VIN / 2 | `comparator`, PMOS input pair |
| coarse 2:1 | low | high | 0.6 to 0.7 V | VIN / 2 | `comparator`, PMOS input pair |
| coarse 2:3 | high | high | 0.7 to 0.9 V | 2 VIN / 3 | `comparator_high`, NMOS input pair |

In 2:3 the bottom plate of C2 leaves ground for node B2, and the phases join the two capacitors as below. S1 is the pulsed switch in both ratios, so the code sets the charge of a firing in both.

| Phase | 2:1 | 2:3 |
|---|---|---|
| P1, charge | S1, S2 and S7: C1 and C2 in series from VIN to ground | S1, S9, S8 and S10: C1 and C2 in parallel from VIN to VOUT |
| P2, dump | S4, S5, S6 and S7: C1 and C2 in parallel across VOUT | S7, S2 and S4: C2 and C1 in series from ground to VOUT |

In 2:3 the charge that a firing takes from VIN passes through the output in P1, and the series dump in P2 adds half as much again, so the stage draws two thirds of the output current from VIN and is at most 75% efficient at 0.9 V from 1.8 V. The comparator select (`circuits/comparator_select.sp`) clocks only the comparator of the selected ratio and holds the other in reset, where it draws no current. RATIO moves on the falling edge of CK, while both comparator clocks are low. The phase generator keeps dead time between the P1 and P2 groups of switches in both ratios.

## 2:3 ratio

From 0.7 to 0.9 V the 2:3 ratio carries the output (transistors with the comparator, the delay generator and the bias extracted, `make two-three` at revision 053fa92, where the 0.9 V runs calibrate from reset over 120 cycles and are judged over the last 40):

| Figure | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 | Limit |
|---|---|---|---|---|
| Efficiency at 0.9 V, 300 uA, controller included | 60.4% | 68.8% | 53.1% | 60% at tt, 45% at every corner |
| Mean output at 0.9 V, 300 uA, from VREF | 0.49 mV | 0.98 mV | 1.55 mV | within 35 mV |
| Ripple at 0.9 V, 300 uA | 15.1 mV | 11.3 mV | 24.1 mV | |
| Calibrated code at 0.9 V, 300 uA | 3 | 8 | 2 | |
| Output after RATIO rises at 0.7 V and VREF moves to 0.8 V, 100 uA | 0.697 to 0.811 V | 0.700 to 0.803 V | 0.701 to 0.816 V | 0.65 to 0.85 V |
| Ripple at 0.8 V, 100 uA, at the end of that run | 8.45 mV | 8.29 mV | 8.27 mV | 30 mV or less |
| Mean output at 0.8 V, 100 uA, from VREF | 0.53 mV | 0.93 mV | 0.10 mV | within 35 mV |
| High-range comparator at VREF 0.8 V, 2 mV overdrive: decision time | 0.53 ns | 0.72 ns | 0.47 ns | 3 ns or less |
| High-range comparator: VREF kick | 0.12 mV | 0.10 mV | 0.14 mV | 2 mV or less |
| High-range comparator: supply current | 4.6 uA | 4.0 uA | 5.7 uA | |

The ratio change testbench raises RATIO at a clock rise while VREF steps from 0.7 to 0.8 V through a 1 kohm feed, so the output must follow a steeper step than the 10 kohm feed would give, and the last 2 us of the 5.5 us run judge the 0.8 V point. At 1.62 V the widest 2:3 code still carries 300 uA at 0.9 V, but there the series dump decays with about 14 ns and does not finish within the low half of the clock.

The loss testbench splits the power at 0.9 V and 300 uA, tt_27C_1v80, held at the calibrated code 3 (`make two-three` at revision 053fa92). Each block takes VDDC through an ammeter of its own, and the bottom-plate share is what VIN gives beyond two thirds of the output charge:

| Loss | Power |
|---|---|
| High-range comparator | 8.3 uW |
| Comparator select | 3.1 uW |
| Delay generator | 4.0 uW |
| Bias | 11.7 uW |
| Controller in all | 26.8 uW |
| Switch gates (the phase generator's supply) | 44.1 uW |
| Bottom plates and any conduction overlap | 14.2 uW |
| Total, against the budget of 90 uW | 85.0 uW |

Held at code 2 the total is 106.6 uW (`make two-three` at revision 13bd3ce), because each firing carries less charge and the stage fires more often for the same load. The 2:1 ratio remains the better choice at 0.7 V, where it is 8 to 12 points more efficient in the Model map.

## Calibration

After reset the code is 15, the widest pulse. A successive-approximation search then tries each bit from the top. It waits 8 cycles, counts firings over the next 16, and keeps the bit when at least 8 fired, so the search ends 96 cycles after reset. Tracking then follows the load:

| Event | Action |
|---|---|
| A 16-cycle window with fewer than 7 firings | the code narrows by one |
| Four consecutive firings | the code widens by one, and again on every further consecutive firing |
| A step back to the code left within the last 32 cycles | the narrower code of the two is pinned |
| While pinned, 12 consecutive firings, or a window with fewer than 4 firings | the code widens or narrows by one and tracking is free again |
| A change of RANGE or TWO_CODE | the search starts again from code 8 |
| A change of RATIO, alone or with RANGE | tracking resumes from code 0 without a search |
| HOLD asserted | CODE_IN is applied, and tracking resumes from it when HOLD is released |

The code saturates at 0 and 15. It changes on the falling edge of CK, while P1 is low, so a pulse never changes width in flight. You set RANGE from VREF: low below 0.6 V and high from 0.6 V. Tracking narrows only below 7 firings, one short of the search's 8, so that a code that fires on exactly every other cycle is not narrowed by one slip of its pattern. The logic holds one register that you can see:

| Register | Width | Reset | Access |
|---|---|---|---|
| CODE | 4 | 15 | read on CODE, written through HOLD and CODE_IN |

### Fast attack

Fast attack is always on in 2:1 and answers a load step from light load. It never starts in 2:3, where code 0 fires in pairs at ordinary loads and a widening by 8 would lift the output by about 25 mV a firing. A window with fewer than 7 firings at code 0, or with fewer than 4 at any code, arms it, and a second consecutive firing after that widens the code by 8, the next consecutive firing by 4. The first window with fewer than 4 firings after an attack returns the code to the one held before the last widening and arms a fresh attack, and a second such window returns it to the code held before the attack, so a short overload leaves the code where it was. A window with 8 or more firings, or a widening by tracking after the first return, ends the attack. A step from 20 to 300 uA at 0.5 V droops 27.6, 28.1 and 17.4 mV at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98 (Load step, below).

### Range and ratio

RANGE_OUT and RATIO_OUT change only on the falling edge of CK, with CODE, and have no reset. They take the selected setting at every falling edge, reset included, so the core holds the output at code 15 in the range that you chose while reset is asserted. With AUTO_RANGE low they follow RANGE and RATIO one falling edge later. A change of RATIO resumes tracking from code 0 because a search restarted at code 8 would move the output by about 120 mV a firing in 2:3. If reset is released with RATIO high, tracking starts at code 0 in the same way.

With AUTO_RANGE high the logic starts from reset in fine 2:1 and steps between fine 2:1, coarse 2:1 and coarse 2:3. A 16-cycle window in which code 15 fires on every cycle moves one step up, and a window at code 0 with fewer than 4 firings one step down. A step between the two ranges of 2:1 restarts the search, and a step between coarse 2:1 and 2:3 resumes tracking from code 0. After coarse 2:1 was overloaded, the step back down from 2:3 also waits until four firings at code 0 span more than 1.5 times the cycles that they spanned just after the step up, because near VIN / 2 coarse 2:1 carries almost nothing while 2:3 code 0 fires sparsely at light load.

### Modes

| TWO_CODE | Mode | Firing | Use |
|---|---|---|---|
| low (default) | pulse density and width | the comparator gates every cycle, and a firing cycle takes the calibrated code | every load from 20 to 300 uA |
| high | two-code | every cycle fires once the search is done, and the comparator's decision picks the next cycle's code between the kept code K and K + 1 | heavy loads, where it lowers the ripple |

In two-code mode the search keeps a bit only when every counted cycle of its window fires, which gives the widest code that carries no more than the load, and that code is K. The comparator gates the phases during the search, so the output stays regulated, although it sags for 24 cycles whenever a trial code carries less than the load (about 75 mV at 300 uA in the model, logic testbench `two_code_search_droop_mv`). K moves up by one after a 16-cycle window that asks for K + 1 on every cycle and down by one after a window that never asks, and a second move the same way waits for a second such window. Two-code mode regulates only above the load that code 0 carries when it fires on every cycle, about 100 uA at 0.5 V in the model at tt_27C_1v80 (Model map), because below it every cycle still delivers code 0 and the output rises. Use it for heavy loads only.

At 0.5 V and 300 uA, from reset (converter testbench, `make operating-range` at revision 73b4984, transistors with the comparator, the delay generator and the bias extracted):

| Figure | Mode | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 |
|---|---|---|---|---|
| Ripple | default | 25.8 mV | 31.6 mV | 30.7 mV |
| Ripple | two-code | 12.4 mV | 15.0 mV | 15.9 mV |
| Efficiency, controller included | default | 39.7% | 47.6% | 32.5% |
| Efficiency, controller included | two-code | 36.6% | 44.3% | 30.0% |
| Calibration, last code change | default | 72 cycles | 72 cycles | 96 cycles |
| Calibration, last code change | two-code | 238 cycles | 228 cycles | 240 cycles |

Two-code mode costs 2.5 to 3.2 points of efficiency, because every cycle switches the gates and the bottom plates. These figures were taken before the 2:3 stage joined the core. In the CI run named under the table of rows, which runs this point at ff_85C_1v98 only, two-code mode gives 17.8 mV of ripple there and the default mode changes its code last at cycle 72.

## Electrical characteristics

The table gives every row of the specification and of the project's own checks, with its limit and its least, typical and greatest value over the three corners. Typ is the worst value at tt_27C_1v80 where a row is judged at several points there, and is left blank for a row that is judged only at another corner. Source says whether the figure comes from transistors (with the comparator, the delay generator and the bias simulated from their extracted layout and the other blocks from their schematics), from the extracted blocks alone, from the model against transistors, or from the logic.

<!-- rows: written by scripts/datasheet_rows.tcl -->
| Row | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output ripple at 0.5 V, 100 uA, calibrated code | at most 30 | 9.28 | 11.4 | 11.4 | mV | transistors, comparator, delay generator and bias extracted |
| Output ripple at 0.5 V, 100 uA, calibrated code (stretch) | at most 15 (stretch) | 9.28 | 11.4 | 11.4 | mV | transistors, comparator, delay generator and bias extracted |
| Ripple reduction at 0.5 V, 100 uA, against the widest code | at least 40 | 54.0 | 54.0 | 54.0 | % | transistors, comparator, delay generator and bias extracted |
| Efficiency at 0.7 V, 300 uA, controller included | at least 40 | 44.3 | 54.1 | 64.5 | % | transistors, comparator, delay generator and bias extracted |
| Calibration from reset settles within 200 cycles | at most 200 | 72 | 96 | 96 | cycles | transistors, comparator, delay generator and bias extracted |
| Mean output at 0.5 V, 100 uA, after calibration, from VREF | at most 35 | 0.11 | 0.11 | 0.92 | mV | transistors, comparator, delay generator and bias extracted |
| Mean output at both ends of the output range, 100 uA, from VREF | at most 35 | 0.23 | 0.78 | 0.78 | mV | transistors, comparator, delay generator and bias extracted |
| Mean output from 20 to 300 uA within 35 mV of VREF, with mismatch, untrimmed | at most 35 | 1.22 | 7.77 | 10.6 | mV | transistors, comparator, delay generator and bias extracted |
| Controller current without load | at most 60 | 33.4 | 33.4 | 33.4 | uA | transistors, comparator, delay generator and bias extracted |
| Pulse width never falls from one fine code to the next | at least 0 | 0.21 | 0.26 | 0.61 | ns | extracted |
| Pulse width never falls from one coarse code to the next | at least 0 | 0.90 | 1.17 | 2.39 | ns | extracted |
| Fine range minimum pulse width | at most 2 | 0.48 | 0.71 | 1.29 | ns | extracted |
| Coarse range maximum pulse width | at least 20 | 22.5 | 30.5 | 48.0 | ns | extracted |
| Bias current within 10% of final, from the start of a 1 us VIN ramp | at most 3 | 0.95 | 0.96 | 0.97 | us | extracted |
| Model ripple at 0.5 V, 100 uA, against the transistors | at most 20 | 2.74 | 5.60 | 5.60 | % | model against transistors |
| Self-checking bench of the calibration logic around the model: failures | at most 0 | 0 | 0 | 0 | count | RTL in Icarus |
| Output bits still unknown after reset, in Icarus | at most 0 | 0 | 0 | 0 | count | RTL in Icarus |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 9.23 | 9.23 | 9.23 | ns | routed logic |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.16 | 0.16 | 0.16 | ns | routed logic |
| Routing and DRC violations of the routed calibration logic | at most 0 | 0 | 0 | 0 | count | routed logic |
| Last code change after reset with the load between codes 0 and 1, Icarus | at most 200 | 132 | 132 | 132 | cycles | RTL in Icarus |
| Mean output at 0.7 V, 300 uA, from VREF, from the efficiency runs | at most 35 | 1.41 | 1.86 | 2.86 | mV | transistors, comparator, delay generator and bias extracted |
| Mean output from 20 to 300 uA at 0.65 V, coarse range, untrimmed | at most 35 | 3.61 | 7.01 | 13.8 | mV | transistors, comparator, delay generator and bias extracted |
| Mean output from 20 to 300 uA at 0.65 V, coarse range, with mismatch, untrimmed | at most 35 | 4.88 | 11.9 | 11.9 | mV | transistors, comparator, delay generator and bias extracted |
| Mean output at 0.59 V, 300 uA, fine range, from VREF, fast and hot at 1.62 V | at most 35 | 5.70 |  | 5.70 | mV | transistors, comparator, delay generator and bias extracted |
| Comparator cycles with a wrong FIRE_NOW or held FIRE, 2 mV from VREF on alternate cycles | at most 0 | 0 | 0 | 0 | count | comparator extracted, phase generator and switch matrix schematic |
| Comparator decision, CK rise to FIRE_NOW rise, at 2 mV overdrive | at most 3 | 0.85 | 1.20 | 2.69 | ns | comparator extracted, phase generator and switch matrix schematic |
| VREF deviation during a decision, through the 10 kohm reference feed | at most 2 | 0.06 | 1.10 | 1.73 | mV | comparator extracted, phase generator and switch matrix schematic |
| Comparator decision, CK rise to FIRE_NOW rise, at 2 mV overdrive, VREF 0.9 V for the 2:3 range | at most 3 | 0.97 | 1.64 | 12.2 | ns | comparator extracted, phase generator and switch matrix schematic |
| Comparator input offset, VOUT minus VREF where the decisions flip, sigma over six fixed seeds, 2 mV steps | at most 4 | 2.83 | 2.83 | 2.83 | mV | comparator extracted, phase generator and switch matrix schematic |
| High-range comparator cycles with a wrong FIRE_NOW or held FIRE, 2 mV from VREF on alternate cycles | at most 0 | 0 |  | 0 | count | high-range comparator, phase generator and switch matrix schematic, comparator extracted |
| High-range comparator decision, CK rise to FIRE_NOW rise, at 2 mV overdrive | at most 3 | 0.59 |  | 1.12 | ns | high-range comparator, phase generator and switch matrix schematic, comparator extracted |
| VREF deviation during a decision of the high-range comparator, through the 10 kohm reference feed onto the low-range comparator's hold capacitor | at most 2 | 0.16 |  | 0.16 | mV | high-range comparator, phase generator and switch matrix schematic, comparator extracted |
| High-range comparator input offset at VREF 0.8 V, VOUT minus VREF where the decisions flip, sigma over six fixed seeds, 2 mV steps | at most 4 | 1.83 | 1.83 | 1.83 | mV | high-range comparator, phase generator and switch matrix schematic, comparator extracted |
| Cycles in which a phase output moved by more than 10% of the supply without a firing, or a gate that the ratio holds left its rail | at most 0 | 0 |  | 0 | count | transistors, comparator, delay generator and bias extracted |
| Firing cycles in which a P1 gate did not turn on, or a P2 gate did not turn off and back on | at most 0 | 0 |  | 0 | count | transistors, comparator, delay generator and bias extracted |
| The same stray moves in the 2:3 ratio, with S2, S4 and S7 in the P2 group and S8 to S10 in the P1 group | at most 0 | 0 |  | 0 | count | transistors, comparator, delay generator and bias extracted |
| The same missed firings in the 2:3 ratio | at most 0 | 0 |  | 0 | count | transistors, comparator, delay generator and bias extracted |
| Charge from VIN at fine code 15, VOUT 0.6 V, VIN 1.62 V, fast and hot | at least 8 | 8.79 |  | 8.79 | pC | transistors, comparator, delay generator and bias extracted |
| Comparator and reference noise referred to VOUT, an estimate from .noise | at most 2000 | 502 | 598 | 686 | uV | comparator extracted, phase generator and switch matrix schematic |
| Comparator switching point in a whole-circuit deck at the benches' time points, from the same deck at a 0.05 ns cap, slow ramp of VOUT through VREF | at most 1 | 0.00 | 0.00 | 0.40 | mV | transistors, comparator, delay generator and bias extracted |
| Ripple at 0.5 V, 300 uA in two-code mode, calibrated from reset | at most 20 | 17.8 |  | 17.8 | mV | transistors, comparator, delay generator and bias extracted |
| Calibration from reset at 0.5 V, 300 uA, default mode, last code change | at most 200 | 72 |  | 72 | cycles | transistors, comparator, delay generator and bias extracted |
| Droop of the 20 to 300 uA step at 0.5 V below the light-load mean | at most 30 | 28.2 |  | 28.2 | mV | transistors, comparator, delay generator and bias extracted |
| Mean output at 0.5 V after the 20 to 300 uA step, from VREF, in the same run | at most 35 | 2.11 |  | 2.11 | mV | transistors, comparator, delay generator and bias extracted |
| Droop of the 20 to 300 uA step at 0.5 V in every mismatch sample of the mean output runs, printed | at most 30 (stretch) | 18.1 | 27.8 | 27.8 | mV | transistors, comparator, delay generator and bias extracted |
| Model mean output at 0.59 V, 300 uA, fine range, from VREF, VIN 1.62 V, fast and hot parameters | at most 35 | 4.87 |  | 4.87 | mV | model |
| Ripple reduction at 0.65 V, 20 uA, coarse range, calibrated code against the widest code | at least 0 | 60.6 |  | 60.6 | % | transistors, comparator, delay generator and bias extracted |
| Output decoupling array of the benches, least capacitance from 0.45 to 0.9 V | at least 1.0 | 1.05 | 1.10 | 1.14 | nF | testbench load, transistors |
| Highest output after RATIO rises at 0.7 V, 100 uA, with VREF moved to 0.8 V | at most 0.85 | 0.82 |  | 0.82 | V | transistors, comparator, delay generator and bias extracted |
| Lowest output after RATIO rises at 0.7 V, 100 uA, with VREF moved to 0.8 V | at least 0.65 | 0.70 | 0.70 | 0.70 | V | transistors, comparator, delay generator and bias extracted |
| Ripple at 0.8 V, 100 uA in 2:3, at the end of the ratio change run | at most 30 | 8.45 | 8.45 | 8.45 | mV | transistors, comparator, delay generator and bias extracted |
| Mean output at 0.8 V, 100 uA in 2:3, from VREF, at the end of the ratio change run | at most 35 | 0.93 |  | 0.93 | mV | transistors, comparator, delay generator and bias extracted |
| Efficiency at 0.9 V, 300 uA in 2:3, controller included, calibrated from reset | at least 60 | 60.4 | 60.4 | 60.4 | % | transistors, comparator, delay generator and bias extracted |
| Efficiency at 0.9 V, 300 uA in 2:3, controller included, calibrated from reset, at every corner | at least 45 | 53.1 |  | 53.1 | % | transistors, comparator, delay generator and bias extracted |
| Mean output at 0.9 V, 300 uA in 2:3, from VREF, calibrated from reset | at most 35 | 1.55 |  | 1.55 | mV | transistors, comparator, delay generator and bias extracted |
| Controller, gate and bottom-plate losses at 0.9 V, 300 uA in 2:3, held at the calibrated code | at most 90 | 85.0 | 85.0 | 85.0 | uW | transistors, comparator, delay generator and bias extracted |
| Ripple at 0.62 V, 100 uA, with AUTO_RANGE high from reset | at most 30 | 10.2 | 10.2 | 10.2 | mV | transistors, comparator, delay generator and bias extracted |
| Mean output at 0.62 V, 100 uA, from VREF, with AUTO_RANGE high from reset | at most 35 | 0.87 |  | 0.87 | mV | transistors, comparator, delay generator and bias extracted |
| Ripple at 0.8 V, 100 uA, with AUTO_RANGE high from reset | at most 30 | 9.52 |  | 9.52 | mV | transistors, comparator, delay generator and bias extracted |
| Mean output at 0.8 V, 100 uA, from VREF, with AUTO_RANGE high from reset | at most 35 | 0.24 | 0.24 | 0.24 | mV | transistors, comparator, delay generator and bias extracted |

Every figure in this table comes from the run of `.ci/run` on a clean clone of revision c063bc3, at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98.
<!-- end of rows -->

CI judges most of the project's own rows only at the corner where they bind, so their Min and Max are that corner's figure. `make operating-range` and `make two-three` run them at every corner (sections Modes and 2:3 ratio).

## Real-number model

`model/apusc_model.sv` models the converter with its calibration logic for chip-level simulation. It reads like its equations. At each rising edge of CK the comparator compares VOUT with VREF plus its offset, and its held output FIRE follows after the comparator's delay. In a firing cycle the flying capacitors leave the output when P2 falls, and at the falling edge of CK they return charged by

Q = G(code, range, VOUT) (VIN - 2 VOUT)

where G is the charge per pulse delivered to the output per volt of headroom, tabulated for every code of both ranges at a few output voltages and interpolated between them. Each flying capacitor then dumps into VOUT through its own path with its own time constant, and the output node integrates C dV/dt = i1 + i2 - ILOAD with the decoupling capacitance at the present VOUT.

While RATIO_OUT is high the model takes its 2:3 table, swept in the coarse range, and follows the 2:3 stage. P1 charges C1 and C2 in parallel between VIN and VOUT, so the charge of a firing is

Q = G23(code, VOUT) (VIN - 1.5 VOUT)

of which two thirds reach the output at the falling edge of CK, while each capacitor rises by Q / 3C. P2 stacks the two from ground to VOUT, and they dump the last third through one loop, i = (v1 + v2 - VOUT) C / (2 tau), with the stack's time constant tau. The capacitors keep their voltages across a change of ratio, so the first 2:3 dump after 2:1 stacks two capacitors that each held VOUT and lifts the output, as on transistors.

E_IN counts the energy drawn from VIN and VDDC (the charge of each pulse from VIN, the gate charge of each firing, and the comparator's and the idle controller's charge in every cycle) and E_OUT the energy delivered to the load, so their ratio over a window is the efficiency.

| Port | Type | Function |
|---|---|---|
| CK, RST_N, RANGE, HOLD, CODE_IN, TWO_CODE, RATIO, AUTO_RANGE | logic | as on the core and the calibration logic |
| VREF | real input | reference in volts |
| ILOAD | real input | load current in amperes |
| CODE, FIRE, RANGE_OUT, RATIO_OUT | logic output | as on the calibration logic and the core. RANGE_OUT and RATIO_OUT pick the table |
| VOUT | real output | output in volts |
| E_IN, E_OUT | real output | energy drawn and delivered since time 0, in joules |

The model reads its parameters from the file named by the plusarg `+apusc_params=FILE` (or its parameter PARAMS). `model/params/` holds one file for each corner, written by the model testbench (`benches/model.tcl`) from block runs at that corner with `make model-params`:

| Parameter | Block run that sets it |
|---|---|
| Charge per pulse from VIN and to VOUT, and gate charge, for every code of both ranges and of 2:3 | charge sweep of the switch matrix, phase generator, delay generator and bias with VOUT held, at 0.45, 0.5 and 0.6 V (fine), 0.6, 0.65 and 0.7 V (coarse) and 0.7, 0.8 and 0.9 V (2:3 in the coarse range) |
| Dump time constant of each flying capacitor in 2:1 and of the series stack in 2:3, and the flying capacitance | the same sweep, from the decay of each capacitor's excess voltage after P2 rises, or of the stack's above VOUT in 2:3 |
| Delay of P2's fall after CK and of its rise after CK falls | the same sweep |
| Comparator delay and supply charge per cycle | comparator testbench at 2 mV of overdrive |
| Comparator offset | comparator offset testbench without mismatch |
| Controller charge of an idle cycle | the idle cycles at the start of the charge sweep |
| Output decoupling against VOUT | decoupling testbench |

The model is checked against transistors once a CI run at each corner. The model testbench runs the model's calibration at 0.5 V and 100 uA from reset, then holds the transistors at the code the model picked for 2 us and compares the peak-to-peak output ripple. The transistor run caps the step at 0.05 ns over the whole run, so it is the reference against which the model is judged. In the CI run named under the table above, the model picked code 4 at tt_27C_1v80 and code 3 at the other two corners:

| Corner | Code | Model ripple | Transistor ripple | Difference |
|---|---|---|---|---|
| tt_27C_1v80 | 4 | 10.51 mV | 11.13 mV | 5.6% |
| ss_m20C_1v62 | 3 | 9.43 mV | 9.18 mV | 2.7% |
| ff_85C_1v98 | 3 | 9.50 mV | 9.09 mV | 4.5% |

With `ratio_table=1`, as `make model-params` runs it, the model testbench also sweeps the 2:3 table and holds the model and the transistors at the model's 2:3 code at 0.8 V and 100 uA, and prints both ripples, which no row judges. CI's model runs leave the 2:3 part out, because it doubles the bench's time. With the parameters in `model/params`, written by `make model-params` at revision 028516b, both are held at code 0, and the model gives 8.09, 7.84 and 8.83 mV against the transistors' 7.41, 7.12 and 8.00 mV at tt, ss and ff, a difference of 9.1, 10.1 and 10.4% (Run records, section Model bench). Note that in 2:3 the model keeps the low-range comparator's delay and offset, although the high-range comparator decides there, and that those parameters hold the output decoupling at its 0.7 V value above 0.7 V.

The model's efficiency at 0.7 V and 300 uA is 54.6, 64.3 and 43.9% in the Model map, with the gate charge of the 2:3 switches in its 2:1 tables, and the efficiency is not part of the agreement row. Note that in the default mode at 300 uA and 0.45 to 0.5 V the model's ripple reaches 21.9 to 34.8 mV at the three corners, and two-code mode gives 12.0 to 17.9 mV there. The specification's ripple row is judged at 100 uA, where it is 9.3 to 11.4 mV on transistors. The model also holds the fine range's highest load: at 0.59 V and 300 uA from 1.62 V it gives a mean output 3.6, 2.2 and 4.9 mV from VREF with the tt, ss and ff parameters (own row `model_fine_heavy`, judged at ff_85C_1v98).

The model alone records what is too long for transistors. `make map` runs it over load (20 to 300 uA) and output (0.45 to 0.7 V in 2:1, 0.7 to 0.9 V in 2:3) at each corner, in the default mode, in two-code mode and held at code 15, and writes the maps into the Model map document. The ripple against load in the default mode:

![Ripple map, model](plots/model_ripple_map.png)

![Efficiency map, model](plots/model_efficiency_map.png)

The efficiency against the output at 100 and 300 uA shows where 2:3 takes over. At 0.7 V and 300 uA the 2:1 ratio is 8 to 12 points more efficient (54.6, 64.3 and 43.9% against 42.9, 53.9 and 36.3% at tt, ss and ff), so 2:3 pays only above the 2:1 stage's headroom. At 0.9 V and 300 uA the model gives 57.9, 69.4 and 47.0% in the default mode, against 67.8, 69.2 and 59.1% with code 15 held, because the calibrated code fires more often and each firing costs the gates' charge. On transistors the converter testbench gave 60.4, 68.8 and 53.1% there (section 2:3 ratio).

![Efficiency against output, both ratios, model](plots/model_efficiency_vout.png)

The ripple against load in two-code mode, where it regulates. In the coarse range (0.6 V and above) and in 2:3 code 0 alone carries about 100 to 300 uA when it fires on every cycle, so two-code mode regulates there only at the heavier loads and serves the fine range:

![Ripple map, model, two-code mode](plots/model_two_code_ripple_map.png)

![Efficiency map, model, two-code mode](plots/model_two_code_efficiency_map.png)

### Pulse density alone against the calibrated code

The main comparison of the reference paper ("A Variable Output Voltage Switched-Capacitor DC-DC Converter with Pulse Density and Width Modulation (PDWM) for 57% Ripple Reduction at Low Output Voltage", IEICE Transactions on Electronics, 2011, section on measured results) sets pulse density alone against PDWM. Here pulse density alone is code 15 held, in the model over load and output at tt_27C_1v80:

![Calibrated code against code 15, model](plots/model_widest_comparison.png)

The calibrated code lowers the ripple most at light load and low output (89% at 0.45 V and 20 uA, 65% at 0.5 V and 100 uA), and buys little at 300 uA in the fine range, where two-code mode takes over. The narrower pulses cost efficiency, because the comparator fires more often for the same charge. On transistors at 0.5 V and 100 uA (converter testbench in the CI run named under the table of rows, the last 0.8 us of the reset at code 15 against cycles 200 to 240 at the calibrated code) the efficiency is:

| Corner | Calibrated code | Efficiency at code 15 | Efficiency at the calibrated code |
|---|---|---|---|
| tt_27C_1v80 | 4 | 34.2% | 26.1% |
| ss_m20C_1v62 | 3 | 35.1% | 30.5% |
| ff_85C_1v98 | 3 | 24.5% | 18.2% |

## Pulse width

The delay generator's pulse width against code, from the pulse testbench on the extracted delay generator and bias in the CI run named under the table of rows, drawn by `scripts/plot_pulse.tcl` (`make plot-pulse` runs the testbench and draws it again):

![Pulse width against code](plots/pulse_width.png)

Fine code 0 is 0.71, 1.29 and 0.48 ns and coarse code 15 is 30.5, 48.0 and 22.5 ns at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98. Both ranges are monotonic at every corner. P1 cuts pulses longer than about 22 ns, so only the lower coarse codes act in the loop.

## Ripple against code

The model held at each fine code at 0.5 V and 100 uA (`make plot-ripple-code`). Codes too narrow to carry 100 uA let VOUT fall and are left out:

![Ripple against code](plots/ripple_code.png)

## Load step

A step of the load from 20 to 300 uA at 0.5 V, tt_27C_1v80, transistors with the comparator, the delay generator and the bias extracted and without mismatch (load testbench from `make operating-range` at revision 73b4984, drawn by `scripts/plot_load_step.tcl`, which `make plot-load-step` also runs). The first two firings after the step are at code 0, fast attack then takes the code to 8 and 12, and the output droops by 27.6 mV, lowest 2.7 cycles after the step. It is back at VREF 4.8 cycles after the step and the code stays at 12.

![Load step](plots/load_step.png)

## Noise

The noise of the firing threshold is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. Referred to VOUT it is 0.60, 0.50 and 0.69 mV rms at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98 (testbench `noise` in the CI run of revision ef41ee4, VREF 0.5 V, comparator extracted, phase generator and switch matrix from their schematics). For the first comparator, at 0.80, 1.08 and 0.96 mV, the input pair and the sample that the reset switches leave set it and the reference feed added little; the split has not been taken again for the present comparator. Six sigma of the worst case added to the worst ripple stays under the ripple row's 30 mV. The Noise estimate document gives the method and what it leaves out. The project's own row `threshold_noise` holds it to 2 mV in CI.

## VREF input

VREF is held inside the comparator on about 300 pF: 42 MIM units of 30 by 28.65 um with an lvt MOS capacitor of 35000 um2 drawn under them, and the gate of one input device. The MOS capacitor is only partly inverted at the low end of the range, so the capacitance at the pin rises with VREF. Together with the 10 kohm res_high_po feed of the testbenches it sets how fast VOUT can follow a change of VREF. When you step VREF, allow the settling time below before you expect VOUT at its new level.

| Figure | tt_27C_1v80 | ss_m20C_1v62 | ff_85C_1v98 | Unit |
|---|---|---|---|---|
| Capacitance at the VREF pin, 0.45 V | 293.7 | 292.2 | 292.3 | pF |
| Capacitance at the VREF pin, 0.5 V | 305.9 | 308.8 | 301.5 | pF |
| Capacitance at the VREF pin, 0.7 V | 332.5 | 341.7 | 323.5 | pF |
| Time constant, step from 0.5 to 0.58 V | 3.50 | 3.83 | 3.13 | us |
| Settling to within 1 mV, step from 0.5 to 0.58 V | 15.5 | 17.0 | 13.9 | us |
| Time constant, step from 0.5 to 0.42 V | 3.36 | 3.63 | 3.03 | us |
| Settling to within 1 mV, step from 0.5 to 0.42 V | 14.3 | 15.2 | 13.0 | us |

The tt and ff figures come from the testbench `vref_input` (`make vref-input` at revision 5cc657c) with the comparator extracted, clocked at 20 MHz and loaded by the phase generator and the switch matrix. The ss run of that target did not finish within signoff's 30 minutes on a loaded machine, so the ss column comes from the same testbench run alone at ss_m20C_1v62 (`signoff sim signoff/apusc.toml vref_input --corner ss_m20C_1v62`, with the comparator extracted from the layout of revision 5cc657c, which later revisions draw unchanged), which took 934 s; the bench's time-out is now 60 minutes. The capacitance is taken by `.ac` from the current into the pin at 10 kHz, with CK low. The time constant is the time from the step of the source until the pin has made 63.2% of its move, and the settling is the time until it stays within 1 mV of its final level, both read just before each clock edge, where the comparator samples VREF.

## Layout

The delay generator, its bias and the comparator are drawn with Magic from the PDK's device generators (`make layout`). Every testbench simulates them from their extraction, capacitance only, with the comparator's 80 MOS capacitor fingers merged into one device of the same charge. The phase generator and the switch matrix are simulated from their schematics with estimated wire loads.

![Delay generator layout](plots/delay_generator_layout.png)

![Bias layout](plots/bias_layout.png)

![Comparator layout](plots/comparator_layout.png)

The comparator's input pair is a common-centroid quad with dummies, its latch and reset devices are mirrored about the block's axis, and its VREF hold capacitor is a MIM array with the lvt MOS capacitor drawn under it. Without mismatch its extracted offset is 0.34, 0.16 and 0.59 mV at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98 (`signoff run signoff/comparator.toml` at revision 5cc657c), and with mismatch its sigma is 2.24 mV over 20 seeds at tt_27C_1v80, worst 6.27 mV (`make comparator-offset` at revision 73b4984).

| Block | Area | Extracted wiring |
|---|---|---|
| delay_generator | 4364 um2 | 258 fF |
| bias | 766 um2 | 24 fF |
| comparator | 51744 um2 | 5700 fF in all: 319 fF, and 5.38 pF from VREF to GND in the hold capacitor's plates and buses |

The areas and wiring come from each block's own configuration in the CI run named under the table of rows, which found each clean in DRC and matched in LVS. The split of the comparator's wiring into 319 fF and 5.38 pF comes from its extraction at revision 5cc657c, which later revisions draw unchanged.

The calibration logic goes through the stock OpenROAD flow on sky130hd (`make flow`), routed with no violation and timed at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) libraries with a 5% derate. LVS of the routed logic is not run, because the flow's `make lvs` fails as installed.

## Not met, and limits of this datasheet

- The PMOS-input comparator decides in 12.2 ns at ss_m20C_1v62 and VREF 0.9 V, against the 3 ns of the own row `comparator_delay_high` (pending). It meets 3 ns over the 2:1 range, 0.45 to 0.7 V, and the NMOS-input `comparator_high` decides the 2:3 range.
- The phase generator, the switch matrix, the high-range comparator and the comparator select are simulated from their schematics with estimated wire loads. They are not drawn.
- The whole-circuit testbenches place the comparator's switching point on the resolution testbench's ramp at 0.5 V within 0.0001 mV of a 0.05 ns step cap at tt_27C_1v80 and ss_m20C_1v62, and within 0.40 mV at ff_85C_1v98, which is two cycles of the ramp's 0.2 mV a cycle (row `decision_resolution`, 1 mV or less). A ripple figure still carries the spread of its firing pattern.
- The noise figures are estimates from `.noise` and no transient carries noise.
- LVS of the routed logic is not run.
- In the default mode at 0.5 V and 300 uA the transistors gave 31.6 and 30.7 mV of ripple at ss_m20C_1v62 and ff_85C_1v98 before the 2:3 stage, just over the 30 mV that the ripple row sets at 100 uA. Two-code mode stays within the 20 mV of its own row there (Modes, above).
- Two-code mode does not regulate below about 100 uA at 0.5 V.
- Fast attack is armed only by a quiet window (fewer than 4 firings) or a sparse one at code 0. After a short overload from a heavier load, the runs of four widen the code, and it comes back one step for each window with fewer than 7 firings (reasoned from the rules, not simulated).
- A change of RATIO while P2 is on may give VOUT a brief path to ground through S5, S2D and S6, because S5 and S6 turn off as S2D turns on. The ratio change testbench shows no dip below 0.69 V, but the overlap itself was not measured.
- The efficiency at 0.9 V and 300 uA meets 60% at tt_27C_1v80 by 0.4 points only.
- The run of `.ci/run` on a clean clone of revision c063bc3 passed, but took 47 minutes 33 seconds, over the 30 minutes that CI is allowed.
- `make model-params` at revision 053fa92 stopped at ss_m20C_1v62 on the 2:3 dump at 0.9 V, which decays with about 14 ns, slower than the bench's window allowed. The bench now reads such a dump from the window's end.
- With AUTO_RANGE high at 100 uA from 1.8 V the logic stays in 2:3 once it has stepped there, down to 0.45 V, because 2:3 code 0 never fires on fewer than 4 of 16 cycles at that load (logic testbench, model at tt_27C_1v80).
- Fast attack never starts in 2:3, so a load step in 2:3 is followed by runs of four alone. No load step in 2:3 was run.
- The testbench loads of the logic bench are chosen for the tt_27C_1v80 model parameters. CI runs the logic only with those.
