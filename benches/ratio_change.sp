apusc ratio change bench
.include ../circuits/apusc.sp
.include bench_parts.sp

.param vlow=0.7 vhigh=0.8 iload=100u
.param period=50n release=0.2u change=0.51u tstop=5.51u window=2u

* supplies through metal
Vsupply supply 0 {vdd}
Rvin supply VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vcontrol control 0 {vdd}
Rvddc control VDDC sky130_fd_pr__res_generic_m4 w=1 l=20
Vlogic VLOG 0 {vdd}

* clock through a real driver
Vclock clock_raw 0 pulse(0 {vdd} 10n 0.3n 0.3n {period/2-0.3n} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4
XSTEPS 0 decision_steps first=10n period={period}

* reference stepped from vlow to vhigh through a 1 kohm feed
* The datasheet allows a source of 10 kohm or less. Through 1 kohm the 300 pF at the pin settles in
* about 1.5 us, so the output must follow a steeper step, and the last 2 us judge it at 0.8 V.
* Both move at a clock rise, and the logic passes RATIO to the core at the next fall.
Vreference reference 0 pwl(0 {vlow} {change} {vlow} {change+1n} {vhigh})
XRREF reference VREF 0 sky130_fd_pr__res_high_po_0p35 l=1.03

* coarse range throughout, RATIO raised with the reference
Vrange range_raw 0 {vdd}
XRANGE range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1
Vratio ratio_raw 0 pwl(0 0 {change} 0 {change+0.3n} {vdd})
XRATIO ratio_raw 0 0 VLOG VLOG RATIO sky130_fd_sc_hd__buf_1
Vauto auto_raw 0 0
XAUTO auto_raw 0 0 VLOG VLOG AUTO_RANGE sky130_fd_sc_hd__buf_1
Vreset reset_raw 0 pwl(0 0 5n 0 5.3n {vdd})
XRST reset_raw 0 0 VLOG VLOG RST_N sky130_fd_sc_hd__buf_1

* start at code 0, then track
Vhold hold_raw 0 pwl(0 {vdd} {release} {vdd} {release+0.3n} 0)
XHOLD hold_raw 0 0 VLOG VLOG HOLD sky130_fd_sc_hd__buf_1
Vcode_in CODE_IN 0 0
Vtwo_code two_code_raw 0 0
XTWO two_code_raw 0 0 VLOG VLOG TWO_CODE sky130_fd_sc_hd__buf_1

* device under test
XDUT VIN VDDC 0 VOUT VREF CK RANGE_CORE RATIO_CORE EVERY_CYCLE CODE3 CODE2 CODE1 CODE0 FIRE apusc
XLOGIC VLOG 0 CK RST_N FIRE RANGE HOLD CODE_IN CODE_IN CODE_IN CODE_IN TWO_CODE RATIO AUTO_RANGE CODE3 CODE2 CODE1 CODE0 EVERY_CYCLE RANGE_CORE RATIO_CORE calibration_logic

* load
XDECAP VOUT 0 decap_array
RSINK VOUT sink sky130_fd_pr__res_generic_m1 w=1 l=8
Vsink sink sink_i 0
Isink sink_i 0 {iload}

.csparam vhigh_value={vhigh} change_value={change} stop_value={tstop} window_value={window} period_value={period}
.csparam supply_value={vdd}
.ic v(VOUT)={vlow} v(VREF)={vlow} v(XDUT.xswitch.T1)={vlow} v(XDUT.xswitch.T2)={vlow} v(XDUT.xswitch.B1)=0 v(XDUT.xswitch.B2)=0

.control
set num_threads=1
save v(VOUT) v(VREF) v(RATIO_CORE) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
* cap the step at 0.5 ns, with the decision steps as in the converter bench
tran 0.1n $&stop_value 0 0.5n

* write the figures' raw material
let vout = v(VOUT)
let vref_pin = v(VREF)
let ratio_core = v(RATIO_CORE)
let code3 = v(CODE3)
let code2 = v(CODE2)
let code1 = v(CODE1)
let code0 = v(CODE0)
linearize vout vref_pin ratio_core code3 code2 code1 code0
set wr_singlescale
set wr_vecnames
wrdata ratio_change.dat vout vref_pin ratio_core code3 code2 code1 code0
let window_from = stop_value - window_value
let threshold_value = 0.5*supply_value
echo "vref = $&vhigh_value" > ratio_change.meta
echo "change = $&change_value" >> ratio_change.meta
echo "window_from = $&window_from" >> ratio_change.meta
echo "window_to = $&stop_value" >> ratio_change.meta
echo "period = $&period_value" >> ratio_change.meta
echo "threshold = $&threshold_value" >> ratio_change.meta
.endc
.end
