# ------------------------------------------------------------------------------
# flow/pga_decoder.sdc    virtual clock and port budgets of the decoder
# ------------------------------------------------------------------------------

current_design pga_decoder

# Virtual clock
# The decoder has no clock. A 5 ns period less 1 ns at each end leaves the
# 3 ns in which every tap must settle after a code change.
set clk_period 5.0
create_clock -name code_clock -period $clk_period

# Port budgets
set_input_delay  1.0 -clock code_clock [all_inputs]
set_output_delay 1.0 -clock code_clock [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
