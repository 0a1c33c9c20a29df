* apusc bench load and feeds

* output decoupling, 1 nF or more from 0.45 to 0.9 V
* lvt gates stay inverted across the output range. The kit's mult scales only the mismatch term,
* so m sets the count and mult follows it. 3420 units gave 0.996 nF at 0.45 V when slow and cold,
* so the array carries 3600.
.subckt decap_array VOUT GND
XD GND VOUT GND GND sky130_fd_pr__nfet_01v8_lvt w=10 l=5 m=3600 mult=3600 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends decap_array

* calibration logic in ngspice
* AUTO_RANGE, RATIO, TWO_CODE, CK, RST_N, FIRE, RANGE, HOLD and CODE_IN enter through adc bridges, the code, EVERY_CYCLE,
* RANGE_OUT and RATIO_OUT leave through dac bridges into kit buffers on the logic supply.
.subckt calibration_logic VLOG GND CK RST_N FIRE RANGE HOLD CI3 CI2 CI1 CI0 TWO_CODE RATIO AUTO_RANGE CODE3 CODE2 CODE1 CODE0 EVERY_CYCLE RANGE_OUT RATIO_OUT
XFIREBUF FIRE GND GND VLOG VLOG fire_in sky130_fd_sc_hd__buf_1
aadc [AUTO_RANGE RATIO TWO_CODE CK RST_N fire_in RANGE HOLD CI3 CI2 CI1 CI0] [dauto dratio dtwo dck drst dfire drange dhold dci3 dci2 dci1 dci0] logic_in
acal [dauto dratio dtwo dck drst dfire drange dhold dci3 dci2 dci1 dci0] [dratio_out drange_out devery dc3 dc2 dc1 dc0] logic_core
adac [dratio_out drange_out devery dc3 dc2 dc1 dc0] [aratio_out arange_out aevery ac3 ac2 ac1 ac0] logic_out
XB3 ac3 GND GND VLOG VLOG CODE3 sky130_fd_sc_hd__buf_2
XB2 ac2 GND GND VLOG VLOG CODE2 sky130_fd_sc_hd__buf_2
XB1 ac1 GND GND VLOG VLOG CODE1 sky130_fd_sc_hd__buf_2
XB0 ac0 GND GND VLOG VLOG CODE0 sky130_fd_sc_hd__buf_2
XBEVERY aevery GND GND VLOG VLOG EVERY_CYCLE sky130_fd_sc_hd__buf_1
XBRANGE arange_out GND GND VLOG VLOG RANGE_OUT sky130_fd_sc_hd__buf_1
XBRATIO aratio_out GND GND VLOG VLOG RATIO_OUT sky130_fd_sc_hd__buf_1
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_core d_cosim simulation="$ROOT/build/cosim/pulse_calibration_cosim.so" delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.3n t_fall=0.3n
.ends calibration_logic

* time points for the comparator's decision
* The source drives only a resistor and is there for its breakpoints, which force a time point every
* 0.2 ns in the first 3 ns after each rising CK edge. A StrongARM integrates for about 1 ns, and with
* the 0.5 ns step cap alone its switching point moved by up to 6 mV. With a point every 0.4 ns the
* drawn comparator, which decides in about 1.1 ns at tt, switched 1.19 mV away from the 0.05 ns
* reference in the resolution testbench; every 0.2 ns it switched within 0.0001 mV of it. first and
* period must match the bench's clock.
.subckt decision_steps GND params: first=10n period=50n
Vsteps steps GND pwl(0 0 0.2n 1 0.4n 0 0.6n 1 0.8n 0 1n 1 1.2n 0 1.4n 1 1.6n 0 1.8n 1 2n 0 2.2n 1 2.4n 0 2.6n 1 2.8n 0 3n 1 {period} 0) r=0 td={first}
Rsteps steps GND 1k
.ends decision_steps
