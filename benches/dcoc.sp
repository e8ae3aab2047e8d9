*-------------------------------------------------------------------------------
* dcoc.sp    offset loop around stage 1: offset, settling, margin
*-------------------------------------------------------------------------------

.include ../design/pga_stage1.spice
.include ../design/pga_bias.spice
.include ../design/pga_coupling.spice
.include ../design/pga_stage.spice
.include ../design/pga_dcoc.spice

.param vdd=1.2 setting=5 offset=25m enable=0 tramp=1u
.csparam supply_v = {vdd}

* supply ramp and bench current
vdd    vdd  0    dc {vdd} pwl(0 0 {tramp} {vdd})
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V

* floating mixer, 50 ohm and 0.5 pF a side, its offset in series
vsp    srcp mixc dc {offset/2}
vsn    srcn mixc dc {-offset/2}
rsp    srcp inp  50
rsn    srcn inn  50
csp    inp  0    0.5p
csn    inn  0    0.5p

* thermometer lines, setting k turns g1 to gk on, through 1 kohm
vg1    l1   0    {vdd*min(1, max(0, setting))}
vg2    l2   0    {vdd*min(1, max(0, setting-1))}
vg3    l3   0    {vdd*min(1, max(0, setting-2))}
vg4    l4   0    {vdd*min(1, max(0, setting-3))}
vg5    l5   0    {vdd*min(1, max(0, setting-4))}
rg1    l1   g1   1k
rg2    l2   g2   1k
rg3    l3   g3   1k
rg4    l4   g4   1k
rg5    l5   g5   1k

* loop lines as the decoder drives them, high from the start or, with
* enable > 0, rising at that time with a 1 ns edge
bon    lon  0    v = v(vdd) * (enable > 0 ? min(max((time - enable) / 1n, 0), 1) : 1)
boff   loff 0    v = v(vdd) - v(lon)
ron    lon  dcoc_on  1k
roff   loff dcoc_off 1k

xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias
xdut   inp inn o1p o1n g1 g2 g3 g4 g5 vcm_gain vbn_gain vdd 0 pga_stage1

* load: interstage coupling and S2 at setting 0, as in the channel
xc1    o1p  o1n  i2p  i2n  0 pga_coupling
xs2    i2p  i2n  o2p  o2n  0 0 0 0 0 vcm_gain vbn_gain vdd 0 pga_stage

* loop, its sense pins behind a break that is closed for the transients
* For the loop gain the break opens above a few hertz: the inductors keep
* the dc path, and the test source drives the sense pins through the
* capacitors. The sense pins load stage 1 with only the 100 kohm inputs.
lbp    o1p  sensep 1n
lbn    o1n  sensen 1n
vtp    tstp 0    dc 0 ac 0.5
vtn    tstn 0    dc 0 ac 0.5 180
cbp    tstp sensep 1a
cbn    tstn sensen 1a
xloop  sensep sensen o1p o1n dcoc_on dcoc_off vbn_gain vdd 0 pga_dcoc

.control
set num_threads=1

* Running extremes are kept in variables, because each run's vectors go with
* its plot.
set worst_offset = 0
set least_margin = 1
set slowest_ramp = 0
set settled_all = 1

