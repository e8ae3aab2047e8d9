current_design pga_decoder
create_clock -name code_clock -period 5.0000 
set_input_delay 1.0000 -clock [get_clocks {code_clock}] -add_delay [get_ports {code0}]
set_output_delay 1.0000 -clock [get_clocks {code_clock}] -add_delay [get_ports {t1}]
set_load -pin_load 0.0866 [get_ports {t1}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
