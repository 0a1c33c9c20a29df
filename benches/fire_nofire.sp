apusc fire and no-fire phase bench
.include ../circuits/comparator.sp
.include ../circuits/comparator_high.sp
.include ../circuits/comparator_select.sp
.include ../circuits/nonoverlap.sp
.include ../circuits/delay_generator.sp
.include ../circuits/bias.sp
.include ../circuits/switch_matrix.sp
.include bench_parts.sp

.param vref=0.5 overdrive=5m code=8 ratio=0 range=0
.param period=50n first=10n cycles=12

* supplies through metal
Vsupply supply 0 {vdd}
Rvin supply VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vcontrol control 0 {vdd}
Rvddc control VDDC sky130_fd_pr__res_generic_m4 w=1 l=20
Vlogic VLOG 0 {vdd}

* clock, code, range and ratio through kit buffers
Vclock clock_raw 0 pulse(0 {vdd} {first} 0.3n 0.3n {period/2-0.3n} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4
Vcode3 code3_raw 0 {vdd*floor(code/8)}
Vcode2 code2_raw 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1_raw 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0_raw 0 {vdd*(code-2*floor(code/2))}
XB3 code3_raw 0 0 VLOG VLOG CODE3 sky130_fd_sc_hd__buf_2
XB2 code2_raw 0 0 VLOG VLOG CODE2 sky130_fd_sc_hd__buf_2
XB1 code1_raw 0 0 VLOG VLOG CODE1 sky130_fd_sc_hd__buf_2
XB0 code0_raw 0 0 VLOG VLOG CODE0 sky130_fd_sc_hd__buf_2
Vrange range_raw 0 {range*vdd}
XRANGE range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1
Vevery every_raw 0 0
XEVERY every_raw 0 0 VLOG VLOG EVERY_CYCLE sky130_fd_sc_hd__buf_1
Vratio ratio_raw 0 {ratio*vdd}
XRATIO ratio_raw 0 0 VLOG VLOG RATIO sky130_fd_sc_hd__buf_1

* reference through 10 kohm
Vreference reference 0 {vref}
XRREF reference VREF 0 sky130_fd_pr__res_high_po_0p35 l=10.3

* output below the reference in even cycles and above it in odd ones
* The level changes 10 ns into the low phase, once the dump of a firing cycle has settled.
Voutput output 0 pulse({vref-overdrive} {vref+overdrive} {first+period/2+10n} 1n 1n {period-1n} {2*period})
Routput output VOUT sky130_fd_pr__res_generic_m4 w=10 l=50
XDECAP VOUT 0 decap_array

* blocks, wired as in the top level but with RATIO from the bench
XCOMPARATOR VDDC 0 CK_LOW VREF VOUT FIRE_NOW_LOW FIRE_LOW comparator
XCOMPARATOR_HIGH VDDC 0 CK_HIGH VREF VOUT FIRE_NOW_HIGH FIRE_HIGH comparator_high
XSELECT VDDC 0 CK RATIO FIRE_NOW_LOW FIRE_NOW_HIGH FIRE_LOW FIRE_HIGH CK_LOW CK_HIGH FIRE_NOW FIRE comparator_select
XPHASE VDDC 0 CK FIRE_NOW EVERY_CYCLE PW_N RANGE RATIO P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G nonoverlap
XDELAY VDDC 0 P1 IBIAS CODE3 CODE2 CODE1 CODE0 RANGE PW_N delay_generator
XBIAS VDDC 0 IBIAS bias
XSWITCH VIN 0 VOUT P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G switch_matrix
XFIREBUF FIRE 0 0 VLOG VLOG fire_logic sky130_fd_sc_hd__buf_1

.ic v(VOUT)={vref} v(XSWITCH.T1)={vref} v(XSWITCH.T2)={vref} v(XSWITCH.B1)=0
.csparam period_value={period} cycles_value={cycles} supply_value={vdd}
.csparam ratio_value={ratio} range_value={range}
.csparam stop_value={first+(cycles+0.2)*period}

.control
save v(CK) v(P1) v(P2) v(S1A_N) v(S1B_N) v(S2_G) v(S56_G) v(S7_G) v(PAR) v(PAR_N) v(S2D_G) v(S7B_G)
tran 0.05n $&stop_value 0 0.05n

* write the table and the timing for the figure script
let ck = v(CK)
let p1 = v(P1)
let p2 = v(P2)
let s1a_n = v(S1A_N)
let s1b_n = v(S1B_N)
let s2_g = v(S2_G)
let s56_g = v(S56_G)
let s7_g = v(S7_G)
let par = v(PAR)
let par_n = v(PAR_N)
let s2d_g = v(S2D_G)
let s7b_g = v(S7B_G)
set wr_singlescale
set wr_vecnames
wrdata fire_nofire.dat ck p1 p2 s1a_n s1b_n s2_g s56_g s7_g par par_n s2d_g s7b_g
echo "period = $&period_value" > fire_nofire.meta
echo "cycles = $&cycles_value" >> fire_nofire.meta
echo "vdd = $&supply_value" >> fire_nofire.meta
echo "fire_even = 1" >> fire_nofire.meta
echo "ratio = $&ratio_value" >> fire_nofire.meta
echo "range = $&range_value" >> fire_nofire.meta
.endc
.end
