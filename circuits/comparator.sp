* Clocked comparator

.subckt comparator VDDC GND CK VREF VOUT FIRE_NOW FIRE

* Invert the clock for the tail and the reset switches
XMCKP CK_B CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 to 1 for equal edges; twice this gained 0.05 ns with the 24 um tail
XMCKN CK_B CK GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Delay the release of the integration nodes
* The tail turns on first while X_FIRE and X_SKIP are still held low, so the channel charge that the
* input pair draws from its drains at turn-on goes to ground and not into the integration.
* The two edges that release X_FIRE and X_SKIP (CK_D1 rising, then CK_BD falling) are 1 um wide:
* at minimum width they took 0.65 ns behind the tail at ss_m20C_1v62 against the drawn wiring, 0.3 ns
* longer than the turn-on charge needs.
XMDP1 CK_D1 CK_B VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um against the wiring of CK_D1
XMDN1 CK_D1 CK_B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its edge starts nothing
XMDP2 CK_BD CK_D1 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, resets the nodes in the half cycle with CK low
XMDN2 CK_BD CK_D1 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, lets the reset switches go

* Tail switch
* The tail is a switch, so its drop sets how far the pair's source sits below VDDC. At 8 um the drawn
* comparator took 4.0 ns at ss_m20C_1v62 and VREF 0.7 V; 24 um gives about 0.6 ns of that back and
* leaves the kick unchanged, since the kick comes from the pair's channel charge.
XMT TAIL CK_B VDDC VDDC sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24 um, drawn as two halves of 12 um

* Input pair
* The latch and reset devices add their offset divided by the gain of the integration, so the pair
* is made wide for a high gm / ID as well as large for its own matching.
XM1 X_FIRE VOUT TAIL VDDC sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 um2 each, 1.7 mV of pair sigma from 10.89 mV um
XM2 X_SKIP VREF TAIL VDDC sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Cross-coupled latch
* The p pair is lvt so that the outputs start to rise sooner: its source sits on X at about 0.7 V with
* its body on VDDC, so a standard device's threshold is raised by the body effect and X must climb
* further before the outputs move. lvt at its least length of 0.35 um took 0.28 ns off the drawn
* comparator's 2.97 ns at ss_m20C_1v62 and VREF 0.7 V.
XM3 OUT_FIRE OUT_SKIP X_FIRE VDDC sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at its least length for an early start, 4 um wide for matching
XM4 OUT_SKIP OUT_FIRE X_SKIP VDDC sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 OUT_FIRE OUT_SKIP GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length for fast regeneration, 4 um wide for matching
XM6 OUT_SKIP OUT_FIRE GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reset switches, all four nodes low while CK is low
XMR1 X_FIRE CK_BD GND GND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ four times minimum width, their threshold spread sets when each node is let go
XMR2 X_SKIP CK_BD GND GND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
XMR3 OUT_FIRE CK_B GND GND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
XMR4 OUT_SKIP CK_B GND GND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52

* Sense both outputs with equal inverters whose trip point sits above the losing output's peak
* The losing output rises with the common mode to at most about 0.73 V (ff_85C_1v98, 2 mV), and a
* pull-down of 0.84 um against a 1 um pull-up holds that inverter's output above 1.87 V. The former
* 0.42 by 0.5 um pull-down put the trip point higher but took 0.6 ns to pull FIRE_B down through
* its drawn wiring at ss_m20C_1v62.
XMI1P FIRE_B OUT_FIRE VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, light on the latch output
XMI1N FIRE_B OUT_FIRE GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.84 um, trip point above the loser's peak
XMI2P SKIP_B OUT_SKIP VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N SKIP_B OUT_SKIP GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Drive FIRE_NOW
XMD1P FIRE_NOW FIRE_B VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the phase generator's clock gate and its wire
XMD1N FIRE_NOW FIRE_B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer the set and clear inputs of the latch
XMS1P SET FIRE_B VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, drives only the latch inputs
XMS1N SET FIRE_B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2P CLEAR SKIP_B VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2N CLEAR SKIP_B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR latch, Q = NOR(CLEAR, Q_B) and Q_B = NOR(SET, Q)
XMQP1 QP1 CLEAR VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ near minimum, FIRE goes only to the logic
XMQP2 Q Q_B QP1 VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQN1 Q CLEAR GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN2 Q Q_B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP1 BP1 SET VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP2 Q_B Q BP1 VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN1 Q_B SET GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN2 Q_B Q GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drive FIRE
XMFP FIRE Q_B VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the logic's input buffer
XMFN FIRE Q_B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reference hold capacitor
* The input pair's channel forms at every clock rise and draws its charge from VREF. With the 80 um2
* pair, 137 pF let VREF kick by 3.8 mV at ff_85C_1v98, so the MIM and the lvt MOS capacitor under it
* are both grown to about 300 pF.
* The kit's MIM generator stops at 30 um a side, so the 190 by 190 um plate is drawn as 42 units of
* the same total area, metal 3 bottom plate on GND. The model ignores mult, so each unit is its own
* instance. The MOS capacitor is drawn as 80 fingers of 87.5 um, the same 35000 um2 as 700 of 10 um
* and within 0.5% of its capacitance from 0.45 to 0.9 V at tt, in far fewer devices to simulate.
XCREF1 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65 $ 42 units, about 72 pF
XCREF2 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF3 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF4 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF5 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF6 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF7 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF8 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF9 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF10 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF11 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF12 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF13 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF14 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF15 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF16 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF17 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF18 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF19 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF20 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF21 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF22 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF23 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF24 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF25 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF26 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF27 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF28 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF29 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF30 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF31 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF32 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF33 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF34 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF35 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF36 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF37 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF38 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF39 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF40 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF41 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREF42 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=28.65
XCREFMOS GND VREF GND GND sky130_fd_pr__nfet_01v8_lvt w=87.5 l=5 m=80 mult=80 ad=25.4 as=25.4 pd=175.6 ps=175.6 $ inverted from 0.45 to 0.9 V

.ends comparator
