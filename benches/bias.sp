*-------------------------------------------------------------------------------
* bias.sp    idle current of every copy of the bench current
*-------------------------------------------------------------------------------

.include ../design/pga_channel.spice
.include fingers.inc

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

* attenuator out, offset loop off
ratt   att  0    1k
rdcoc  dcoc 0    1k

xdut   inp inn outp outn code0 code1 code2 code3 att dcoc ibias vdd 0 pga_channel

cop    outp loadp 100n
con    outn loadn 100n
rlp    loadp 0   50
rln    loadn 0   50

.control
save @n.xdut.xbias.xmpr.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpv.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmpo.nsg13_lv_pmos[ids]
foreach stage s1 s2 s3 out
  save @n.xtail{$stage}p.xm.nsg13_lv_nmos[ids] @n.xtail{$stage}n.xm.nsg13_lv_nmos[ids]
end
tran 1n 300n

* copies, averaged over the idle window
* Each tail is 28 fingers a side in the gain stages and 128 in the output
* stage, read from its shadow finger.
let reference = @n.xdut.xbias.xmpr.nsg13_lv_pmos[ids]
let replica_gain = @n.xdut.xbias.xmpv.nsg13_lv_pmos[ids]
let replica_out = @n.xdut.xbias.xmpo.nsg13_lv_pmos[ids]
let tail_s1 = 28 * (@n.xtails1p.xm.nsg13_lv_nmos[ids] + @n.xtails1n.xm.nsg13_lv_nmos[ids]) / 2
let tail_s2 = 28 * (@n.xtails2p.xm.nsg13_lv_nmos[ids] + @n.xtails2n.xm.nsg13_lv_nmos[ids]) / 2
let tail_s3 = 28 * (@n.xtails3p.xm.nsg13_lv_nmos[ids] + @n.xtails3n.xm.nsg13_lv_nmos[ids]) / 2
let tail_out = 128 * (@n.xtailoutp.xm.nsg13_lv_nmos[ids] + @n.xtailoutn.xm.nsg13_lv_nmos[ids]) / 2
meas tran reference_a avg reference from=200n to=300n
meas tran replica_gain_a avg replica_gain from=200n to=300n
meas tran replica_out_a avg replica_out from=200n to=300n
meas tran tail_s1_a avg tail_s1 from=200n to=300n
meas tran tail_s2_a avg tail_s2 from=200n to=300n
meas tran tail_s3_a avg tail_s3 from=200n to=300n
meas tran tail_out_a avg tail_out from=200n to=300n

* error against the design value of each copy
let reference_err_pct = 100 * (reference_a / 4500e-6 - 1)
let replica_gain_err_pct = 100 * (replica_gain_a / 175e-6 - 1)
let replica_out_err_pct = 100 * (replica_out_a / 250e-6 - 1)
let tail_s1_err_pct = 100 * (tail_s1_a / 1750e-6 - 1)
let tail_s2_err_pct = 100 * (tail_s2_a / 1750e-6 - 1)
let tail_s3_err_pct = 100 * (tail_s3_a / 1750e-6 - 1)
let tail_out_err_pct = 100 * (tail_out_a / 8000e-6 - 1)
* largest error of the reference and the tails, and of the two replica feeds
let copies = vector(5)
let copies[0] = abs(reference_err_pct)
let copies[1] = abs(tail_s2_err_pct)
let copies[2] = abs(tail_s3_err_pct)
let copies[3] = abs(tail_out_err_pct)
let copies[4] = abs(tail_s1_err_pct)
let copy_err_pct = vecmax(copies)
let feeds = vector(2)
let feeds[0] = abs(replica_gain_err_pct)
let feeds[1] = abs(replica_out_err_pct)
let replica_err_pct = vecmax(feeds)
print reference_err_pct replica_gain_err_pct replica_out_err_pct
print tail_s1_err_pct tail_s2_err_pct tail_s3_err_pct tail_out_err_pct copy_err_pct replica_err_pct
.endc

.end
