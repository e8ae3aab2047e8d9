*-------------------------------------------------------------------------------
* bias.sp    idle current of every copy of the bench current
*-------------------------------------------------------------------------------

.include ../design/pga_channel.spice

.param vdd=1.2

* supply and bench current
vdd    vdd  0    {vdd}
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V

* mixer model, idle
rsp    mixp 0    50
rsn    mixn 0    50
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  50p
cbn    mixn inn  50p

* code 15
vc     c    0    {vdd}
rc0    c    code0 1k
rc1    c    code1 1k
rc2    c    code2 1k
rc3    c    code3 1k

xdut   inp inn outp outn code0 code1 code2 code3 ibias vdd 0 pga_channel

cop    outp loadp 100n
con    outn loadn 100n
rlp    loadp 0   50
rln    loadn 0   50

.control
* Stage 1 is drawn and extracted finger by finger, so its tails are not
* probed here. They are the same fingers on the same gate line and source
* level as the S2 and S3 tails below, and the hd3 bench prints their margin.
save @n.xdut.xbias.xmpr.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpv.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmpo.nsg13_lv_pmos[ids]
save @n.xdut.xs2.xt1a.nsg13_lv_nmos[ids] @n.xdut.xs2.xt2a.nsg13_lv_nmos[ids]
save @n.xdut.xs3.xt1a.nsg13_lv_nmos[ids] @n.xdut.xs3.xt2a.nsg13_lv_nmos[ids]
save @n.xdut.xout.xt10.nsg13_lv_nmos[ids] @n.xdut.xout.xt20.nsg13_lv_nmos[ids]
tran 1n 300n

* copies, averaged over the idle window
let reference = @n.xdut.xbias.xmpr.nsg13_lv_pmos[ids]
let replica_gain = @n.xdut.xbias.xmpv.nsg13_lv_pmos[ids]
let replica_out = @n.xdut.xbias.xmpo.nsg13_lv_pmos[ids]
let tail_s2 = 4 * (@n.xdut.xs2.xt1a.nsg13_lv_nmos[ids] + @n.xdut.xs2.xt2a.nsg13_lv_nmos[ids]) / 2
let tail_s3 = 4 * (@n.xdut.xs3.xt1a.nsg13_lv_nmos[ids] + @n.xdut.xs3.xt2a.nsg13_lv_nmos[ids]) / 2
let tail_out = 8 * (@n.xdut.xout.xt10.nsg13_lv_nmos[ids] + @n.xdut.xout.xt20.nsg13_lv_nmos[ids]) / 2
meas tran reference_a avg reference from=200n to=300n
meas tran replica_gain_a avg replica_gain from=200n to=300n
meas tran replica_out_a avg replica_out from=200n to=300n
meas tran tail_s2_a avg tail_s2 from=200n to=300n
meas tran tail_s3_a avg tail_s3 from=200n to=300n
meas tran tail_out_a avg tail_out from=200n to=300n

* error against the design value of each copy
let reference_err_pct = 100 * (reference_a / 3500e-6 - 1)
let replica_gain_err_pct = 100 * (replica_gain_a / 175e-6 - 1)
let replica_out_err_pct = 100 * (replica_out_a / 200e-6 - 1)
let tail_s2_err_pct = 100 * (tail_s2_a / 1750e-6 - 1)
let tail_s3_err_pct = 100 * (tail_s3_a / 1750e-6 - 1)
let tail_out_err_pct = 100 * (tail_out_a / 8000e-6 - 1)
* largest error of the reference and the tails, and of the two replica feeds
let copies = vector(4)
let copies[0] = abs(reference_err_pct)
let copies[1] = abs(tail_s2_err_pct)
let copies[2] = abs(tail_s3_err_pct)
let copies[3] = abs(tail_out_err_pct)
let copy_err_pct = vecmax(copies)
let feeds = vector(2)
let feeds[0] = abs(replica_gain_err_pct)
let feeds[1] = abs(replica_out_err_pct)
let replica_err_pct = vecmax(feeds)
print reference_err_pct replica_gain_err_pct replica_out_err_pct
print tail_s2_err_pct tail_s3_err_pct tail_out_err_pct copy_err_pct replica_err_pct
.endc

.end
