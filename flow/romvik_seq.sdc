# Sequencer constraints, 1 MHz step clock

create_clock -name clk -period 1000 [get_ports clk]

# Ports
# START, REST, EN and RST_N come from the CPU's registers on this clock. EN also
# passes a synchroniser, so its budget is only a bound.
set inputs [all_inputs -no_clocks]
set_input_delay -max 200 -clock clk $inputs
set_input_delay -min 1 -clock clk $inputs
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derates, 5% on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05
