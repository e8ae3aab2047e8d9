# ------------------------------------------------------------------------------
# flow/pga_decoder.sdc    virtual clock and port budgets of the decoder
# ------------------------------------------------------------------------------

current_design pga_decoder

# ------------------------------------------------------------------------------
# Virtual clock
# ------------------------------------------------------------------------------

# The decoder has no clock. A 5 ns period less 1 ns at each end leaves the
# 3 ns in which every output must settle after a change of code, att or dcoc.
set clk_period 5.0
create_clock -name code_clock -period $clk_period

# Port budgets
set_input_delay  1.0 -clock code_clock [all_inputs]
set_output_delay 1.0 -clock code_clock [all_outputs]

# ------------------------------------------------------------------------------
# Input drivers
# ------------------------------------------------------------------------------

# Each code pin, att and dcoc is driven by sg13g2_buf_1, the weakest buffer of
# the kit, to take the slowest edge that a register or pin buffer holding them
# gives.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# ------------------------------------------------------------------------------
# Switch-gate loads
# ------------------------------------------------------------------------------

# Each tap drives one sg13_lv_nmos degeneration switch at L 0.13 um. The gate
# takes 1.36 fF per um of width, the largest Cgg of the sg13_lv_nmos Device
# Table (section 2.1, tt at 30 uA/um). Every line also gets 300 um of Metal3
# at the platform's 0.18 fF/um, about three widths of the drawn stage 1,
# because the channel's floorplan is not drawn.
set gate_pf_per_um 0.00136
set wire_pf        0.054

# Switch widths in um
set switch_width {
  t1  24    t2  38    t3  66    t4  138   t5  210
  t6  24    t7  40    t8  68    t9  142   t10 224
  t11 24    t12 40    t13 68    t14 142   t15 224
}

foreach {port width} $switch_width {
  set_load [expr {$width * $gate_pf_per_um + $wire_pf}] [get_ports $port]
}

# ------------------------------------------------------------------------------
# Attenuator loads
# ------------------------------------------------------------------------------

# The attenuator's sg13_lv_pmos switches are at L 0.13 um with 10 um fingers.
# Their Cgg peaks at 1.45 fF per um of width (ngspice, tt, 27 C) with the gate
# at 0 V and the channel and nwell at 0.85 V, the top of the stage-1 gate level.
# Each line gets the same 300 um of Metal3 as the taps.
set pmos_pf_per_um 0.00145

# Switch widths in um, with both 320 um bypass switches on att_bypass_n
set attenuator_width {
  att_shunt_n   360
  att_bypass_n  640
}

foreach {port width} $attenuator_width {
  set_load [expr {$width * $pmos_pf_per_um + $wire_pf}] [get_ports $port]
}

# ------------------------------------------------------------------------------
# Offset-loop loads
# ------------------------------------------------------------------------------

# pga_dcoc is not drawn yet, so each of its lines takes the heavier attenuator
# load, 640 um at the pmos Cgg above plus the same Metal3. The switches that
# pga_dcoc hangs on either line must stay within that gate width.
set loop_width 640

foreach port {dcoc_on dcoc_off} {
  set_load [expr {$loop_width * $pmos_pf_per_um + $wire_pf}] [get_ports $port]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
