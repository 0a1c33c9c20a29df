* apusc phase generator and switch drivers

.subckt nonoverlap VDDC GND CK FIRE_NOW EVERY_CYCLE PW_N RANGE P1 P2 S1A_N S1B_N

* gate the clock with the present decision, or pass it while every cycle fires
* FIRE_NOW is already low while CK is low. CK is still in the gate so that P1 ends at the clock's fall
* even if the comparator output lags. ENB = NOT(CK AND (FIRE_NOW OR EVERY_CYCLE)).
XMen_n1 enb CK en_x GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum gate, light load on FIRE_NOW
XMen_n2 en_x FIRE_NOW GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMen_n3 en_x EVERY_CYCLE GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same as the FIRE_NOW leg, so P1 starts alike in both modes
XMen_p1 enb CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_p2 enb FIRE_NOW en_y VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unchanged, so FIRE_NOW sees the load it had
XMen_p3 en_y EVERY_CYCLE VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds ENB high while CK is high, CK's PMOS makes every rising edge
XMeni_n en enb GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMeni_p en enb VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* P1 request, held off until P2 is seen low
* The NOR's stacked PMOS puts its threshold on P2 low, near 0.6 V, so S4 to S6 are nearly off first.
XMp1r_n1 p1req enb GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ NOR of ENB and P2
XMp1r_n2 p1req P2 GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp1r_p1 p1r_x enb VDDC VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ stacked pair, twice the width
XMp1r_p2 p1req P2 p1r_x VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78

* P1 driver, taper about 4
XMp1a_n p1a p1req GND GND sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4x the NOR
XMp1a_p p1a p1req VDDC VDDC sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMp1b_n P1 p1a GND GND sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.8 as=1.8 pd=14.6 ps=14.6 $ drives 300 fF of S2 gate in about 0.3 ns
XMp1b_p P1 p1a VDDC VDDC sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.6 as=3.6 pd=28 ps=28

* P2 request, held off until P1, S1A_N and S1B_N are seen off
XMp2x_n1 p2x en GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ NOR of EN and P1
XMp2x_n2 p2x P1 GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp2x_p1 p2x_y en VDDC VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMp2x_p2 p2x P1 p2x_y VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
* The NAND3's series NMOS puts its threshold near 1 V, where S1 is already off.
XMp2r_n1 p2req p2x p2r_a GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ NAND3, three in series
XMp2r_n2 p2r_a S1A_N p2r_b GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMp2r_n3 p2r_b S1B_N GND GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMp2r_p1 p2req p2x VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2r_p2 p2req S1A_N VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2r_p3 p2req S1B_N VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P2 driver, three stages, taper about 3.5
XMp2a_n p2a p2req GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMp2a_p p2a p2req VDDC VDDC sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp2b_n p2b p2a GND GND sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMp2b_p p2b p2a VDDC VDDC sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.5 as=1.5 pd=12.6 ps=12.6
XMp2c_n P2 p2b GND GND sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.4 as=2.4 pd=19.2 ps=19.2 $ drives about 400 fF of S4, S5 and S6 gates
XMp2c_p P2 p2b VDDC VDDC sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.4 as=5.4 pd=40 ps=40

* pulse into the S1 gates, only while P1 is high
XMpwl_n pwl PW_N GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ light load on the pulse former
XMpwl_p pwl PW_N VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa_n1 s1a_x P1 s1a_m GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ NAND2 of P1 and the pulse
XMsa_n2 s1a_m pwl GND GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMsa_p1 s1a_x P1 VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa_p2 s1a_x pwl VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa_a_n s1a_y s1a_x GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa_a_p s1a_y s1a_x VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsa_b_n S1A_N s1a_y GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF of S1A gate
XMsa_b_p S1A_N s1a_y VDDC VDDC sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* coarse segment, also gated by RANGE
* S1B_N stays high in the fine range.
XMsb_n1 s1b_x P1 s1b_m GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 of P1, the pulse and RANGE
XMsb_n2 s1b_m pwl s1b_k GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsb_n3 s1b_k RANGE GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsb_p1 s1b_x P1 VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb_p2 s1b_x pwl VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb_p3 s1b_x RANGE VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb_a_n s1b_y s1b_x GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMsb_a_p s1b_y s1b_x VDDC VDDC sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsb_b_n S1B_N s1b_y GND GND sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 70 fF of S1B gate
XMsb_b_p S1B_N s1b_y VDDC VDDC sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.5 as=1.5 pd=12.6 ps=12.6

* estimated wire loads
Cwire_enb enb GND 1f
Cwire_en en GND 1f
Cwire_p1req p1req GND 1f
Cwire_p1a p1a GND 2f
Cwire_p2x p2x GND 1f
Cwire_p2req p2req GND 1f
Cwire_p2a p2a GND 1f
Cwire_p2b p2b GND 2f
Cwire_pwl pwl GND 1f
Cwire_s1a_x s1a_x GND 1f
Cwire_s1a_y s1a_y GND 1f
Cwire_s1b_x s1b_x GND 1f
Cwire_s1b_y s1b_y GND 1f
Cwire_p1 P1 GND 30f $ route to S2 and the delay generator
Cwire_p2 P2 GND 30f $ route to S4, S5 and S6
Cwire_s1a S1A_N GND 15f
Cwire_s1b S1B_N GND 15f
.ends nonoverlap
