*-------------------------------------------------------------------------------
* attenuator.sp    input attenuator into stage 1, loss at 10 MHz
*-------------------------------------------------------------------------------

.include ../design/pga_attenuator.spice
.include ../design/pga_stage1.spice
.include ../design/pga_bias.spice

.param vdd=1.2 att=1

* supply and bench current
vdd    vdd  0    {vdd}
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V

xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias

* ideal differential drive at the stage-1 gate level
ecm    cm   0    vcm_gain 0 1
vsp    inp  cm   dc 0 ac 0.5
vsn    inn  cm   dc 0 ac 0.5 180

* switch lines as the decoder drives them
vshunt shunt_n  0 {vdd*(1-att)}
vbypas bypass_n 0 {vdd*att}

xdut   inp  inn  gp   gn   shunt_n bypass_n vcm_gain 0 pga_attenuator

* stage 1 at its top setting
xs1    gp   gn   o1p  o1n  vdd vdd vdd vdd vdd vcm_gain vbn_gain vdd 0 pga_stage1

.control
set num_threads=1
save inp inn gp gn

* att high
ac lin 1 10meg 10meg
let loss_db = -db((v(gp) - v(gn)) / (v(inp) - v(inn)))
echo "loss_db = $&loss_db"

* att low
alterparam att = 0
reset
save inp inn gp gn
ac lin 1 10meg 10meg
let insertion_db = -db((v(gp) - v(gn)) / (v(inp) - v(inn)))
echo "insertion_db = $&insertion_db"
.endc

.end
