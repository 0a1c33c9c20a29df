* apusc comparator select, the low-range comparator in 2:1 and the high-range one in 2:3

.subckt comparator_select VDDC GND CK RATIO FIRE_NOW_LOW FIRE_NOW_HIGH FIRE_LOW FIRE_HIGH CK_LOW CK_HIGH FIRE_NOW FIRE

* ratio inverse
XMrat_n ratio_n RATIO GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ static input, minimum
XMrat_p ratio_n RATIO VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock of the low-range comparator, CK AND NOT RATIO
* The comparator that RATIO leaves out keeps its clock low, so it stays in reset and draws no current.
* RATIO moves on the clock's fall, while both clocks are low, so neither clock is cut short.
XMckl_n1 ckl_x CK ckl_m GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2, series pair twice the inverter's nfet
XMckl_n2 ckl_m ratio_n GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMckl_p1 ckl_x CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMckl_p2 ckl_x ratio_n VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMckl_in CK_LOW ckl_x GND GND sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 20 fF of comparator clock gates and wire, edges near those of the bench's buf_4
XMckl_ip CK_LOW ckl_x VDDC VDDC sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* clock of the high-range comparator, CK AND RATIO
XMckh_n1 ckh_x CK ckh_m GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter's nfet
XMckh_n2 ckh_m RATIO GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMckh_p1 ckh_x CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMckh_p2 ckh_x RATIO VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMckh_in CK_HIGH ckh_x GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 9 um of clock gates and 10 fF of wire; it toggles on every 2:3 cycle, so it is half the low-range clock's size
XMckh_ip CK_HIGH ckh_x VDDC VDDC sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* present decision, FIRE_NOW_LOW OR FIRE_NOW_HIGH
* Both are low while CK is low, and the comparator that is left out holds its output low, so an OR
* passes the working one's decision without a select.
XMfn_n1 fn_x FIRE_NOW_LOW GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR2, light load on each comparator's output inverter
XMfn_n2 fn_x FIRE_NOW_HIGH GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfn_p1 fn_y FIRE_NOW_LOW VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the width
XMfn_p2 fn_x FIRE_NOW_HIGH fn_y VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfn_in FIRE_NOW fn_x GND GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ drives the phase generator's clock gate, about 3 fF, and its wire
XMfn_ip FIRE_NOW fn_x VDDC VDDC sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78

* held decision, FIRE_LOW in 2:1 and FIRE_HIGH in 2:3
* The comparator that is left out holds its last decision, so the held output is selected. AOI22 of
* (FIRE_LOW, RATIO_N) and (FIRE_HIGH, RATIO), then an inverter.
XMfh_n1 fh_x FIRE_LOW fh_a GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pairs, FIRE goes only to the logic
XMfh_n2 fh_a ratio_n GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfh_n3 fh_x FIRE_HIGH fh_b GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfh_n4 fh_b RATIO GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfh_p1 fh_u FIRE_LOW VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfh_p2 fh_u ratio_n VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfh_p3 fh_x FIRE_HIGH fh_u VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfh_p4 fh_x RATIO fh_u VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfh_in FIRE fh_x GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives the logic's input buffer, as the comparator's own FIRE driver does
XMfh_ip FIRE fh_x VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* estimated wire loads
Cwire_ratio_n ratio_n GND 1f
Cwire_ckl_x ckl_x GND 1f
Cwire_ckh_x ckh_x GND 1f
Cwire_fn_x fn_x GND 1f
Cwire_fh_x fh_x GND 1f
Cwire_ck_low CK_LOW GND 10f $ route to the low-range comparator
Cwire_ck_high CK_HIGH GND 10f $ route to the high-range comparator
Cwire_fire_now_low FIRE_NOW_LOW GND 5f
Cwire_fire_now_high FIRE_NOW_HIGH GND 5f
.ends comparator_select
