apusc VREF input bench
.include ../circuits/comparator.sp
.include ../circuits/nonoverlap.sp
.include ../circuits/switch_matrix.sp
.include bench_parts.sp

.param vref=0.5 overdrive=2m step=80m
.param period=50n first=10n

* The step comes 10 ns into the low phase of the fifth cycle, and the run goes on for 600 cycles after it.
* The settled level is the mean of the last 20 cycles, and the pin must stay in its band for 60 cycles
* before them, so a step that needs more than 26 us fails the figure script and never reads as settled.
.param step_at={first+4.5*period+10n} after_cycles=600 final_cycles=20 hold_cycles=60

* supplies through metal
* The phase generator has a rail of its own so that the supply current is the comparator's alone.
Vsupply supply 0 {vdd}
Rvddc supply VDDC sky130_fd_pr__res_generic_m4 w=2 l=100
Vdrive drive 0 {vdd}
Rdrive drive VDRIVE sky130_fd_pr__res_generic_m4 w=2 l=20
Vpower power 0 {vdd}
Rvin power VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vlogic VLOG 0 {vdd}

* clock, pulse former output and range through kit buffers
* PW_N stays high, so S1 never conducts and the switch matrix is only the drivers' load.
* CK starts low, so the operating point of every .ac run is the comparator's reset.
Vclock clock_raw 0 pulse(0 {vdd} {first} 0.3n 0.3n {period/2-0.3n} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4
Vpulse pulse_raw 0 {vdd}
XPW pulse_raw 0 0 VLOG VLOG PW_N sky130_fd_sc_hd__buf_1
Vrange range_raw 0 0
XRANGE range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1

* reference level and step through 10 kohm
* The small signal enters at the pin side of the resistor, and Vsense measures the current into the pin.
Vlevel level 0 {vref}
Vstep reference level pulse(0 {step} {step_at} 1n 1n 1 2)
XRREF reference VREF_FEED 0 sky130_fd_pr__res_high_po_0p35 l=10.3
Vsense VREF_FEED VREF dc 0 ac 1

* output 2 mV below the reference source in even cycles and above it in odd ones
* VOUT follows the source and not the pin, as a regulated output would once the pin has settled.
Eoutput output_level 0 reference 0 1
Voutput output output_level pulse({-overdrive} {overdrive} {first+period/2+10n} 1n 1n {period-1n} {2*period})
Routput output VOUT sky130_fd_pr__res_generic_m4 w=10 l=50
XDECAP VOUT 0 decap_array

* device under test
XDUT VDDC 0 CK VREF VOUT FIRE_NOW FIRE comparator

* next stages, the phase generator with its switches and the logic's input buffer
XPHASE VDRIVE 0 CK FIRE_NOW 0 PW_N RANGE 0 P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G nonoverlap
XSWITCH VIN 0 VOUT P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G switch_matrix
XFIREBUF FIRE 0 0 VLOG VLOG fire_logic sky130_fd_sc_hd__buf_1
Cwire_fire_now FIRE_NOW 0 5f
Cwire_fire FIRE 0 20f

.ic v(XSWITCH.T1)={vref} v(XSWITCH.T2)={vref} v(XSWITCH.B1)=0
.csparam period_value={period} supply_value={vdd} level_value={vref} step_value={step}
.csparam step_at_value={step_at} final_value={final_cycles} hold_value={hold_cycles}
.csparam stop_value={step_at+after_cycles*period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take the pin admittance at three levels
* Each table holds the current into the pin and the pin voltage at 10 kHz, 100 kHz and 1 MHz.
foreach level 0.45 0.5 0.7
  alter @Vlevel[dc] = $level
  ac dec 1 10k 1meg
  let current_real = real(i(Vsense))
  let current_imag = imag(i(Vsense))
  let voltage_real = real(v(VREF))
  let voltage_imag = imag(v(VREF))
  wrdata vref_ac_{$level}.dat current_real current_imag voltage_real voltage_imag
  echo "level = $level" > vref_ac_{$level}.meta
  destroy
end
alter @Vlevel[dc] = $&level_value

* step the source up
save v(CK) v(VREF)
let step_down = -step_value
set step_down = "$&step_down"
tran 0.1n $&stop_value 0 0.1n
let ck = v(CK)
let vref_pin = v(VREF)
wrdata vref_up.dat ck vref_pin
echo "period = $&period_value" > vref_up.meta
echo "vdd = $&supply_value" >> vref_up.meta
echo "step_at = $&step_at_value" >> vref_up.meta
echo "step = $&step_value" >> vref_up.meta
echo "final_cycles = $&final_value" >> vref_up.meta
echo "hold_cycles = $&hold_value" >> vref_up.meta

* step the source down by as much
alter @Vstep[pulse] = [ 0 $step_down $&step_at_value 1n 1n 1 2 ]
tran 0.1n $&stop_value 0 0.1n
let ck = v(CK)
let vref_pin = v(VREF)
wrdata vref_down.dat ck vref_pin
echo "period = $&period_value" > vref_down.meta
echo "vdd = $&supply_value" >> vref_down.meta
echo "step_at = $&step_at_value" >> vref_down.meta
echo "step = $step_down" >> vref_down.meta
echo "final_cycles = $&final_value" >> vref_down.meta
echo "hold_cycles = $&hold_value" >> vref_down.meta
.endc
.end
