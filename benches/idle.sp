apusc idle bench
.include ../circuits/apusc.sp
.include bench_parts.sp

.param vref=0.5
.param ratio=0 auto_range=0
* 2:3 uses the coarse range
.param range={ratio > 0.5 ? 1 : (vref >= 0.6 ? 1 : 0)}
.param period=50n release=0.2u from=0.5u tstop=2.5u

* supplies through metal
Vsupply supply 0 {vdd}
Rvin supply VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vcontrol control 0 {vdd}
Rvddc control VDDC sky130_fd_pr__res_generic_m4 w=1 l=20
Vlogic VLOG 0 {vdd}

* clock, reference and mode through real drivers
Vclock clock_raw 0 pulse(0 {vdd} 10n 0.3n 0.3n {period/2-0.3n} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4

* time points for each decision
XSTEPS 0 decision_steps first=10n period={period}
Vreference reference 0 {vref}
XRREF reference VREF 0 sky130_fd_pr__res_high_po_0p35 l=10.3
Vrange range_raw 0 {range*vdd}
XRANGE range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1
Vratio ratio_raw 0 {ratio*vdd}
XRATIO ratio_raw 0 0 VLOG VLOG RATIO sky130_fd_sc_hd__buf_1
Vreset reset_raw 0 pwl(0 0 5n 0 5.3n {vdd})
XRST reset_raw 0 0 VLOG VLOG RST_N sky130_fd_sc_hd__buf_1

* start at code 0, then track
Vhold hold_raw 0 pwl(0 {vdd} {release} {vdd} {release+0.3n} 0)
XHOLD hold_raw 0 0 VLOG VLOG HOLD sky130_fd_sc_hd__buf_1
Vcode_in CODE_IN 0 0

* default mode
Vtwo_code two_code_raw 0 0
XTWO two_code_raw 0 0 VLOG VLOG TWO_CODE sky130_fd_sc_hd__buf_1
Vauto auto_raw 0 {auto_range*vdd}
XAUTO auto_raw 0 0 VLOG VLOG AUTO_RANGE sky130_fd_sc_hd__buf_1

* device under test, no load
XDUT VIN VDDC 0 VOUT VREF CK RANGE_CORE RATIO_CORE EVERY_CYCLE CODE3 CODE2 CODE1 CODE0 FIRE apusc
XLOGIC VLOG 0 CK RST_N FIRE RANGE HOLD CODE_IN CODE_IN CODE_IN CODE_IN TWO_CODE RATIO AUTO_RANGE CODE3 CODE2 CODE1 CODE0 EVERY_CYCLE RANGE_CORE RATIO_CORE calibration_logic
XDECAP VOUT 0 decap_array

.csparam from_value={from} stop_value={tstop}
.ic v(VOUT)={vref} v(XDUT.xswitch.T1)={vref} v(XDUT.xswitch.T2)={vref*(1-ratio/2)} v(XDUT.xswitch.B1)={ratio*vref/2} v(XDUT.xswitch.B2)=0

.control
set num_threads=1
save v(VOUT) i(Vcontrol)
* cap the step at 0.5 ns
* The charge per firing agrees within 0.3% with a 0.05 ns cap. The comparator gets its finer time
* points from XSTEPS, because the cap alone misplaces a decision by several millivolts.
tran 0.1n $&stop_value 0 0.5n

* write the running charge drawn from VDDC
let q_vddc = integ(-i(Vcontrol))
let vout = v(VOUT)
linearize q_vddc vout
set wr_singlescale
set wr_vecnames
wrdata idle.dat q_vddc vout
echo "from = $&from_value" > idle.meta
echo "to = $&stop_value" >> idle.meta
.endc
.end
