* apusc phase generator and switch drivers

.subckt nonoverlap VDDC GND CK FIRE_NOW EVERY_CYCLE PW_N RANGE RATIO P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G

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

* ratio select
XMrat_n ratio_n RATIO GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ static input
XMrat_p ratio_n RATIO VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P2 group seen off beyond P2 itself
* BUSY2_N = NOT(S56_G OR (RATIO AND (S2D_G OR S7_G))). S2D and S7 belong to P2 only in 2:3, and S7 is
* on all the time in 2:1, so RATIO masks both. The PMOS stacks put the threshold near 0.6 V or lower.
XMb2_n1 busy2_n S56_G GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMb2_n2 busy2_n RATIO b2_r GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ series pair, twice the width
XMb2_n3 b2_r S2D_G GND GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMb2_n4 b2_r S7_G GND GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMb2_p1 b2_u S56_G VDDC VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMb2_p2 busy2_n RATIO b2_u VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMb2_p3 b2_v S2D_G b2_u VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMb2_p4 busy2_n S7_G b2_v VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMb2i_n busy2 busy2_n GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2i_p busy2 busy2_n VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P1 request, held off until P2 and the rest of the P2 group are seen low
* The NOR's stacked PMOS puts its threshold on P2 low, near 0.6 V, so S4 is nearly off first.
XMp1r_n1 p1req enb GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ NOR of ENB, P2 and BUSY2
XMp1r_n2 p1req P2 GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp1r_n3 p1req busy2 GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp1r_p1 p1r_x enb VDDC VDDC sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ stack of three, three times the width
XMp1r_p2 p1r_y P2 p1r_x VDDC sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38
XMp1r_p3 p1req busy2 p1r_y VDDC sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ latest input next to the output

* P1 driver
XMp1a_n p1a p1req GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ also drives the S2 gate's NOR
XMp1a_p p1a p1req VDDC VDDC sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp1b_n P1 p1a GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 50 fF of logic gates and wire, since S2 has a driver of its own
XMp1b_p P1 p1a VDDC VDDC sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=10.6 ps=10.6

* P1 group seen off beyond P1 and S1
* BUSY1_N = NOT(PAR OR (RATIO_N AND S2_G)). S2 belongs to P1 only in 2:1, and PAR is held low there.
XMb1_n1 busy1_n PAR GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMb1_n2 busy1_n ratio_n b1_r GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ series pair, twice the width
XMb1_n3 b1_r S2_G GND GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMb1_p1 b1_u PAR VDDC VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMb1_p2 busy1_n ratio_n b1_u VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMb1_p3 busy1_n S2_G b1_u VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMb1i_n busy1 busy1_n GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1i_p busy1 busy1_n VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P2 request, held off until P1, S1A_N, S1B_N and the rest of the P1 group are seen off
XMp2x_n1 p2x en GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ NOR of EN, P1 and BUSY1
XMp2x_n2 p2x P1 GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp2x_n3 p2x busy1 GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp2x_p1 p2x_y en VDDC VDDC sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ stack of three, three times the width
XMp2x_p2 p2x_z P1 p2x_y VDDC sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38
XMp2x_p3 p2x busy1 p2x_z VDDC sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38
* The NAND4's series NMOS puts its threshold near 1 V or above, where S1 and the pfet halves of S8 to
* S10 are already off.
XMp2r_n1 p2req p2x p2r_a GND sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ NAND4, four in series, widened from the NAND3's 1.3
XMp2r_n2 p2r_a S1A_N p2r_b GND sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98
XMp2r_n3 p2r_b S1B_N p2r_c GND sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98
XMp2r_n4 p2r_c PAR_N GND GND sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98
XMp2r_p1 p2req p2x VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2r_p2 p2req S1A_N VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2r_p3 p2req S1B_N VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2r_p4 p2req PAR_N VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P2 driver, three stages, taper about 3.5
XMp2a_n p2a p2req GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMp2a_p p2a p2req VDDC VDDC sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp2b_n p2b p2a GND GND sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMp2b_p p2b p2a VDDC VDDC sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.5 as=1.5 pd=12.6 ps=12.6
XMp2c_n P2 p2b GND GND sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.4 as=2.4 pd=19.2 ps=19.2 $ drives about 400 fF of S4, S5 and S6 gates
XMp2c_p P2 p2b VDDC VDDC sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.4 as=5.4 pd=40 ps=40

* S2 gate, P1 in 2:1 and held low in 2:3
* Every new gate is taken from inside the P1 or P2 driver, so it follows that output by
* about two stages. NOR of p1a and RATIO.
XMs2g_n1 s2g_a p1a GND GND sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ as one branch of the OAI22 that served both ratios
XMs2g_n2 s2g_a RATIO GND GND sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMs2g_p1 s2g_u p1a VDDC VDDC sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMs2g_p2 s2g_a RATIO s2g_u VDDC sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMs2g_b_n s2g_b s2g_a GND GND sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 4
XMs2g_b_p s2g_b s2g_a VDDC VDDC sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMs2g_c_n S2_G s2g_b GND GND sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.8 as=1.8 pd=14.6 ps=14.6 $ load assumed 300 fF, S2 210 um lvt
XMs2g_c_p S2_G s2g_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.6 as=3.6 pd=28 ps=28

