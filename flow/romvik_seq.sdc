# Sequencer constraints, 1 MHz step clock

create_clock -name clk -period 1000 [get_ports clk]

# Ports
# START, REST, TEST, DECIDE, TH, FLOOR, EN and RST_N come from the CPU's registers
# on this clock. START, REST, TEST, DECIDE and EN also pass synchronisers, so
# their budget is only a bound.
set inputs [all_inputs -no_clocks]
set_input_delay -max 200 -clock clk $inputs
set_input_delay -min 1 -clock clk $inputs
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# The comparator decides at the falling edge and its output settles within 200 ns
set_input_delay -max 700 -clock clk [get_ports comp]
set_input_delay -min 500 -clock clk [get_ports comp]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derates, 5% on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05
