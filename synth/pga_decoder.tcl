# -----------------------------------------------------------------------------
# pga_decoder.tcl    Yosys synthesis of the gain decoder to sg13g2_stdcell
# -----------------------------------------------------------------------------
#
# Run from the project root (synth/decoder.mk does this):
#   TMPDIR=/tmp TERM=xterm yosys -q -l build/pga_decoder.yosys.log -c synth/pga_decoder.tcl
# Inputs from the environment:
#   PDK_ROOT       kit installation (required)
#   DECODER_RTL    SystemVerilog source     (default rtl/pga_decoder.sv)
#   DECODER_JSON   JSON netlist to write    (default build/pga_decoder.json)
#   DECODER_STAT   cell statistics to write (default build/pga_decoder.stat)

yosys -import

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
  error "PDK_ROOT is not set"
}
set top  pga_decoder
set rtl  [env_or DECODER_RTL  rtl/pga_decoder.sv]
set json [env_or DECODER_JSON build/pga_decoder.json]
set stat [env_or DECODER_STAT build/pga_decoder.stat]
set lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file readable $lib]} { error "Liberty not found: $lib" }

# Cell views as blackboxes, so checks know the kit cells' pin directions.
read_liberty -lib $lib

# Read and elaborate (slang frontend is built in).
read_slang --top $top $rtl
hierarchy -check -top $top

# Generic synthesis, then technology mapping onto the kit's cells.
synth -flatten -top $top
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean

# Constants become tie cells; a port wired straight to another port (t8 is
# code3) gets a real buffer so every subcircuit port is its own net.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# The decoder must be purely combinational kit cells, with no loops.
check -assert
select -assert-none {t:$*}
select -assert-none {t:sg13g2_df* t:sg13g2_sdf* t:sg13g2_dl* t:sg13g2_*lgcp*}

tee -q -o $stat stat -liberty $lib
write_json $json
