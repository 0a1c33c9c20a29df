# Calibration logic constraints

current_design pulse_calibration

# Set the clock and the derates
create_clock -name CK -period 50.0 [get_ports CK]
set_clock_uncertainty -setup 0.2 [get_clocks CK]
set_clock_uncertainty -hold 0.05 [get_clocks CK]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drive the inputs and load the outputs
# Every input reaches the logic through a buf_1 of the kit, and CK through a buf_4, each fed by a 0.1 ns edge.
set data_inputs [list [get_ports RST_N] [get_ports FIRE] [get_ports RANGE] [get_ports HOLD] [get_ports {CODE_IN[*]}] [get_ports TWO_CODE] [get_ports RATIO] [get_ports AUTO_RANGE]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X -input_transition_rise 0.1 -input_transition_fall 0.1 [get_ports CK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X -input_transition_rise 0.1 -input_transition_fall 0.1 $data_inputs
set outputs [list [get_ports {CODE[*]}] [get_ports EVERY_CYCLE] [get_ports RANGE_OUT] [get_ports RATIO_OUT]]
set_load 0.01 $outputs

# Bound the comparator's decision
# Budgets count from CK at the port, because the comparator and the delay generator take CK from the
# same net ahead of this block's clock tree. FIRE follows the rising edge by 0.3 to 3 ns.
set_input_delay -clock CK -max 3.0 [get_ports FIRE]
set_input_delay -clock CK -min 0.3 [get_ports FIRE]

# Bound the host controls and the reset
# RANGE, HOLD, CODE_IN, TWO_CODE, RATIO, AUTO_RANGE and the release of RST_N change only after a rising edge,
# so the registers on the falling edge never see them move.
set controls [list [get_ports RST_N] [get_ports RANGE] [get_ports HOLD] [get_ports {CODE_IN[*]}] [get_ports TWO_CODE] [get_ports RATIO] [get_ports AUTO_RANGE]]
set_input_delay -clock CK -max 10.0 $controls
set_input_delay -clock CK -min 0.0 $controls

# Bound the code into the delay generator, EVERY_CYCLE into the phase generator and the setting into the core
# All move on the falling edge and must settle within the clock-low half, before P1 rises after the
# next rising edge. The delay generator's buffers and bank switches take up to 2 ns of that.
set_output_delay -clock CK -max 2.0 $outputs
set_output_delay -clock CK -min 0.0 $outputs
