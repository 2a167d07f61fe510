# ============================================================================
# constraint.sdc   Timing of the sequencer
# ============================================================================

# 80 MHz, the stretch rate; the required 40 MHz has twice this period
create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator decides in the low half of the clock, so its output arrives
# half a period after the rising edge.
set_input_delay 6.25 -clock clk [get_ports cmp]

# RST_N and FAST are asynchronous pins with their own synchronisers.
set_input_delay 0 -clock clk [get_ports {rst_n fast}]
set_false_path -from [get_ports {rst_n fast}]

set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {cmp rst_n fast}]
