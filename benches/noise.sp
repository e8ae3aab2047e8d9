*-------------------------------------------------------------------------------
* noise.sp    input-referred noise at the top code
*-------------------------------------------------------------------------------

.include ../design/pga_channel.spice
.include ../design/pga_reference.spice

.param vdd=1.2 ibench=100u dcoc=0 offset=25m

* supply, and the bench current or, with ibench = 0, pga_reference
* The reference's Q output feeds a second pga_bias, the Q channel's pin, on
* its own supply.
vdd    vdd  0    {vdd}
bibias ibias 0    i = {ibench} * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V
.if (ibench == 0)
xref   ibias ibias_q vdd 0 pga_reference
xbiasq ibias_q vbn_q vcm_q vbno_q vcmo_q vddq 0 pga_bias
vddq   vddq 0    {vdd}
.endif

* mixer model; its resistors are left noiseless, as the limit excludes the source
* With dcoc high it is dc-coupled and floats, with its offset in series.
.if (dcoc == 0)
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
rsp    srcp mixp 50 noisy=0
rsn    srcn mixn 50 noisy=0
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  50p
cbn    mixn inn  50p
.else
vsp    srcp mixc dc {offset/2} ac 0.5
vsn    srcn mixc dc {-offset/2} ac 0.5 180
rsp    srcp inp  50 noisy=0
rsn    srcn inn  50 noisy=0
csp    inp  0    0.5p
csn    inn  0    0.5p
.endif

* code 15
vc     c    0    {vdd}
rc0    c    code0 1k
rc1    c    code1 1k
rc2    c    code2 1k
rc3    c    code3 1k

* attenuator out
ratt   att  0    1k

* offset loop enable
vdcoc  l    0    {vdd*dcoc}
rdcoc  l    dcoc 1k

xdut   inp inn outp outn code0 code1 code2 code3 att dcoc ibias vdd 0 pga_channel

cop    outp loadp 100n
con    outn loadn 100n
rlp    loadp 0   50
rln    loadn 0   50

.control
set num_threads=1

* gain from the stage-1 input at 10 MHz
ac lin 1 10meg 10meg
let gain = mag((v(loadp) - v(loadn)) / (v(inp) - v(inn)))
let gain_top_db = db(gain)
print gain_top_db

* output noise over a 200 kHz band centred on 10 MHz
* The summary plot holds each device's rms noise over the band, which the
* post script turns into input-referred densities.
let band = 200e3
print gain band > noise_gain.txt
noise v(loadp, loadn) vsp lin 3 9.9meg 10.1meg 1
print all > noise_terms.txt
setplot noise1
let vn_in_nv = 1e9 * onoise_spectrum[1] / ac1.gain
print vn_in_nv

* input-referred spectrum from 100 kHz to 1 GHz
* The output density is divided by the gain from the stage-1 input, so the
* curve reads vn_in_nv at 10 MHz. Both sweeps end on a decade because ac
* stretches its steps to reach any other end point and noise does not.
ac dec 20 100k 1g
let gain_sweep = mag((v(loadp) - v(loadn)) / (v(inp) - v(inn)))
noise v(loadp, loadn) vsp dec 20 100k 1g
setplot noise3
let vn_nv = 1e9 * onoise_spectrum / ac2.gain_sweep
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt vn_nv
.endc

.end
