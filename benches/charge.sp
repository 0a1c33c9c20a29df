apusc charge per firing
.include ../circuits/bias.sp
.include ../circuits/delay_generator.sp
.include ../circuits/nonoverlap.sp
.include ../circuits/switch_matrix.sp
.include bench_parts.sp

.param vref=0.6 code=15 range=0
.param period=50n decision=2n edge=0.3n cycles=8 settle=3
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies through metal
Vsupply supply 0 {vdd}
Rvin supply VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vcontrol control 0 {vdd}
Rvddc control VDDC sky130_fd_pr__res_generic_m4 w=1 l=20
Vlogic VLOG 0 {vdd}

* clock and a decision that fires in every cycle
* FIRE_NOW rises a comparator delay after CK and falls with CK, as the StrongARM's reset does.
Vclock clock_raw 0 pulse(0 {vdd} 10n {edge} {edge} {period/2-edge} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4
Vfire fire_raw 0 pulse(0 {vdd} {10n+decision} {edge} {edge} {period/2-decision-edge} {period})
XFIRE fire_raw 0 0 VLOG VLOG FIRE_NOW sky130_fd_sc_hd__buf_2

* code and range from the logic's buffers
Vcode3 code3_raw 0 {bit3*vdd}
Vcode2 code2_raw 0 {bit2*vdd}
Vcode1 code1_raw 0 {bit1*vdd}
Vcode0 code0_raw 0 {bit0*vdd}
Vrange range_raw 0 {range*vdd}
XB3 code3_raw 0 0 VLOG VLOG CODE3 sky130_fd_sc_hd__buf_2
XB2 code2_raw 0 0 VLOG VLOG CODE2 sky130_fd_sc_hd__buf_2
XB1 code1_raw 0 0 VLOG VLOG CODE1 sky130_fd_sc_hd__buf_2
XB0 code0_raw 0 0 VLOG VLOG CODE0 sky130_fd_sc_hd__buf_2
XBR range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1

* blocks
XBIAS VDDC 0 IBIAS bias
XDELAY VDDC 0 P1 IBIAS CODE3 CODE2 CODE1 CODE0 RANGE PW_N delay_generator
XPHASE VDDC 0 CK FIRE_NOW 0 PW_N RANGE 0 P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G nonoverlap
XSWITCH VIN 0 VOUT P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G switch_matrix

* output held at vref
XDECAP VOUT 0 decap_array
Vhold hold 0 {vref}
RHOLD hold VOUT sky130_fd_pr__res_generic_m1 w=1 l=8

.ic v(VOUT)={vref} v(XSWITCH.T1)={vref} v(XSWITCH.T2)={vref} v(XSWITCH.B1)=0
.csparam period_value={period} cycle_count={cycles} settle_count={settle} half={vdd/2}

.control
save i(Vsupply) v(S1A_N)
let stop = 10n + cycle_count*period_value
tran 0.05n $&stop

* average the charge from VIN over the cycles after the settling ones
let from = 10n + settle_count*period_value
let counted = cycle_count - settle_count
meas tran q_vin integ i(Vsupply) from=$&from to=$&stop
let charge_pc = -q_vin*1e12/counted
echo "charge_pc = $&charge_pc"

* report the S1A pulse of the last cycle
let last = stop - period_value
meas tran s1a_fall when v(S1A_N)=$&half fall=1 td=$&last
meas tran s1a_rise when v(S1A_N)=$&half rise=1 td=$&last
let s1a_ns = (s1a_rise - s1a_fall)*1e9
echo "s1a_ns = $&s1a_ns"

* take the charging time constant from the decay of the VIN current in that pulse
* The window starts 2 ns after S1A turns on, past its gate edge, and ends 2 ns before it turns off.
let early = s1a_fall + 2n
let late = s1a_rise - 2n
meas tran i_early find i(Vsupply) at=$&early
meas tran i_late find i(Vsupply) at=$&late
let tau_ns = (late - early)*1e9/ln(i_early/i_late)
echo "tau_ns = $&tau_ns"
.endc
.end
