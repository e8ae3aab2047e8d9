*-------------------------------------------------------------------------------
* output.sp    output stage alone, gain and bandwidth into 50 ohm
*-------------------------------------------------------------------------------

.include ../design/pga_output.spice
.include ../design/pga_bias.spice
.include ../design/pga_coupling.spice

.param vdd=1.2

* supply and bench current
vdd    vdd  0    {vdd}
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V

* ideal drive into the coupling in front of the stage
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180

xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias
xc3    srcp srcn inp  inn  0 pga_coupling
xdut   inp  inn  outp outn vcm_out vbn_out vdd 0 pga_output

* 50 ohm loads behind dc blocks, as in the channel bench
cop    outp loadp 100n
con    outn loadn 100n
rlp    loadp 0   50
rln    loadn 0   50

.control
set num_threads=1
save srcp srcn loadp loadn
ac dec 40 1meg 100g
let hdb = db((v(loadp) - v(loadn)) / (v(srcp) - v(srcn)))
meas ac gain_db find hdb at=10meg
let corner = gain_db - 3
meas ac fhigh when hdb=corner fall=1 from=10meg
let bw_mhz = fhigh / 1e6
print gain_db
print bw_mhz
.endc

.end
