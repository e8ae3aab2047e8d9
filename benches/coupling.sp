*-------------------------------------------------------------------------------
* coupling.sp    one coupling against the output stage's input, lower corner
*-------------------------------------------------------------------------------

.include ../design/pga_coupling.spice
.include ../design/pga_output.spice
.include ../design/pga_bias.spice

.param vdd=1.2

* supply and bench current
vdd    vdd  0    {vdd}
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V

* ideal drive, so the corner is the coupling's own
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180

xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias
xdut   srcp srcn inp  inn  0 pga_coupling
xout   inp  inn  outp outn vcm_out vbn_out vdd 0 pga_output

* output stage into its 50 ohm loads
cop    outp loadp 100n
con    outn loadn 100n
rlp    loadp 0   50
rln    loadn 0   50

.control
set num_threads=1
save srcp srcn inp inn
ac dec 40 10k 100meg
let hdb = db((v(inp) - v(inn)) / (v(srcp) - v(srcn)))
meas ac pass_db find hdb at=10meg
let corner = pass_db - 3
meas ac flow when hdb=corner rise=1
let f_low_mhz = flow / 1e6
print pass_db
print f_low_mhz
.endc

.end
