apusc bias start-up bench
.include ../circuits/bias.sp
.include ../circuits/delay_generator.sp

.param ramp_start=0.1u ramp_time=1u stop=6u

* ramp the controller supply from 0 V through metal
Vsupply supply 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
RVDDC supply VDDC sky130_fd_pr__res_generic_m4 w=1 l=20
Vdrive DRIVE 0 {vdd}

* hold the delay generator idle, as it is before the first firing
Vlow low_raw 0 0
XBIN low_raw 0 0 DRIVE DRIVE IN sky130_fd_sc_hd__buf_2
XB3 low_raw 0 0 DRIVE DRIVE CODE3 sky130_fd_sc_hd__buf_1
XB2 low_raw 0 0 DRIVE DRIVE CODE2 sky130_fd_sc_hd__buf_1
XB1 low_raw 0 0 DRIVE DRIVE CODE1 sky130_fd_sc_hd__buf_1
XB0 low_raw 0 0 DRIVE DRIVE CODE0 sky130_fd_sc_hd__buf_1
XBR low_raw 0 0 DRIVE DRIVE RANGE sky130_fd_sc_hd__buf_1

* bias and its load, with the bias current brought out through an ammeter
XBIAS VDDC 0 IBIAS_OUT bias
Vibias IBIAS_OUT IBIAS 0
XDLY VDDC 0 IN IBIAS CODE3 CODE2 CODE1 CODE0 RANGE OUT_N delay_generator
XLOAD OUT_N 0 0 VDDC VDDC PWL sky130_fd_sc_hd__inv_1

.csparam ramp_start_value={ramp_start} ramp_time_value={ramp_time} stop_value={stop}

.control
save i(Vibias) v(VDDC)
tran 1n $&stop_value

* write the bias current on a 1 ns grid
let ibias = i(Vibias)
let vddc = v(VDDC)
linearize ibias vddc
set wr_singlescale
set wr_vecnames
wrdata startup.dat ibias vddc
echo "ramp_start = $&ramp_start_value" > startup.meta
echo "ramp_time = $&ramp_time_value" >> startup.meta
.endc
.end
