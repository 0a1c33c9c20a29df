apusc high-range comparator offset bench
.include ../circuits/comparator_high.sp
.include ../circuits/comparator.sp
.include ../circuits/nonoverlap.sp
.include ../circuits/switch_matrix.sp
.include bench_parts.sp

.param vref=0.8 span=30m step=1m
.param period=50n first=10n settle=10 hold=6 tail=4

* A coarser step than 0.05 ns turns decisions within a few millivolts into noise.
.param max_step=0.05n
.param ramp={floor(2*span/step+0.5)}
.param up_start={first+settle*period+period/2} up_stop={up_start+ramp*period}
.param down_start={up_stop+hold*period} down_stop={down_start+ramp*period}
.param cycles={settle+2*ramp+hold+tail}

* supplies through metal
* The phase generator and the held comparator have rails of their own, as in the comparator bench.
Vsupply supply 0 {vdd}
Rvddc supply VDDC sky130_fd_pr__res_generic_m4 w=2 l=100
Vhold hold_supply 0 {vdd}
Rhold hold_supply VDDH sky130_fd_pr__res_generic_m4 w=2 l=100
Vdrive drive 0 {vdd}
Rdrive drive VDRIVE sky130_fd_pr__res_generic_m4 w=2 l=20
Vpower power 0 {vdd}
Rvin power VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vlogic VLOG 0 {vdd}

* clock, pulse former output and range through kit buffers
* PW_N stays high, so S1 never conducts and the switch matrix is only the drivers' load.
Vclock clock_raw 0 pulse(0 {vdd} {first} 0.3n 0.3n {period/2-0.3n} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4
Vpulse pulse_raw 0 {vdd}
XPW pulse_raw 0 0 VLOG VLOG PW_N sky130_fd_sc_hd__buf_1
Vrange range_raw 0 0
XRANGE range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1

* reference through 10 kohm
Vreference reference 0 {vref}
XRREF reference VREF 0 sky130_fd_pr__res_high_po_0p35 l=10.3

* output ramped up across the reference and back down
* The ramp moves 20 uV a nanosecond, so VOUT is still during each decision.
Voutput output 0 pwl(0 {vref-span} {up_start} {vref-span} {up_stop} {vref+span}
+ {down_start} {vref+span} {down_stop} {vref-span})
Routput output VOUT sky130_fd_pr__res_generic_m4 w=10 l=50
XDECAP VOUT 0 decap_array

* device under test
XDUT VDDC 0 CK VREF VOUT FIRE_NOW FIRE comparator_high

* low-range comparator with its clock held low, which gives VREF its hold capacitor
XHOLD VDDH 0 0 VREF VOUT hold_fire_now hold_fire comparator

* next stages, the phase generator with its switches and the logic's input buffer
XPHASE VDRIVE 0 CK FIRE_NOW 0 PW_N RANGE 0 P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G nonoverlap
XSWITCH VIN 0 VOUT P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G switch_matrix
XFIREBUF FIRE 0 0 VLOG VLOG fire_logic sky130_fd_sc_hd__buf_1
Cwire_fire_now FIRE_NOW 0 5f
Cwire_fire FIRE 0 20f

.ic v(VREF)={vref} v(VOUT)={vref-span} v(XSWITCH.T1)={vref-span} v(XSWITCH.T2)={vref-span} v(XSWITCH.B1)=0
.csparam period_value={period} cycles_value={cycles} supply_value={vdd} max_step_value={max_step}
.csparam up_start_value={up_start} up_stop_value={up_stop}
.csparam down_start_value={down_start} down_stop_value={down_stop}
.csparam stop_value={first+(cycles+0.2)*period}

.control
save v(CK) v(VREF) v(VOUT) v(FIRE_NOW)
tran 0.05n $&stop_value 0 $&max_step_value

* write the table and the ramp timing for the figure script
let ck = v(CK)
let vref_pin = v(VREF)
let vout = v(VOUT)
let fire_now = v(FIRE_NOW)
set wr_singlescale
set wr_vecnames
wrdata comparator_offset.dat ck vref_pin vout fire_now
echo "period = $&period_value" > comparator_offset.meta
echo "cycles = $&cycles_value" >> comparator_offset.meta
echo "vdd = $&supply_value" >> comparator_offset.meta
echo "up_start = $&up_start_value" >> comparator_offset.meta
echo "up_stop = $&up_stop_value" >> comparator_offset.meta
echo "down_start = $&down_start_value" >> comparator_offset.meta
echo "down_stop = $&down_stop_value" >> comparator_offset.meta
.endc
.end