* S2D gate, P2 in 2:3 and held low in 2:1
XMs2d_n1 s2d_a p2b GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ NOR of p2b and RATIO_N
XMs2d_n2 s2d_a ratio_n GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMs2d_p1 s2d_u ratio_n VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2d_p2 s2d_a p2b s2d_u VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2d_b_n s2d_b s2d_a GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2d_b_p s2d_b s2d_a VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2d_c_n S2D_G s2d_b GND GND sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load assumed 100 fF, S2D 32 um lvt and its wire
XMs2d_c_p S2D_G s2d_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* S5 and S6 gates, P2 in 2:1 and held low in 2:3
XMs56_n1 s56_a p2b GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ NOR of p2b and RATIO
XMs56_n2 s56_a RATIO GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMs56_p1 s56_u RATIO VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs56_p2 s56_a p2b s56_u VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs56_b_n s56_b s56_a GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper 4
XMs56_b_p s56_b s56_a VDDC VDDC sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs56_c_n S56_G s56_b GND GND sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=10.6 ps=10.6 $ load assumed 200 fF, S5 80 um lvt and S6 36 um
XMs56_c_p S56_G s56_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.4 as=2.4 pd=19.2 ps=19.2

* S7 gate, high in 2:1 and P2 in 2:3
XMs7_n1 s7_a RATIO s7_m GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of p2b and RATIO
XMs7_n2 s7_m p2b GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs7_p1 s7_a RATIO VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs7_p2 s7_a p2b VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs7_b_n s7_b s7_a GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs7_b_p s7_b s7_a VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs7_c_n S7_G s7_b GND GND sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load assumed 70 fF, S7 16 um nfet and its wire
XMs7_c_p S7_G s7_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* S7B gate, high in 2:1 and low in 2:3
* It follows RATIO alone, which moves at the clock's fall, two clock phases before the next firing can
* join B2 to VOUT, so a slow edge is enough.
XMs7b_a_n s7b_a ratio_n GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMs7b_a_p s7b_a ratio_n VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs7b_n S7B_G s7b_a GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 300 fF of S7B gate, static within a ratio
XMs7b_p S7B_G s7b_a VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2:3 charge switches, during P1 in 2:3 only
* PAR_N is one stage ahead of PAR, which only moves the pfet and nfet halves of S8 and S10 apart by a
* stage. The P2 request waits for both.
XMpar_n1 par_x p1req par_m GND sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ NAND of p1req and RATIO, into both chains
XMpar_n2 par_m RATIO GND GND sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMpar_p1 par_x p1req VDDC VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMpar_p2 par_x RATIO VDDC VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMparn_b_n parn_b par_x GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper 4
XMparn_b_p parn_b par_x VDDC VDDC sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.35 as=1.35 pd=11.7 ps=11.7
XMparn_c_n PAR_N parn_b GND GND sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.4 as=2.4 pd=19.2 ps=19.2 $ load assumed 400 fF, pfet halves of S8 and S10 near 100 um each and S9 near 60 um
XMparn_c_p PAR_N parn_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.4 as=5.4 pd=40 ps=40
XMpar_a_n par_a par_x GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMpar_a_p par_a par_x VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpar_b_n par_b par_a GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpar_b_p par_b par_a VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpar_c_n PAR par_b GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load assumed 100 fF, nfet halves of S8 and S10 at 20 um each
XMpar_c_p PAR par_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=10.6 ps=10.6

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
Cwire_ratio_n ratio_n GND 1f
Cwire_busy2_n busy2_n GND 1f
Cwire_busy2 busy2 GND 1f
Cwire_busy1_n busy1_n GND 1f
Cwire_busy1 busy1 GND 1f
Cwire_s2g_a s2g_a GND 1f
Cwire_s2g_b s2g_b GND 2f
Cwire_s2d_a s2d_a GND 1f
Cwire_s2d_b s2d_b GND 2f
Cwire_s56_a s56_a GND 1f
Cwire_s56_b s56_b GND 2f
Cwire_s7_a s7_a GND 1f
Cwire_s7_b s7_b GND 2f
Cwire_s7b_a s7b_a GND 1f
Cwire_par_x par_x GND 1f
Cwire_parn_b parn_b GND 2f
Cwire_par_a par_a GND 1f
Cwire_par_b par_b GND 2f
Cwire_p1 P1 GND 30f $ route to the delay generator
Cwire_p2 P2 GND 30f $ route to S4, S5 and S6
Cwire_s2_g S2_G GND 30f
Cwire_s56_g S56_G GND 30f
Cwire_s7_g S7_G GND 30f
Cwire_s2d_g S2D_G GND 30f
Cwire_s7b_g S7B_G GND 30f
Cwire_par PAR GND 30f
Cwire_par_n PAR_N GND 30f
Cwire_s1a S1A_N GND 15f
Cwire_s1b S1B_N GND 15f
.ends nonoverlap
