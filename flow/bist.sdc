current_design biorix_bist

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set macro_outputs [get_ports {macro_ce macro_we macro_address[*] macro_data[*] macro_margin macro_sleep}]
set macro_inputs [get_ports {macro_q[*]}]
set tester_outputs [get_ports {test_done test_pass test_fail test_fail_address[*] test_fail_element[*]}]
set system_inputs [get_ports {reset_n test_run test_margin system_ce system_we system_address[*] system_data[*] system_margin system_sleep}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $system_inputs $macro_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the macro captures at the edge and needs its inputs held 0.3 ns after it,
# plus 0.2 ns for the skew between its clock pin and this block's tree
# SLEEP gates the macro's clock rather than being captured. It gets the same
# budget, and the controller changes it only beside deselected cycles.
set_output_delay {*}$outside -max 1.0 $macro_outputs
set_output_delay {*}$outside -min -0.5 $macro_outputs

# read data is valid 4 ns after the edge and holds until the next read, which
# changes it no earlier than sense enable plus its delay to Q (0.79 and
# 0.57 ns at ff_cold_hv, the fastest crossing), so 0.5 ns is a safe earliest change
set_input_delay {*}$outside -max 4.0 $macro_inputs
set_input_delay {*}$outside -min 0.5 $macro_inputs

# system and tester pins, registered on the same clock
set_input_delay {*}$outside -max 4.0 $system_inputs
set_input_delay {*}$outside -min 0.0 $system_inputs
set_output_delay {*}$outside -max 4.0 $tester_outputs
set_output_delay {*}$outside -min 0.0 $tester_outputs
