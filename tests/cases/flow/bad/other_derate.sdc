current_design pga_decoder
create_clock -name code_clock -period 5.0000 
set_timing_derate -early 0.9000
set_timing_derate -late 1.1000
