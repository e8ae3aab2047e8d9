current_design pga_decoder
create_clock -name code_clock -period 5.0000 
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -late -cell_delay 1.1000
