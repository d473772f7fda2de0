# ------------------------------------------------------------------------------
# selftest.sdc  timing constraints of the self-test sequencer
# ------------------------------------------------------------------------------

current_design selftest

# ------------------------------------------------------------------ clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# ------------------------------------------------------------------ derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------ inputs
# TEST and RST_N clear the sequencer asynchronously. Their input delays
# put the release under recovery and removal checks instead of a
# synchroniser, which would start every pass two cycles late.
set_input_delay -max 2.0 -clock clk [get_ports {test rst_n adcw[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {test rst_n adcw[*]}]

# CMP leaves the comparator's latch after the rising edge that decides.
# The detect bench reads it settled 3 ns after that edge, and it can
# change as soon as the edge comes.
set_input_delay -max 3.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# ------------------------------------------------------------------ outputs
# THERM drives the strip switch buffers and SO the tester, each within a
# fifth of the period.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