* settled offset from the supply ramp, both signs and both ends of stage 1
* A case whose offset has not settled by the end of the run gets no
* settling time, so settle_ramp_us is not printed at all.
foreach setting 0 5
  foreach sign 1 -1
    if $sign > 0
      set case = plus
    else
      set case = minus
    end
    let value = 0.025 * $sign
    alterparam setting = $setting
    alterparam offset = $&value
    alterparam enable = 0
    reset
    save o1p o1n
    foreach device xpa xpb
      save @n.xloop.{$device}.nsg13_lv_pmos[vds] @n.xloop.{$device}.nsg13_lv_pmos[vdss]
    end
    foreach device xm1 xm2 xm5
      save @n.xloop.{$device}.nsg13_lv_nmos[vds] @n.xloop.{$device}.nsg13_lv_nmos[vdss]
    end
    tran 10n 10u 0 20n
    let error = abs(v(o1p) - v(o1n))
    meas tran offset_s{$setting}_{$case} avg error from=9u to=10u
    let settled = offset_s{$setting}_{$case}
    if settled > $worst_offset
      set worst_offset = $&settled
    end

    * smallest Vds - Vdsat of the loop's pairs and the integrator's tail, settled
    foreach device xpa xpb
      let margin = @n.xloop.{$device}.nsg13_lv_pmos[vds] - @n.xloop.{$device}.nsg13_lv_pmos[vdss]
      meas tran settled_margin min margin from=9u to=10u
      if settled_margin < $least_margin
        set least_margin = $&settled_margin
      end
    end
    foreach device xm1 xm2 xm5
      let margin = @n.xloop.{$device}.nsg13_lv_nmos[vds] - @n.xloop.{$device}.nsg13_lv_nmos[vdss]
      meas tran settled_margin min margin from=9u to=10u
      if settled_margin < $least_margin
        set least_margin = $&settled_margin
      end
    end
    if settled < 5m
      meas tran settle_s{$setting}_{$case} when error=5m fall=last
      let last_out = settle_s{$setting}_{$case}
      if last_out > $slowest_ramp
        set slowest_ramp = $&last_out
      end
    else
      set settled_all = 0
    end
    destroy all
  end
end
let offset_mv = 1e3 * $worst_offset
let margin_mv = 1e3 * $least_margin
print offset_mv margin_mv
if $settled_all = 1
  let settle_ramp_us = 1e6 * $slowest_ramp
  print settle_ramp_us
end

* from dcoc rising at 2 us while the channel runs, top setting and +25 mV
* The integrator starts from reset and slews first, so this run is longer.
alterparam setting = 5
alterparam offset = 0.025
alterparam enable = 2u
reset
save o1p o1n
tran 10n 18u 0 20n
let error = abs(v(o1p) - v(o1n))
meas tran offset_enabled avg error from=17u to=18u
if offset_enabled < 5m
  meas tran settle_enabled when error=5m fall=last
  let settle_enable_us = 1e6 * (settle_enabled - 2u)
  print settle_enable_us
end
destroy all

* loop gain from the opened break at both ends of stage 1
set worst_margin = 360
set least_gain = 1000
foreach setting 0 5
  alterparam setting = $setting
  alterparam offset = 0.025
  alterparam enable = 0
  reset
  alter lbp = 1e9
  alter lbn = 1e9
  alter cbp = 1
  alter cbn = 1
  save o1p o1n sensep sensen xloop.out xloop.vp xloop.vm
  ac dec 20 1 100meg
  let loop = -(v(o1p) - v(o1n)) / (v(sensep) - v(sensen))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let amplifier_db = db(v(xloop.out) / (v(xloop.vp) - v(xloop.vm)))
  meas ac loop_gain_s{$setting}_db find loop_db at=10
  meas ac amplifier_gain_s{$setting}_db find amplifier_db at=10
  let amplifier = amplifier_gain_s{$setting}_db
  if amplifier < $least_gain
    set least_gain = $&amplifier
  end

  * a loop that is positive at dc, or never crosses 0 dB, has no margin
  let margin = -180
  let low = real(loop[0])
  let first_db = loop_db[0]
  let last_db = loop_db[length(loop_db) - 1]
  if low > 0
    if first_db > 0
      if last_db < 0
        meas ac crossover_s{$setting} when loop_db=0 fall=1
        meas ac phase_s{$setting} find loop_deg at=crossover_s{$setting}
        let phase = phase_s{$setting}
        let margin = 180 + phase
      end
    end
  end
  if margin < $worst_margin
    set worst_margin = $&margin
  end
  destroy all
end
let phase_margin_deg = $worst_margin
let amplifier_gain_db = $least_gain
print phase_margin_deg amplifier_gain_db
.endc

.end
