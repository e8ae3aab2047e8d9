*-------------------------------------------------------------------------------
* loop.sp    stage 1 with its offset loop running
*-------------------------------------------------------------------------------

.include header.spice
.include dut.spice

* gmin stepping from the start, as in block.sp
.option klu noopiter

.csparam supply_v = {vdd}

* supply, bench current and bias
vdd    vdd  0    {vdd}
vsense vdd  vdds 0
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V
xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias

* offset loop on
von    dcoc_on  0 {vdd}
voff   dcoc_off 0 0

* mixer model, dc-coupled and floating
* Without the 50 pF blocks the lower corner is the loop's own, and the gates
* take their common mode from stage 1's bias.
vsp    srcp mixc dc 0 ac 0.5
vsn    srcn mixc dc 0 ac 0.5 180
rsp    srcp inp  50
rsn    srcn inn  50
csp    inp  0    0.5p
csn    inn  0    0.5p

* array taps, stepped from the control section
vg1    g1   0    0
vg2    g2   0    0
vg3    g3   0    0
vg4    g4   0    0
vg5    g5   0    0

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
set ext = .txt
set supply = $&supply_v

* stage 1's response at its lowest and highest settings
foreach s 0 5
  let level = $supply * ($s gt 0)
  alter vg1 dc = level
  alter vg2 dc = level
  alter vg3 dc = level
  alter vg4 dc = level
  alter vg5 dc = level
  ac dec 40 1k 100meg
  let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata loop_setting$s$ext a
  destroy all
end
.endc

.end
