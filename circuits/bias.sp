* delay generator bias

.subckt bias VDDC GND IBIAS

* reference branch
* The current is (VDDC - VSG)/R, so it follows VDDC as the ramp swing does. A single branch has no zero-current state, so no start-up circuit is needed.
XDIODE0 REF REF VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long device, matched to the output mirror
XDIODE1 REF REF VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRES0 REF R1 GND sky130_fd_pr__res_high_po_0p35 l=60 $ three segments, about 160 kohm and 3.3 uA at tt
XRES1 R1 R2 GND sky130_fd_pr__res_high_po_0p35 l=60
XRES2 R2 GND GND sky130_fd_pr__res_high_po_0p35 l=60

* output mirror, one to one
XOUT0 IBIAS REF VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same units as the diode, one to one
XOUT1 IBIAS REF VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
