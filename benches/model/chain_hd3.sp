*-------------------------------------------------------------------------------
* chain_hd3.sp    third harmonic of the channel or model at the top code
*-------------------------------------------------------------------------------

.include header.spice
.include dut.spice
.include params.spice

* gmin stepping from the start, as in block.sp
.option noopiter

.param code=15 amp=0.1 tone=20meg tramp=50n
.csparam swing = {swing}

* supply and bench current
vdd    vdd  0    {vdd}
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V

* mixer model with the tone, ramped in over one cycle, at the level of vlevel
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
vlevel tone_level 0 {amp}
bsp    tonep srcp v = v(tone_level) / 2 * sin(2*pi*{tone}*time) * min(time/{tramp}, 1)
bsn    tonen srcn v = -v(tone_level) / 2 * sin(2*pi*{tone}*time) * min(time/{tramp}, 1)
rsp    tonep mixp 50
rsn    tonen mixn 50
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  50p
cbn    mixn inn  50p

* code pins, static levels through 1 kohm, att and dcoc low
vc0    c0   0    {vdd*(code-2*floor(code/2))}
vc1    c1   0    {vdd*(floor(code/2)-2*floor(code/4))}
vc2    c2   0    {vdd*(floor(code/4)-2*floor(code/8))}
vc3    c3   0    {vdd*floor(code/8)}
rc0    c0   code0 1k
rc1    c1   code1 1k
rc2    c2   code2 1k
rc3    c3   code3 1k
ratt   att  0    1k
rdcoc  dcoc 0    1k

* 50 ohm loads behind dc blocks
cop    outp loadp 100n
con    outn loadn 100n
rlp    loadp 0   50
rln    loadn 0   50

.control
set wr_singlescale
set wr_vecnames
set num_threads=1

* source level for the asked swing across the load
ac lin 1 20meg 20meg
let through = mag((v(loadp) - v(loadn)) / (v(srcp) - v(srcn)))
let level = swing / 2 / through
alter vlevel dc = level

* ramp, then eight whole cycles
* A step of 0.8 ns keeps the 20 points a third-harmonic cycle that the reader
* needs. The one-cycle ramp read the channel's HD3 within 0.07 dB of the hd3
* bench's two-cycle ramp and 50 ps step at tt.
save loadp loadn
tran 0.8n 450n 0 0.8n
let vload = v(loadp) - v(loadn)
wrdata chain_hd3.txt vload
.endc

.end
