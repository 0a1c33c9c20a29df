apusc charge per firing over the codes of one range
.include ../circuits/bias.sp
.include ../circuits/delay_generator.sp
.include ../circuits/nonoverlap.sp
.include ../circuits/switch_matrix.sp
.include bench_parts.sp

.param vref=0.5 range=0 ratio=0 decision=1.5n
.param period=50n first=10n edge=0.3n
.param idle=2 settle=1

* the code counts up by one a cycle from the first measured firing
* Each bit is a pulse train, so the code runs 0 to 15 and every change lands 5 ns after the
* clock's fall, while P1 is low, as the logic moves it.
.param start={idle+settle}
.param step0={first+(start+0.5)*period+5n}
.param stop={first+(start+16)*period}

* supplies through metal
Vsupply supply 0 {vdd}
Rvin supply VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vcontrol control 0 {vdd}
Rvddc control VDDC sky130_fd_pr__res_generic_m4 w=1 l=20
Vlogic VLOG 0 {vdd}

* clock, then a decision that fires in every cycle after the idle ones
* FIRE_NOW rises a comparator delay after CK and falls with CK, as the StrongARM's reset does.
Vclock clock_raw 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4
Vfire fire_raw 0 pulse(0 {vdd} {first+idle*period+decision} {edge} {edge} {period/2-decision-edge} {period})
XFIRE fire_raw 0 0 VLOG VLOG FIRE_NOW sky130_fd_sc_hd__buf_2

* code and range from the logic's buffers
Vcode0 code0_raw 0 pulse(0 {vdd} {step0} {edge} {edge} {period-edge} {2*period})
Vcode1 code1_raw 0 pulse(0 {vdd} {step0+period} {edge} {edge} {2*period-edge} {4*period})
Vcode2 code2_raw 0 pulse(0 {vdd} {step0+3*period} {edge} {edge} {4*period-edge} {8*period})
Vcode3 code3_raw 0 pulse(0 {vdd} {step0+7*period} {edge} {edge} {8*period-edge} {16*period})
Vrange range_raw 0 {range*vdd}
XB3 code3_raw 0 0 VLOG VLOG CODE3 sky130_fd_sc_hd__buf_2
XB2 code2_raw 0 0 VLOG VLOG CODE2 sky130_fd_sc_hd__buf_2
XB1 code1_raw 0 0 VLOG VLOG CODE1 sky130_fd_sc_hd__buf_2
XB0 code0_raw 0 0 VLOG VLOG CODE0 sky130_fd_sc_hd__buf_2
XBR range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1
Vratio ratio_raw 0 {ratio*vdd}
XBRATIO ratio_raw 0 0 VLOG VLOG RATIO sky130_fd_sc_hd__buf_1

* blocks
XBIAS VDDC 0 IBIAS bias
XDELAY VDDC 0 P1 IBIAS CODE3 CODE2 CODE1 CODE0 RANGE PW_N delay_generator
XPHASE VDDC 0 CK FIRE_NOW 0 PW_N RANGE RATIO P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G nonoverlap
XSWITCH VIN 0 VOUT P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G switch_matrix

* output held at vref
XDECAP VOUT 0 decap_array
Vhold hold 0 {vref}
RHOLD hold VOUT sky130_fd_pr__res_generic_m1 w=1 l=8

.ic v(VOUT)={vref} v(XSWITCH.T1)={vref} v(XSWITCH.T2)={vref*(1-ratio/2)} v(XSWITCH.B1)={ratio*vref/2} v(XSWITCH.B2)=0
.csparam period_value={period} first_value={first} idle_value={idle} start_value={start}
.csparam stop_value={stop} supply_value={vdd} vref_value={vref} range_value={range} ratio_value={ratio}

.control
save i(Vsupply) i(Vcontrol) i(Vhold) v(CK) v(VOUT) v(P2) v(XSWITCH.T1) v(XSWITCH.T2) v(XSWITCH.B1) v(XSWITCH.B2)
tran 0.05n $&stop_value 0 0.2n

* write the running charges and the dump waveforms
let q_vin = integ(-i(Vsupply))
let q_vddc = integ(-i(Vcontrol))
let q_out = integ(i(Vhold))
let ck = v(CK)
let p2 = v(P2)
let vout = v(VOUT)
let t1 = v(XSWITCH.T1)
let t2 = v(XSWITCH.T2)
let b1 = v(XSWITCH.B1)
let b2 = v(XSWITCH.B2)
linearize q_vin q_vddc q_out ck p2 vout t1 t2 b1 b2
set wr_singlescale
set wr_vecnames
wrdata charge_sweep.dat q_vin q_vddc q_out ck p2 vout t1 t2 b1 b2
echo "period = $&period_value" > charge_sweep.meta
echo "first = $&first_value" >> charge_sweep.meta
echo "idle = $&idle_value" >> charge_sweep.meta
echo "start = $&start_value" >> charge_sweep.meta
echo "vdd = $&supply_value" >> charge_sweep.meta
echo "vout = $&vref_value" >> charge_sweep.meta
echo "range = $&range_value" >> charge_sweep.meta
echo "ratio = $&ratio_value" >> charge_sweep.meta
.endc
.end
