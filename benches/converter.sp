apusc converter bench
.include ../circuits/apusc.sp
.include bench_parts.sp

.param vref=0.5 iload=100u two_code=0
.param ratio=0
* 2:3 uses the coarse range
.param range={ratio > 0.5 ? 1 : (vref >= 0.6 ? 1 : 0)}
* reset long enough for the widest-code window to hold a firing
* At light load code 15 fires once in up to 61 cycles (about 61 pC at ff_85C_1v98, 0.65 V), so the
* window spans 64 pC of load, and never less than the 16 cycles that 100 uA and above keep.
.param auto_range=0
* In automatic mode no figure reads the widest code, so the reset is kept short.
.param widest_span={auto_range > 0.5 ? 0.1u : max(0.8u, 64p/max(iload, 1u))}
* the figures' window is the last 40 of the cycles after release
.param cycles=240
.param period=50n release={0.22u+widest_span} tstop={release+cycles*period+30n}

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
Vreset reset_raw 0 pwl(0 0 {release} 0 {release+0.3n} {vdd})
XRST reset_raw 0 0 VLOG VLOG RST_N sky130_fd_sc_hd__buf_1
Vhold HOLD 0 0
Vcode_in CODE_IN 0 0

Vtwo_code two_code_raw 0 {two_code*vdd}
XTWO two_code_raw 0 0 VLOG VLOG TWO_CODE sky130_fd_sc_hd__buf_1
Vauto auto_raw 0 {auto_range*vdd}
XAUTO auto_raw 0 0 VLOG VLOG AUTO_RANGE sky130_fd_sc_hd__buf_1

* device under test
* The logic passes RANGE and RATIO to the core while AUTO_RANGE is low, and picks them itself when it is high.
XDUT VIN VDDC 0 VOUT VREF CK RANGE_CORE RATIO_CORE EVERY_CYCLE CODE3 CODE2 CODE1 CODE0 FIRE apusc
XLOGIC VLOG 0 CK RST_N FIRE RANGE HOLD CODE_IN CODE_IN CODE_IN CODE_IN TWO_CODE RATIO AUTO_RANGE CODE3 CODE2 CODE1 CODE0 EVERY_CYCLE RANGE_CORE RATIO_CORE calibration_logic

* load
XDECAP VOUT 0 decap_array
RSINK VOUT sink sky130_fd_pr__res_generic_m1 w=1 l=8
Vsink sink sink_i 0
Isink sink_i 0 {iload}

.csparam vref_value={vref} load_value={iload} period_value={period} release_value={release} stop_value={tstop} supply_value={vdd}
.csparam cycles_value={cycles} two_code_value={two_code} widest_value={widest_span} ratio_value={ratio} auto_value={auto_range}
.ic v(VOUT)={vref} v(XDUT.xswitch.T1)={vref} v(XDUT.xswitch.T2)={vref*(1-ratio/2)} v(XDUT.xswitch.B1)={ratio*vref/2} v(XDUT.xswitch.B2)=0

.control
set num_threads=1
save v(VOUT) v(VREF) v(CODE3) v(CODE2) v(CODE1) v(CODE0) i(Vsupply) i(Vcontrol) i(Vsink)
save v(FIRE) v(XDUT.P1) v(XDUT.S1A_N)
* cap the step at 0.5 ns
* The charge per firing agrees within 0.3% with a 0.05 ns cap. The comparator gets its finer time
* points from XSTEPS, because the cap alone misplaces a decision by several millivolts.
tran 0.1n $&stop_value 0 0.5n

* write the figures' raw material and the gate waveforms for the plot
let vout = v(VOUT)
let vref_pin = v(VREF)
let code3 = v(CODE3)
let code2 = v(CODE2)
let code1 = v(CODE1)
let code0 = v(CODE0)
let e_supply = integ(-supply_value*(i(Vsupply) + i(Vcontrol)))
let e_load = integ(v(VOUT)*i(Vsink))
let fire = v(FIRE)
let p1 = v(XDUT.P1)
let s1a_n = v(XDUT.S1A_N)
linearize vout vref_pin e_supply e_load code3 code2 code1 code0 fire p1 s1a_n
set wr_singlescale
set wr_vecnames
wrdata converter.dat vout vref_pin e_supply e_load code3 code2 code1 code0
wrdata waves.dat vout fire p1 s1a_n
let threshold_value = supply_value/2
echo "vref = $&vref_value" > converter.meta
echo "iload = $&load_value" >> converter.meta
echo "period = $&period_value" >> converter.meta
echo "release = $&release_value" >> converter.meta
echo "threshold = $&threshold_value" >> converter.meta
let window_start_value = cycles_value - 40
echo "window_start_cycle = $&window_start_value" >> converter.meta
echo "window_end_cycle = $&cycles_value" >> converter.meta
echo "widest_span = $&widest_value" >> converter.meta
echo "two_code = $&two_code_value" >> converter.meta
echo "ratio = $&ratio_value" >> converter.meta
echo "auto_range = $&auto_value" >> converter.meta
.endc
.end
