*-------------------------------------------------------------------------------
* block_hd3.sp    third harmonic of one stage alone
*-------------------------------------------------------------------------------

.include header.spice
.include dut.spice
.include params.spice

.param setting=5 amp=0.1 tone=20meg tramp=50n rload=50
.csparam swing = {swing}

* Extraction leaves each resistor's poly end pieces as nets that only
* capacitors reach. At the default abstol of 1 pA the transient of the drawn
* output stage stopped at 19 ps with its timestep too small.
.option abstol=1e-10

* gmin stepping from the start, as in block.sp
.option noopiter

* supply, bench current and bias
vdd    vdd  0    {vdd}
vsense vdd  vdds 0
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V
xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias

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

* array taps at the top setting
vg1    g1   0    {setting >= 1 ? vdd : 0}
vg2    g2   0    {setting >= 2 ? vdd : 0}
vg3    g3   0    {setting >= 3 ? vdd : 0}
vg4    g4   0    {setting >= 4 ? vdd : 0}
vg5    g5   0    {setting >= 5 ? vdd : 0}

.control
set wr_singlescale
set wr_vecnames
set num_threads=1

* source level for the asked swing across the outputs
ac lin 1 20meg 20meg
let through = mag((v(outp) - v(outn)) / (v(srcp) - v(srcn)))
let level = swing / 2 / through
alter vlevel dc = level

* ramp, then eight whole cycles
* A step of 0.8 ns keeps the 20 points a third-harmonic cycle that the reader
* needs.
save outp outn
tran 0.8n 450n 0 0.8n
let vout = v(outp) - v(outn)
wrdata block_hd3.txt vout
.endc

.end
