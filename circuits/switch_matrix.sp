* apusc switch matrix

.subckt switch_matrix VIN GND VOUT P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G

* flying capacitors
* C1 sits between T1 and B1 and C2 between T2 and B2, each with its metal 3 bottom plate on the B node.
* P1 reaches no device here, because S2_G and PAR carry the charge phase of each ratio. It stays a
* port so that the phase generator keeps its pins.
XC1 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=223.45 l=223.45 $ 100 pF at 2 fF/um2 after the 0.15 um edge growth
XC2 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=223.45 l=223.45 $ 100 pF, bottom plate on B2 for the 2:3 ratio

* charge path, VIN to C1 to C2 in 2:1
* S2 and S7B are held off in 2:3, where S2D and S7 alone carry the series dump, so that the gates that
* switch on every 2:3 firing stay small.
XS1A T1 S1A_N VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.4 as=2.4 pd=20 ps=20 $ about 210 ohm at tt, tau near 12 ns with S2 for fine steps at low output
XS1B T1 S1B_N VIN VIN sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.2 as=4.2 pd=34 ps=34 $ coarse range only, S1A plus S1B about 100 ohm at ss for 300 uA at 0.7 V
XS2 T2 S2_G B1 GND sky130_fd_pr__nfet_01v8_lvt w=210 l=0.15 nf=21 ad=31.5 as=31.5 pd=231 ps=231 $ joins C1 to C2 near 0.8 V with body effect, 60 ohm at ss_m20C_1v62, 2:1 only
XS7 B2 S7_G GND GND sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.4 as=2.4 pd=18 ps=18 $ on in 2:1, and in 2:3 the dump to ground in series with S2D and S4, where S4 at VOUT sets the time constant
XS7B B2 S7B_G GND GND sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=14 ad=21.6 as=21.6 pd=158 ps=158 $ 2:1 only, with S7 the 160 um that keeps the 2:1 charge tau at ss under 8 ns; 64 um gave 8.05 ns

* dump path, both capacitors across VOUT in 2:1
* S4 sits in an isolated p-well on VOUT, in a deep n-well on VIN, because it conducts at VOUT in both
* ratios. With its body on ground it is nearly off at 0.9 V when slow and cold, and the 2:3 dump then
* moved 4.9 pC a cycle instead of 26 pC.
XS4 VOUT P2 T1 VOUT sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=18 as=18 pd=132 ps=132 $ 30 ohm at ss with T1 near 0.75 V and the body on ground, less on VOUT; 72 um cut the 2:3 charge at ss and 0.9 V by 17%
XS5 VOUT S56_G T2 GND sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=12 as=12 pd=88 ps=88 $ 45 ohm at ss, C2 alone on this path
XS6 B1 S56_G GND GND sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.4 as=5.4 pd=40 ps=40 $ 25 ohm at ss, source at ground so standard threshold is enough

* 2:3 dump, C2 and C1 in series from GND to VOUT through S7, S2D and S4
XS2D T2 S2D_G B1 GND sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=3 ad=4.8 as=4.8 pd=35 ps=35 $ T2 to B1 with B1 near 0.2 to 0.45 V; S4 at VOUT sets this dump's time constant, so 32 um and S7 at 16 um cost 3% of the charge at ss against S2 and S7 whole

* parallel charge of 2:3, both capacitors between VIN and VOUT
* S8 and S10 conduct at VOUT, 0.7 to 0.9 V. At ss_m20C_1v62 and 0.9 V nfet_01v8_lvt gives 81 kohm um
* and pfet_01v8_lvt 23 kohm um, at 0.7 V the nfet 3.3 kohm um, so each is a transmission gate of both.
* pfet_01v8 gives 2.9 Mohm um there and is not used. Every n-well is on VIN, because B1 rises above VOUT
* while C2 charges in 2:1.
XS8N B2 PAR VOUT GND sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=3 as=3 pd=22 ps=22 $ carries S8 at 0.7 V, about 165 ohm at ss there; at 0.9 V the pfet half carries it
XS8P B2 PAR_N VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=9 as=9 pd=66 ps=66 $ about 380 ohm at ss and 0.9 V, 2:3 charge tau near 53 ns
XS9 T1 PAR_N T2 VIN sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=5 ad=9.6 as=9.6 pd=69 ps=69 $ about 110 ohm at ss with both nodes 1.35 V or more, small beside S8
XS10N B1 PAR VOUT GND sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=3 as=3 pd=22 ps=22 $ as S8N, C1 alone on this path
XS10P B1 PAR_N VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=9 as=9 pd=66 ps=66 $ as S8P

* estimated wire loads
Cwire_b1 B1 GND 0.7p $ C1 bottom plate, 50000 um2 of metal 3 at 12.4 aF/um2 plus edge
Cwire_b2 B2 GND 0.7p $ C2 bottom plate, the same metal 3 as C1
Cwire_t1 T1 GND 60f
Cwire_t2 T2 GND 60f
Cwire_vout VOUT GND 80f
.ends switch_matrix
