* apusc switch matrix

.subckt switch_matrix VIN GND VOUT P1 P2 S1A_N S1B_N

* flying capacitors
* C1 sits between T1 and B1, with its metal 3 bottom plate on B1. C2 sits between T2 and ground.
XC1 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=223.45 l=223.45 $ 100 pF at 2 fF/um2 after the 0.15 um edge growth
XC2 T2 GND sky130_fd_pr__cap_mim_m3_1 w=223.45 l=223.45 $ 100 pF, bottom plate grounded

* charge path, VIN to C1 to C2
XS1A T1 S1A_N VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.4 as=2.4 pd=20 ps=20 $ about 210 ohm at tt, tau near 12 ns with S2 for fine steps at low output
XS1B T1 S1B_N VIN VIN sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.2 as=4.2 pd=34 ps=34 $ coarse range only, S1A plus S1B about 100 ohm at ss for 300 uA at 0.7 V
XS2 T2 P1 B1 GND sky130_fd_pr__nfet_01v8_lvt w=210 l=0.15 nf=21 ad=31.5 as=31.5 pd=231 ps=231 $ joins C1 to C2 near 0.8 V with body effect, 60 ohm at ss_m20C_1v62

* dump path, both capacitors across VOUT
XS4 VOUT P2 T1 GND sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=18 as=18 pd=132 ps=132 $ 30 ohm at ss with T1 near 0.75 V
XS5 VOUT P2 T2 GND sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=12 as=12 pd=88 ps=88 $ 45 ohm at ss, C2 alone on this path
XS6 B1 P2 GND GND sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.4 as=5.4 pd=40 ps=40 $ 25 ohm at ss, source at ground so standard threshold is enough

* estimated wire loads
Cwire_b1 B1 GND 0.7p $ C1 bottom plate, 50000 um2 of metal 3 at 12.4 aF/um2 plus edge
Cwire_t1 T1 GND 60f
Cwire_t2 T2 GND 60f
Cwire_vout VOUT GND 80f
.ends switch_matrix
