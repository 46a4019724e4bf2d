current_design fc_counter

# 50 mhz bench clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# start and the release of rst_n come from registers on clk elsewhere on the die, code and done
# go to such registers; the budgets count from the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 6.0 [get_ports {start rst_n}]
set_input_delay {*}$outside -min 0.1 [get_ports {start rst_n}]
set_output_delay {*}$outside -max 6.0 [get_ports {code[*] done}]
set_output_delay {*}$outside -min -0.1 [get_ports {code[*] done}]

# osc_in comes from the test oscillator's comparator, unrelated to clk, and meets the
# two-flop synchroniser. Its input delay only names a clock, so that no endpoint is left
# unconstrained; the maximum delay replaces the setup check and keeps its wire short
set_input_delay -clock clk 0.0 [get_ports osc_in]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports osc_in]
set_false_path -hold -from [get_ports osc_in]
