* delay generator

.subckt delay_generator VDDC GND IN IBIAS CODE3 CODE2 CODE1 CODE0 RANGE OUT_N

* input diode, two units at half of IBIAS each
XDIODE0 IBIAS IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same 1 by 1 um unit as every leg, so each leg mirrors half of IBIAS
XDIODE1 IBIAS IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror gate decoupling
* The legs pass from triode to saturation when IN rises, and without this their gate charge lifts
* IBIAS by about 70 mV for the whole ramp. About 1.7 pF holds the kick near 6 mV.
XDEC0 GND IBIAS GND GND sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two 100 um2 gates, about 1.7 pF on the mirror gate
XDEC1 GND IBIAS GND GND sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* coarse legs, always on
XCOARSE0 TAIL IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three times IBIAS, so that coarse code 15 stays above 20 ns when fast and hot and P1 cuts fewer codes
XCOARSE1 TAIL IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCOARSE2 TAIL IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCOARSE3 TAIL IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCOARSE4 TAIL IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCOARSE5 TAIL IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fine legs, joined while RANGE is low
XRANGESW TAIL RANGE_B FINE GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length to keep its drop in series with the fine legs small
XFINE0 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 21 legs in all as before, 3.5 times the coarse current
XFINE1 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE2 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE3 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE4 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE5 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE6 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE7 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE8 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE9 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE10 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE11 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE12 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE13 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFINE14 FINE IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp precharge and discharge
XPRE RAMP IN VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small drains keep the fixed ramp capacitance, and so coarse code 0, low
XDIS RAMP IN TAIL GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* code inverters
XCODEP0 CODE_B0 CODE0 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drives only bank switch gates
XCODEN0 CODE_B0 CODE0 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCODEP1 CODE_B1 CODE1 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCODEN1 CODE_B1 CODE1 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCODEP2 CODE_B2 CODE2 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCODEN2 CODE_B2 CODE2 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCODEP3 CODE_B3 CODE3 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCODEN3 CODE_B3 CODE3 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRANGEP RANGE_B RANGE VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drives one switch gate
XRANGEN RANGE_B RANGE GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* capacitor bank, binary weighted units
* Transmission gates pass the whole ramp swing, which a lone PMOS would not near the trip point.
* Bits 1 to 3 scale their gates with the weight so that each bank lags the ramp alike. Bit 0 stays at
* minimum width to keep the fixed ramp capacitance low.
XSWN0 RAMP CODE0 BANK0 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeps the fixed ramp capacitance low
XSWP0 RAMP CODE_B0 BANK0 VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAP0_0 GND BANK0 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit, about 17 fF in inversion
XSWN1 RAMP CODE1 BANK1 GND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ widths scale with the weight from bit 1 on
XSWP1 RAMP CODE_B1 BANK1 VDDC sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XCAP1_0 GND BANK1 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP1_1 GND BANK1 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XSWN2 RAMP CODE2 BANK2 GND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSWP2 RAMP CODE_B2 BANK2 VDDC sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCAP2_0 GND BANK2 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP2_1 GND BANK2 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP2_2 GND BANK2 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP2_3 GND BANK2 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XSWN3 RAMP CODE3 BANK3 GND sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XSWP3 RAMP CODE_B3 BANK3 VDDC sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XCAP3_0 GND BANK3 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP3_1 GND BANK3 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP3_2 GND BANK3 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP3_3 GND BANK3 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP3_4 GND BANK3 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP3_5 GND BANK3 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP3_6 GND BANK3 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCAP3_7 GND BANK3 GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78

* threshold inverter, NMOS heavy so that it trips near a gate-source drop
XTHP DET RAMP VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow for a low trip point, at minimum length because the drawn DET and RAMP wiring made a 0.5 um pull-up hold fine code 0 at 2.3 ns when slow and cold
XTHN DET RAMP GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUFP DLY_N DET VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the slow edge before the NAND
XBUFN DLY_N DET GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pulse former
XNANDP1 OUT_N IN VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um devices drive the phase generator's pulse input
XNANDP2 OUT_N DLY_N VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNANDN1 OUT_N IN STACK GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNANDN2 STACK DLY_N GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends delay_generator
