apusc converter bench at a held code
.include ../circuits/apusc.sp
.include bench_parts.sp

.param vref=0.5 iload=100u code=0
.param ratio=0
* 2:3 uses the coarse range
.param range={ratio > 0.5 ? 1 : (vref >= 0.6 ? 1 : 0)}
.param period=50n tstop=2.01u from=0.41u
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies through metal
Vsupply supply 0 {vdd}
Rvin supply VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vcontrol control 0 {vdd}
Rvddc control VDDC sky130_fd_pr__res_generic_m4 w=1 l=20
Vlogic VLOG 0 {vdd}

* clock, reference and mode through real drivers
Vclock clock_raw 0 pulse(0 {vdd} 10n 0.3n 0.3n {period/2-0.3n} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4
Vreference reference 0 {vref}
XRREF reference VREF 0 sky130_fd_pr__res_high_po_0p35 l=10.3
Vrange range_raw 0 {range*vdd}
XRANGE range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1
Vratio ratio_raw 0 {ratio*vdd}
XRATIO ratio_raw 0 0 VLOG VLOG RATIO sky130_fd_sc_hd__buf_1
Vevery every_raw 0 0
XEVERY every_raw 0 0 VLOG VLOG EVERY_CYCLE sky130_fd_sc_hd__buf_1

* code held by the logic's buffers
Vcode3 code3_raw 0 {bit3*vdd}
Vcode2 code2_raw 0 {bit2*vdd}
Vcode1 code1_raw 0 {bit1*vdd}
Vcode0 code0_raw 0 {bit0*vdd}
XB3 code3_raw 0 0 VLOG VLOG CODE3 sky130_fd_sc_hd__buf_2
XB2 code2_raw 0 0 VLOG VLOG CODE2 sky130_fd_sc_hd__buf_2
XB1 code1_raw 0 0 VLOG VLOG CODE1 sky130_fd_sc_hd__buf_2
XB0 code0_raw 0 0 VLOG VLOG CODE0 sky130_fd_sc_hd__buf_2

* device under test
XDUT VIN VDDC 0 VOUT VREF CK RANGE RATIO EVERY_CYCLE CODE3 CODE2 CODE1 CODE0 FIRE apusc
XFIREBUF FIRE 0 0 VLOG VLOG fire_in sky130_fd_sc_hd__buf_1

* load
XDECAP VOUT 0 decap_array
RSINK VOUT sink sky130_fd_pr__res_generic_m1 w=1 l=8
Vsink sink sink_i 0
Isink sink_i 0 {iload}

.csparam vref_value={vref} from_value={from} stop_value={tstop} code_value={code}
.ic v(VOUT)={vref} v(XDUT.xswitch.T1)={vref} v(XDUT.xswitch.T2)={vref*(1-ratio/2)} v(XDUT.xswitch.B1)={ratio*vref/2} v(XDUT.xswitch.B2)=0

.control
save v(VOUT) v(FIRE)
* cap the step at 0.05 ns
* At the converter bench's 0.5 ns cap the comparator misjudges VOUT by up to about 8 mV, which
* lifted this run's ripple from 9.4 to 16.5 mV at ff_85C_1v98, code 3.
tran 0.05n $&stop_value 0 0.05n

* write the output for the ripple
let vout = v(VOUT)
let fire = v(FIRE)
linearize vout fire
set wr_singlescale
set wr_vecnames
wrdata held.dat vout fire
echo "vref = $&vref_value" > held.meta
echo "from = $&from_value" >> held.meta
echo "to = $&stop_value" >> held.meta
echo "code = $&code_value" >> held.meta
.endc
.end
