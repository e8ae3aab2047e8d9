*-------------------------------------------------------------------------------
* hd3.sp    third harmonic at the lowest and top codes
*-------------------------------------------------------------------------------

.include ../design/pga_channel.spice
.include ../design/pga_reference.spice
.include fingers.inc

.param vdd=1.2 ibench=100u code=0 att=0 dcoc=0 offset=25m amp=0.1
.csparam att_high = {att}
.csparam loop_on = {dcoc}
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
* With dcoc low the mixer sits behind its own dc block. With dcoc high it is
* dc-coupled and floats, with its offset in series.
bsp    tonep srcp v = {amp/2} * sin(2*pi*{tone}*time) * min(time/{tramp}, 1)
bsn    tonen srcn v = {-amp/2} * sin(2*pi*{tone}*time) * min(time/{tramp}, 1)
.if (dcoc == 0)
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
rsp    tonep mixp 50
rsn    tonen mixn 50
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  50p
cbn    mixn inn  50p
.else
vsp    srcp mixc dc {offset/2} ac 0.5
vsn    srcn mixc dc {-offset/2} ac 0.5 180
rsp    tonep inp  50
rsn    tonen inn  50
csp    inp  0    0.5p
csn    inn  0    0.5p
.endif

* code pins, static levels through 1 kohm
vc0    c0   0    {vdd*(code-2*floor(code/2))}
vc1    c1   0    {vdd*(floor(code/2)-2*floor(code/4))}
vc2    c2   0    {vdd*(floor(code/4)-2*floor(code/8))}
vc3    c3   0    {vdd*floor(code/8)}
rc0    c0   code0 1k
rc1    c1   code1 1k
rc2    c2   code2 1k
rc3    c3   code3 1k
vatt   a    0    {vdd*att}
ratt   a    att  1k
vdcoc  l    0    {vdd*dcoc}
rdcoc  l    dcoc 1k

xdut   inp inn outp outn code0 code1 code2 code3 att dcoc ibias vdd 0 pga_channel

cop    outp loadp 100n
con    outn loadn 100n
rlp    loadp 0   50
rln    loadn 0   50

.control
set wr_singlescale
set wr_vecnames
set ext = .txt

* With att high only the lowest code is judged, at four times the pin level.
if att_high > 0.5
  set codes = ( "00" )
else
  set codes = ( "00" "15" )
end

foreach code $codes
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
  * A 200 ps step read HD3 within 0.005 dB of a 50 ps one. Solver steps of up
  * to 500 ps, recorded on the 200 ps grid, read it within 0.02 dB of 200 ps
  * steps at ff_hot_low in both bias modes, in two thirds of the time.
  save loadp loadn
  foreach stage s1 s2 s3 out
    foreach part pair tail
      foreach side p n
        save x{$part}{$stage}{$side}.dc x{$part}{$stage}{$side}.sc @n.x{$part}{$stage}{$side}.xm.nsg13_lv_nmos[vdss]
      end
    end
  end
  if loop_on > 0.5
    save @n.xdut.xloop.xpa.nsg13_lv_pmos[vds] @n.xdut.xloop.xpa.nsg13_lv_pmos[vdss]
    save @n.xdut.xloop.xpb.nsg13_lv_pmos[vds] @n.xdut.xloop.xpb.nsg13_lv_pmos[vdss]
    save @n.xdut.xloop.xm1.nsg13_lv_nmos[vds] @n.xdut.xloop.xm1.nsg13_lv_nmos[vdss]
    save @n.xdut.xloop.xm2.nsg13_lv_nmos[vds] @n.xdut.xloop.xm2.nsg13_lv_nmos[vdss]
    save @n.xdut.xloop.xm5.nsg13_lv_nmos[vds] @n.xdut.xloop.xm5.nsg13_lv_nmos[vdss]
  end
  tran 200p 400n 0 500p

  * smallest Vds - Vdsat of each pair and tail over the window, from the
  * shadow fingers
  foreach stage s1 s2 s3 out
    foreach part pair tail
      foreach side p n
        let margin = v(x{$part}{$stage}{$side}.dc) - v(x{$part}{$stage}{$side}.sc) - @n.x{$part}{$stage}{$side}.xm.nsg13_lv_nmos[vdss]
        meas tran margin_{$stage}_{$part}{$side}_code{$code} min margin from=200n to=400n
      end
    end
  end

  * the loop's pairs and its integrator's tail, a schematic block
  if loop_on > 0.5
    foreach device xpa xpb
      let margin = @n.xdut.xloop.{$device}.nsg13_lv_pmos[vds] - @n.xdut.xloop.{$device}.nsg13_lv_pmos[vdss]
      meas tran margin_loop_{$device}_code{$code} min margin from=200n to=400n
    end
    foreach device xm1 xm2 xm5
      let margin = @n.xdut.xloop.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xloop.{$device}.nsg13_lv_nmos[vdss]
      meas tran margin_loop_{$device}_code{$code} min margin from=200n to=400n
    end
  end
  * record on the 200 ps grid
  let vload = v(loadp) - v(loadn)
  linearize vload
  wrdata tran_code$code$ext vload
  destroy all
end
.endc

.end
