*-------------------------------------------------------------------------------
* powerup.sp    whole channel from a supply ramp, code 15
*-------------------------------------------------------------------------------

.include ../design/pga_channel.spice
.include ../design/pga_reference.spice

.param vdd=1.2 ibench=100u amp=1m tone=10meg
.param ton=5u tramp=200n

* supply ramp, and the bench current or, with ibench = 0, pga_reference
* The bench sink has a smooth knee near 0.1 V, as an nmos mirror would, so
* it cannot pull the pin below ground while the supply is still low. A knee
* made of min and max stalled the code-15 transient of the hd3 bench. The
* reference starts from the same ramp. Its Q output feeds a second pga_bias,
* the Q channel's pin, on its own supply, so the power below is this
* channel's and the whole reference's.
vdd    vdd  0    pwl(0 0 1u {vdd})
bibias ibias 0    i = {ibench} * tanh(v(ibias) / 0.05)
.if (ibench == 0)
xref   ibias ibias_q vdd 0 pga_reference
xbiasq ibias_q vbn_q vcm_q vbno_q vcmo_q vddq 0 pga_bias
vddq   vddq 0    pwl(0 0 1u {vdd})
.endif

* mixer model, 10 MHz tone from 5 us, ramped in over two cycles
* The 10 pF dc block charges through the 70 kohm gate bias in 0.7 us; the
* 50 pF of the other benches would still be settling at the idle window.
vsp    srcp 0    dc 0
vsn    srcn 0    dc 0
bsp    tonep srcp v = {amp/2} * sin(2*pi*{tone}*(time-{ton})) * min(max(time-{ton}, 0)/{tramp}, 1)
bsn    tonen srcn v = {-amp/2} * sin(2*pi*{tone}*(time-{ton})) * min(max(time-{ton}, 0)/{tramp}, 1)
rsp    tonep mixp 50
rsn    tonen mixn 50
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  10p
cbn    mixn inn  10p

* code 15, asserted at 1.5 us with 200 ps edges through 1 kohm
vc     c    0    pwl(0 0 1.5u 0 1.5002u {vdd})
rc0    c    code0 1k
rc1    c    code1 1k
rc2    c    code2 1k
rc3    c    code3 1k

* attenuator out, offset loop off
ratt   att  0    1k
rdcoc  dcoc 0    1k

xdut   inp inn outp outn code0 code1 code2 code3 att dcoc ibias vdd 0 pga_channel

* 4.7 nF blocks settle in 0.5 us, so their charging current is gone from the
* idle window, and still cost under 0.01 dB at 10 MHz
cop    outp loadp 4.7n
con    outn loadn 4.7n
rlp    loadp 0   50
rln    loadn 0   50

.control
set wr_singlescale
set wr_vecnames
save loadp loadn inp inn vdd i(vdd)
* Records at 1 ns with internal steps up to 5 ns read the gain within
* 0.001 dB and the power within 0.001 mW of 1 ns steps at tt, in a quarter of
* the time.
tran 1n 6.2u 0 5n

* idle supply power, bench current or reference included, 4 to 5 us
let supply = -i(vdd) * v(vdd)
meas tran power_w avg supply from=4u to=5u
let power_mw = 1e3 * power_w
print power_mw

* tone records for the post script, the last eight cycles from 5.4 us
let vload = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
linearize vload vin
wrdata powerup_load.txt vload
wrdata powerup_input.txt vin
.endc

.end
