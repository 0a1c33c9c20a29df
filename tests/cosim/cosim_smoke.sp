Pulse calibration through d_cosim, smoke test

* Analog stimulus
.param vdd=1.8
Vck ck_a 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst rst_a 0 PWL(0 0 1010n 0 1011n {vdd})
Vrange range_a 0 0
Vhold hold_a 0 0
Vcodein codein_a 0 0
Vtwo two_a 0 0
* RATIO rises after the rising edge at 7.025 us, and the logic takes it at the falling edge at 7.05 us
Vratio ratio_a 0 PWL(0 0 7.03u 0 7.031u {vdd})
Vauto auto_a 0 0

* Bridge into the digital domain
Ack [ck_a] [ck] bridge_in
Arst [rst_a] [rst_n] bridge_in
Actl [auto_a ratio_a two_a range_a hold_a codein_a codein_a codein_a codein_a] [auto ratio two range hold ci3 ci2 ci1 ci0] bridge_in
.model bridge_in adc_bridge (in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)

* Calibration logic, AUTO_RANGE first as the wrapper's top bit
Acal [auto ratio two ck rst_n fire range hold ci3 ci2 ci1 ci0] [ratio_out range_out every c3 c2 c1 c0] calibration
.model calibration d_cosim (simulation="$ROOT/build/cosim/pulse_calibration_cosim.so" delay=1n)

* Stand-in comparator fires every other cycle below code 10
Awide1 [c2 c1] wide_low wide_or
Awide2 [c3 wide_low] wide wide_and
Anarrow wide narrow gate_inv
Afire [narrow toggle] fire_d fire_and
Atoggle toggle_n ck zero zero toggle toggle_n latch
Alatch fire_d ck zero zero fire fire_n latch
Azero zero tie_low
.model wide_or d_or (rise_delay=100p fall_delay=100p input_load=1p)
.model wide_and d_and (rise_delay=100p fall_delay=100p input_load=1p)
.model gate_inv d_inverter (rise_delay=100p fall_delay=100p input_load=1p)
.model fire_and d_and (rise_delay=100p fall_delay=100p input_load=1p)
.model latch d_dff (clk_delay=3n set_delay=1n reset_delay=1n ic=0 data_load=1p clk_load=1p set_load=1p reset_load=1p rise_delay=100p fall_delay=100p)
.model tie_low d_pulldown (load=1p)

* Bridge the code back for printing
Aout [c3 c2 c1 c0 fire range_out ratio_out] [code3 code2 code1 code0 fire_a range_out_a ratio_out_a] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1p t_rise=100p t_fall=100p)

.control
set num_threads=1
tran 1n 7.1u
let code = code3 * 8 + code2 * 4 + code1 * 2 + code0
meas tran code_reset find code at=900n
meas tran code_trial1 find code at=2.1u
meas tran code_trial2 find code at=3.3u
meas tran code_trial3 find code at=4.5u
meas tran code_trial4 find code at=5.7u
meas tran code_final find code at=6.95u
meas tran fires avg fire_a from=6u to=6.95u
meas tran ratio_before find ratio_out_a at=7.04u
meas tran ratio_after find ratio_out_a at=7.09u
meas tran range_after find range_out_a at=7.09u
meas tran code_ratio find code at=7.09u
echo "code_reset = $&code_reset"
echo "final_code = $&code_final"
echo "fire_rate = $&fires"
echo "ratio_out_before = $&ratio_before"
echo "ratio_out_after = $&ratio_after"
echo "range_out_after = $&range_after"
echo "code_after_ratio = $&code_ratio"
.endc
.end
