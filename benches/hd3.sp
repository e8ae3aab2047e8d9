*-------------------------------------------------------------------------------
* hd3.sp    third harmonic at the lowest and top codes
*-------------------------------------------------------------------------------

.include ../design/pga_channel.spice
.include ../design/pga_reference.spice

.param vdd=1.2 ibench=100u code=0 amp=0.1
.param tone=20meg tramp=100n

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

* mixer model, tone ramped in over two cycles from the operating point
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
bsp    tonep srcp v = {amp/2} * sin(2*pi*{tone}*time) * min(time/{tramp}, 1)
bsn    tonen srcn v = {-amp/2} * sin(2*pi*{tone}*time) * min(time/{tramp}, 1)
rsp    tonep mixp 50
rsn    tonen mixn 50
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  50p
cbn    mixn inn  50p

* code pins, static levels through 1 kohm
vc0    c0   0    {vdd*(code-2*floor(code/2))}
vc1    c1   0    {vdd*(floor(code/2)-2*floor(code/4))}
vc2    c2   0    {vdd*(floor(code/4)-2*floor(code/8))}
vc3    c3   0    {vdd*floor(code/8)}
rc0    c0   code0 1k
rc1    c1   code1 1k
rc2    c2   code2 1k
rc3    c3   code3 1k

xdut   inp inn outp outn code0 code1 code2 code3 ibias vdd 0 pga_channel

cop    outp loadp 100n
con    outn loadn 100n
rlp    loadp 0   50
rln    loadn 0   50

.control
set wr_singlescale
set wr_vecnames
set ext = .txt
foreach code 00 15
  alterparam code = $code
  alterparam amp = 0.1
  reset

  * source level for 200 mVppd across the load
  ac lin 1 20meg 20meg
  let through = mag((v(loadp) - v(loadn)) / (v(srcp) - v(srcn)))
  let level = 0.1 / through
  alterparam amp = $&level
  reset

  * ramp, two cycles to settle, then four whole cycles
  save loadp loadn
  save xdut.o1p xdut.o1n xdut.xs1.sp xdut.xs1.sn
  save xdut.o2p xdut.o2n xdut.xs2.sp xdut.xs2.sn
  save @n.xdut.xs2.xm1a.nsg13_lv_nmos[vdss] @n.xdut.xs2.xm2a.nsg13_lv_nmos[vdss] @n.xdut.xs2.xt1a.nsg13_lv_nmos[vdss] @n.xdut.xs2.xt2a.nsg13_lv_nmos[vdss]
  save xdut.o3p xdut.o3n xdut.xs3.sp xdut.xs3.sn
  save @n.xdut.xs3.xm1a.nsg13_lv_nmos[vdss] @n.xdut.xs3.xm2a.nsg13_lv_nmos[vdss] @n.xdut.xs3.xt1a.nsg13_lv_nmos[vdss] @n.xdut.xs3.xt2a.nsg13_lv_nmos[vdss]
  save outp outn xdut.xout.sp xdut.xout.sn
  save @n.xdut.xout.xm1a.nsg13_lv_nmos[vdss] @n.xdut.xout.xm2a.nsg13_lv_nmos[vdss] @n.xdut.xout.xt10.nsg13_lv_nmos[vdss] @n.xdut.xout.xt20.nsg13_lv_nmos[vdss]
  tran 50p 400n 0 50p
  let vload = v(loadp) - v(loadn)
  wrdata tran_code$code$ext vload

  * smallest Vds - Vdsat of each pair and tail over the window
  * Extraction renames stage 1's devices finger by finger, so its Vds comes
  * from its own labelled nets and its Vdsat from the same fingers of S2,
  * which sit on the same gate lines at the same current density.
  let pairp = v(xdut.o1p) - v(xdut.xs1.sp) - @n.xdut.xs2.xm1a.nsg13_lv_nmos[vdss]
  let pairn = v(xdut.o1n) - v(xdut.xs1.sn) - @n.xdut.xs2.xm2a.nsg13_lv_nmos[vdss]
  let tailp = v(xdut.xs1.sp) - @n.xdut.xs2.xt1a.nsg13_lv_nmos[vdss]
  let tailn = v(xdut.xs1.sn) - @n.xdut.xs2.xt2a.nsg13_lv_nmos[vdss]
  meas tran margin_s1_pairp_code$code min pairp from=200n to=400n
  meas tran margin_s1_pairn_code$code min pairn from=200n to=400n
  meas tran margin_s1_tailp_code$code min tailp from=200n to=400n
  meas tran margin_s1_tailn_code$code min tailn from=200n to=400n
  let pairp = v(xdut.o2p) - v(xdut.xs2.sp) - @n.xdut.xs2.xm1a.nsg13_lv_nmos[vdss]
  let pairn = v(xdut.o2n) - v(xdut.xs2.sn) - @n.xdut.xs2.xm2a.nsg13_lv_nmos[vdss]
  let tailp = v(xdut.xs2.sp) - @n.xdut.xs2.xt1a.nsg13_lv_nmos[vdss]
  let tailn = v(xdut.xs2.sn) - @n.xdut.xs2.xt2a.nsg13_lv_nmos[vdss]
  meas tran margin_s2_pairp_code$code min pairp from=200n to=400n
  meas tran margin_s2_pairn_code$code min pairn from=200n to=400n
  meas tran margin_s2_tailp_code$code min tailp from=200n to=400n
  meas tran margin_s2_tailn_code$code min tailn from=200n to=400n
  let pairp = v(xdut.o3p) - v(xdut.xs3.sp) - @n.xdut.xs3.xm1a.nsg13_lv_nmos[vdss]
  let pairn = v(xdut.o3n) - v(xdut.xs3.sn) - @n.xdut.xs3.xm2a.nsg13_lv_nmos[vdss]
  let tailp = v(xdut.xs3.sp) - @n.xdut.xs3.xt1a.nsg13_lv_nmos[vdss]
  let tailn = v(xdut.xs3.sn) - @n.xdut.xs3.xt2a.nsg13_lv_nmos[vdss]
  meas tran margin_s3_pairp_code$code min pairp from=200n to=400n
  meas tran margin_s3_pairn_code$code min pairn from=200n to=400n
  meas tran margin_s3_tailp_code$code min tailp from=200n to=400n
  meas tran margin_s3_tailn_code$code min tailn from=200n to=400n
  let pairp = v(outp) - v(xdut.xout.sp) - @n.xdut.xout.xm1a.nsg13_lv_nmos[vdss]
  let pairn = v(outn) - v(xdut.xout.sn) - @n.xdut.xout.xm2a.nsg13_lv_nmos[vdss]
  let tailp = v(xdut.xout.sp) - @n.xdut.xout.xt10.nsg13_lv_nmos[vdss]
  let tailn = v(xdut.xout.sn) - @n.xdut.xout.xt20.nsg13_lv_nmos[vdss]
  meas tran margin_out_pairp_code$code min pairp from=200n to=400n
  meas tran margin_out_pairn_code$code min pairn from=200n to=400n
  meas tran margin_out_tailp_code$code min tailp from=200n to=400n
  meas tran margin_out_tailn_code$code min tailn from=200n to=400n
  destroy all
end
.endc

.end
