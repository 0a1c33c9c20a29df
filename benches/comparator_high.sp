apusc high-range comparator bench
.include ../circuits/comparator_high.sp
.include ../circuits/comparator.sp
.include ../circuits/nonoverlap.sp
.include ../circuits/switch_matrix.sp
.include bench_parts.sp

.param vref=0.8 overdrive=2m

* VREF settles with a time constant near 1.5 us under the kick, so 60 cycles are run.
.param period=50n first=10n cycles=60

* supplies through metal
* The phase generator and the held comparator have rails of their own so that the supply current is
* the high-range comparator's alone.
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

* output below the reference in even cycles and above it in odd ones
* The level changes 10 ns into the low phase. The source reaches the decoupling array through
* 0.24 ohm of metal 4, so the input pair's gate charge lands on the array as in the converter.
Voutput output 0 pulse({vref-overdrive} {vref+overdrive} {first+period/2+10n} 1n 1n {period-1n} {2*period})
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

.ic v(XSWITCH.T1)={vref} v(XSWITCH.T2)={vref} v(XSWITCH.B1)=0
.csparam period_value={period} first_value={first} cycles_value={cycles} supply_value={vdd}
.csparam stop_value={first+(cycles+0.2)*period}

.control
save v(CK) v(VREF) v(VOUT) v(FIRE_NOW) v(FIRE) i(Vsupply)
tran 0.05n $&stop_value 0 0.05n

* write the table and the timing for the figure script
let ck = v(CK)
let vref_pin = v(VREF)
let vout = v(VOUT)
let fire_now = v(FIRE_NOW)
let fire = v(FIRE)
let supply_current = -i(Vsupply)
set wr_singlescale
set wr_vecnames
wrdata comparator.dat ck vref_pin vout fire_now fire supply_current
echo "period = $&period_value" > comparator.meta
echo "cycles = $&cycles_value" >> comparator.meta
echo "vdd = $&supply_value" >> comparator.meta
echo "fire_even = 1" >> comparator.meta
.endc
.end
