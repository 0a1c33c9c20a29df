apusc loss budget bench
.include ../circuits/switch_matrix.sp
.include ../circuits/comparator.sp
.include ../circuits/comparator_high.sp
.include ../circuits/comparator_select.sp
.include ../circuits/nonoverlap.sp
.include ../circuits/delay_generator.sp
.include ../circuits/bias.sp
.include bench_parts.sp

* the code that the calibration picks at 0.9 V and 300 uA at tt_27C_1v80 (converter bench)
.param vref=0.9 iload=300u code=3 ratio=1
.param range={ratio > 0.5 ? 1 : (vref >= 0.6 ? 1 : 0)}
.param period=50n from=1.01u tstop=3.01u
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies through metal
Vsupply supply 0 {vdd}
Rvin supply VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vcontrol control 0 {vdd}
Rvddc control VDDC sky130_fd_pr__res_generic_m4 w=1 l=20
Vlogic VLOG 0 {vdd}

* clock, reference, range and ratio through kit buffers
Vclock clock_raw 0 pulse(0 {vdd} 10n 0.3n 0.3n {period/2-0.3n} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4
XSTEPS 0 decision_steps first=10n period={period}
Vreference reference 0 {vref}
XRREF reference VREF 0 sky130_fd_pr__res_high_po_0p35 l=10.3
Vrange range_raw 0 {range*vdd}
XRANGE range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1
Vratio ratio_raw 0 {ratio*vdd}
XRATIO ratio_raw 0 0 VLOG VLOG RATIO sky130_fd_sc_hd__buf_1

* code held by the logic's buffers
Vcode3 code3_raw 0 {bit3*vdd}
Vcode2 code2_raw 0 {bit2*vdd}
Vcode1 code1_raw 0 {bit1*vdd}
Vcode0 code0_raw 0 {bit0*vdd}
XB3 code3_raw 0 0 VLOG VLOG CODE3 sky130_fd_sc_hd__buf_2
XB2 code2_raw 0 0 VLOG VLOG CODE2 sky130_fd_sc_hd__buf_2
XB1 code1_raw 0 0 VLOG VLOG CODE1 sky130_fd_sc_hd__buf_2
XB0 code0_raw 0 0 VLOG VLOG CODE0 sky130_fd_sc_hd__buf_2

* blocks, wired as in the top level
* Each block takes VDDC through an ammeter of its own, so that the phase generator's supply, almost
* all of it the switch gates' charge, is told from the rest of the controller.
XCOMPARATOR V_COMPARATOR 0 CK_LOW VREF VOUT FIRE_NOW_LOW FIRE_LOW comparator
XCOMPARATOR_HIGH V_COMPARATOR_HIGH 0 CK_HIGH VREF VOUT FIRE_NOW_HIGH FIRE_HIGH comparator_high
XSELECT V_SELECT 0 CK RATIO FIRE_NOW_LOW FIRE_NOW_HIGH FIRE_LOW FIRE_HIGH CK_LOW CK_HIGH FIRE_NOW FIRE comparator_select
XPHASE V_PHASE 0 CK FIRE_NOW 0 PW_N RANGE RATIO P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G nonoverlap
XDELAY V_DELAY 0 P1 IBIAS CODE3 CODE2 CODE1 CODE0 RANGE PW_N delay_generator
XBIAS V_BIAS 0 IBIAS bias
XSWITCH VIN 0 VOUT P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G switch_matrix
XFIREBUF FIRE 0 0 VLOG VLOG fire_in sky130_fd_sc_hd__buf_1

* supply ammeters
Va_comparator VDDC V_COMPARATOR 0
Va_comparator_high VDDC V_COMPARATOR_HIGH 0
Va_select VDDC V_SELECT 0
Va_phase VDDC V_PHASE 0
Va_delay VDDC V_DELAY 0
Va_bias VDDC V_BIAS 0

* load, with the decoupling's own charge measured
Vdecap VOUT decap 0
XDECAP decap 0 decap_array
RSINK VOUT sink sky130_fd_pr__res_generic_m1 w=1 l=8
Vsink sink sink_i 0
Isink sink_i 0 {iload}

.csparam from_value={from} stop_value={tstop} supply_value={vdd} ratio_value={ratio} code_value={code}
.ic v(VOUT)={vref} v(XSWITCH.T1)={vref} v(XSWITCH.T2)={vref*(1-ratio/2)} v(XSWITCH.B1)={ratio*vref/2} v(XSWITCH.B2)=0

.control
set num_threads=1
save v(VOUT) v(VIN) i(Vsupply) i(Vcontrol) i(Vsink) i(Vdecap)
save i(Va_comparator) i(Va_comparator_high) i(Va_select) i(Va_phase) i(Va_delay) i(Va_bias)
* cap the step at 0.5 ns, with the decision steps as in the converter bench
tran 0.1n $&stop_value 0 0.5n

* take each energy over the window
let p_vin = -v(VIN)*i(Vsupply)
let p_vddc = -supply_value*i(Vcontrol)
let p_out = v(VOUT)*i(Vsink)
let i_stage = i(Vsink) + i(Vdecap)
meas tran e_vin integ p_vin from=$&from_value to=$&stop_value
meas tran e_vddc integ p_vddc from=$&from_value to=$&stop_value
meas tran e_out integ p_out from=$&from_value to=$&stop_value
meas tran q_stage integ i_stage from=$&from_value to=$&stop_value
meas tran vin_mean avg v(VIN) from=$&from_value to=$&stop_value
meas tran vout_mean avg v(VOUT) from=$&from_value to=$&stop_value
meas tran q_decap integ i(Vdecap) from=$&from_value to=$&stop_value

* take each block's charge from VDDC
meas tran q_comparator integ i(Va_comparator) from=$&from_value to=$&stop_value
meas tran q_comparator_high integ i(Va_comparator_high) from=$&from_value to=$&stop_value
meas tran q_select integ i(Va_select) from=$&from_value to=$&stop_value
meas tran q_phase integ i(Va_phase) from=$&from_value to=$&stop_value
meas tran q_delay integ i(Va_delay) from=$&from_value to=$&stop_value
meas tran q_bias integ i(Va_bias) from=$&from_value to=$&stop_value

* split the losses against the ideal stage
* The ideal stage draws half the output charge in 2:1 and two thirds in 2:3 from VIN. What VIN
* gives beyond that charges the bottom plates' parasitics and any conduction overlap.
let span = stop_value - from_value
let share = ratio_value > 0.5 ? 2/3 : 1/2
let out_uw = 1e6*e_out/span
let vin_uw = 1e6*e_vin/span
let vddc_uw = 1e6*e_vddc/span
let scale = 1e6*supply_value/span
let comparator_uw = scale*q_comparator
let comparator_high_uw = scale*q_comparator_high
let select_uw = scale*q_select
let delay_uw = scale*q_delay
let bias_uw = scale*q_bias
let gate_uw = scale*q_phase
let controller_uw = comparator_uw + comparator_high_uw + select_uw + delay_uw + bias_uw
let stage_uw = vin_uw - 1e6*share*vin_mean*q_stage/span
let loss_uw = controller_uw + gate_uw + stage_uw
let other_uw = vddc_uw - controller_uw - gate_uw
let efficiency_pct = 100*out_uw/(vin_uw + vddc_uw)

* report what the decoupling gave up over the window
* The window holds whole clock cycles but cuts the firing pattern anywhere, so the output may end up to
* a ripple's height lower or higher than it began. out_uw and efficiency_pct include that energy, and
* loss_uw does not, because the stage's charge counts the decoupling's current.
let decap_uw = -1e6*vout_mean*q_decap/span
echo "out_uw = $&out_uw"
echo "vin_uw = $&vin_uw"
echo "vddc_uw = $&vddc_uw"
echo "comparator_uw = $&comparator_uw"
echo "comparator_high_uw = $&comparator_high_uw"
echo "select_uw = $&select_uw"
echo "delay_uw = $&delay_uw"
echo "bias_uw = $&bias_uw"
echo "controller_uw = $&controller_uw"
echo "gate_uw = $&gate_uw"
echo "bottom_plate_uw = $&stage_uw"
echo "unassigned_vddc_uw = $&other_uw"
echo "loss_uw = $&loss_uw"
echo "efficiency_pct = $&efficiency_pct"
echo "decap_uw = $&decap_uw"
.endc
.end
