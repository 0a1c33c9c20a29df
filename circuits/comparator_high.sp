* Clocked comparator, NMOS input

.subckt comparator_high VDDC GND CK VREF VOUT FIRE_NOW FIRE

* Delay the release of the integration nodes
* The tail turns on at the rising CK edge while X_FIRE and X_SKIP are still held at VDDC, so the
* charge that the pair's channel and the falling tail node take at turn-on comes from the supply
* and not from the integration. Only CK_B falling and CK_D rising start anything.
XMDP1 CK_B CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, sets the precharge in the half cycle with CK low
XMDN1 CK_B CK GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, lets the precharge go
XMDP2 CK_D CK_B VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um against the two precharge gates
XMDN2 CK_D CK_B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its edge starts nothing

* Tail switch
XMT TAIL CK GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a switch at minimum length, 4 um left 1.03 ns at ss_m20C_1v62 and 0.7 V, so it was not widened

* Input pair
* VREF is on the X_FIRE side, so X_FIRE falls first and OUT_FIRE is pulled down when VOUT is below
* VREF. The pair is lvt although the standard nfet matches better (3.36 against 5.46 mV um): a
* standard pair of the first size, 40 um, took 2.54 ns at ss_m20C_1v62 and VREF 0.7 V, near its threshold,
* against 1.03 ns, and at that size both gave an offset sigma near 1 mV over six seeds.
* The precharge refills the pair's channel and drains on every clock, which made the 40 um pair
* draw 18.9 uW at 0.9 V, so the pair was narrowed against the offset budget.
XM1 X_FIRE VREF TAIL GND sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 um2 each, about 2.2 mV of pair sigma
XM2 X_SKIP VOUT TAIL GND sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Cross-coupled latch
XM3 OUT_FIRE OUT_SKIP X_FIRE GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um wide for matching, minimum length for regeneration
XM4 OUT_SKIP OUT_FIRE X_SKIP GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 OUT_FIRE OUT_SKIP VDDC VDDC sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um wide for matching
XM6 OUT_SKIP OUT_FIRE VDDC VDDC sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Precharge switches, all four nodes at VDDC while CK is low
XMR1 X_FIRE CK_D VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ four times minimum width, their threshold spread sets when each node is let go
XMR2 X_SKIP CK_D VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
XMR3 OUT_FIRE CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
XMR4 OUT_SKIP CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52

* Sense both outputs with equal inverters whose trip point sits below the losing output's dip
* Both outputs fall together before the latch parts them, and the loser came down to 1.20 V at
* ss_m20C_1v62 and VREF 0.9 V. The pull-down is twice the pull-up to keep the trip point well below
* that. The fire side drives FIRE_NOW and the latch's set input directly, which keeps the decision
* one inverter from the latch.
XMI1P FIRE_NOW OUT_FIRE VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the phase generator's clock gate and its wire
XMI1N FIRE_NOW OUT_FIRE GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, trip point below the loser's dip
XMI2P CLEAR OUT_SKIP VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N CLEAR OUT_SKIP GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NOR latch, Q = NOR(CLEAR, Q_B) and Q_B = NOR(FIRE_NOW, Q)
XMQP1 QP1 CLEAR VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ near minimum, FIRE goes only to the logic
XMQP2 Q Q_B QP1 VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQN1 Q CLEAR GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN2 Q Q_B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP1 BP1 FIRE_NOW VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP2 Q_B Q BP1 VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN1 Q_B FIRE_NOW GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN2 Q_B Q GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drive FIRE
XMFP FIRE Q_B VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the logic's input buffer
XMFN FIRE Q_B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparator_high
