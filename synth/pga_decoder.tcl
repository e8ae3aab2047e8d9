# ------------------------------------------------------------------------------
# synth/pga_decoder.tcl    Yosys synthesis of the gain decoder
# ------------------------------------------------------------------------------

yosys -import

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}

# Files
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
  error "PDK_ROOT is not set"
}
set top   pga_decoder
set rtl   [env_or DECODER_RTL     rtl/pga_decoder.sv]
set json  [env_or DECODER_JSON    build/pga_decoder.json]
set stat  [env_or DECODER_STAT    build/pga_decoder.stat]
set gates [env_or DECODER_VERILOG build/pga_decoder.v]
set lib   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file readable $lib]} { error "Liberty not found: $lib" }

# The Liberty is read first, as blackbox cells, so that the checks below
# know the pin directions of the kit cells.
read_liberty -lib $lib

# Read and elaborate
read_slang --top $top $rtl
hierarchy -check -top $top

# Synthesis and mapping
synth -flatten -top $top
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean

# Tie cells and port buffers
# Output t8 is wired straight to input code3, so insbuf places a buffer
# between them to give every subcircuit port a net of its own.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Combinational kit cells only
check -assert
select -assert-none {t:$*}
select -assert-none {t:sg13g2_df* t:sg13g2_sdf* t:sg13g2_dl* t:sg13g2_*lgcp*}

# Statistics and netlists
tee -q -o $stat stat -liberty $lib
write_json $json
write_verilog -noattr -noexpr $gates
