# Decimator constraints
current_design decimator

# ORFS reads clk_period for synthesis
set clk_period 48.828
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $io_budget -clock clk [get_ports bitstream]
set_output_delay $io_budget -clock clk [all_outputs]

# enable and ready are asynchronous and reach the logic only through two synchroniser flops, so
# their own paths carry no timing
set_false_path -from [get_ports {enable ready}]

# Sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
