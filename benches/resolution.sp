apusc decision resolution bench
.include ../circuits/apusc.sp
.include bench_parts.sp

.param vref=0.5 code=3 below=3m above=5m
.param period=50n first=10n cycles=40
.param tstop={first+(cycles+0.2)*period}

* supplies through metal
Vsupply supply 0 {vdd}
Rvin supply VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vcontrol control 0 {vdd}
Rvddc control VDDC sky130_fd_pr__res_generic_m4 w=1 l=20
Vlogic VLOG 0 {vdd}

* clock, code and range through kit buffers
Vclock clock_raw 0 pulse(0 {vdd} {first} 0.3n 0.3n {period/2-0.3n} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4
XSTEPS 0 decision_steps first={first} period={period}
Vcode3 code3_raw 0 {vdd*floor(code/8)}
Vcode2 code2_raw 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1_raw 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0_raw 0 {vdd*(code-2*floor(code/2))}
XB3 code3_raw 0 0 VLOG VLOG CODE3 sky130_fd_sc_hd__buf_2
XB2 code2_raw 0 0 VLOG VLOG CODE2 sky130_fd_sc_hd__buf_2
XB1 code1_raw 0 0 VLOG VLOG CODE1 sky130_fd_sc_hd__buf_2
XB0 code0_raw 0 0 VLOG VLOG CODE0 sky130_fd_sc_hd__buf_2
Vrange range_raw 0 0
XRANGE range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1
Vevery every_raw 0 0
XEVERY every_raw 0 0 VLOG VLOG EVERY_CYCLE sky130_fd_sc_hd__buf_1

* reference through 10 kohm
Vreference reference 0 {vref}
XRREF reference VREF 0 sky130_fd_pr__res_high_po_0p35 l=10.3

* output ramped through the reference, one cycle's move well under 1 mV
Voutput output 0 pwl(0 {vref-below} {first} {vref-below} {tstop} {vref+above})
Routput output VOUT sky130_fd_pr__res_generic_m4 w=10 l=50
XDECAP VOUT 0 decap_array

* device under test and the logic's input buffer
XDUT VIN VDDC 0 VOUT VREF CK RANGE 0 EVERY_CYCLE CODE3 CODE2 CODE1 CODE0 FIRE apusc
XFIREBUF FIRE 0 0 VLOG VLOG fire_logic sky130_fd_sc_hd__buf_1

.ic v(VOUT)={vref-below} v(XDUT.xswitch.T1)={vref-below} v(XDUT.xswitch.T2)={vref-below} v(XDUT.xswitch.B1)=0
.csparam vref_value={vref} period_value={period} cycles_value={cycles} supply_value={vdd}
.csparam stop_value={tstop}

.control
set num_threads=1
save v(CK) v(XDUT.P1) v(VOUT)
set wr_singlescale
set wr_vecnames

* run the ramp at the setting of the whole-circuit benches
tran 0.1n $&stop_value 0 0.5n
rusage trantime tranpoints
let ck = v(CK)
let p1 = v(XDUT.P1)
let vout = v(VOUT)
wrdata resolution_kept.dat ck p1 vout

* run it again at the 0.05 ns reference cap
tran 0.05n $&stop_value 0 0.05n
rusage trantime tranpoints
let ck = v(CK)
let p1 = v(XDUT.P1)
let vout = v(VOUT)
wrdata resolution_fine.dat ck p1 vout

echo "vref = $&vref_value" > resolution.meta
echo "period = $&period_value" >> resolution.meta
echo "cycles = $&cycles_value" >> resolution.meta
echo "vdd = $&supply_value" >> resolution.meta
.endc
.end
