*-------------------------------------------------------------------------------
* ac.sp    channel frequency response at every gain code
*-------------------------------------------------------------------------------

.include ../design/pga_channel.spice
.include ../design/pga_reference.spice
.include nodeset.inc

* KLU solves the extracted channel about twice as fast, with the same
* figures. It is kept out of the transients, where it stalled the att-high
* hd3 run at ss_cold, and out of .noise, which it breaks.
.option klu

.param vdd=1.2 ibench=100u code=0 att=0 dcoc=0 offset=25m
.csparam att_high = {att}
.csparam supply_v = {vdd}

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

* mixer model: 50 ohm and 0.5 pF a side
* With dcoc low the mixer sits behind its own dc block. With dcoc high it is
* dc-coupled and floats, with its offset in series, so its common mode is
* stage 1's gate bias.
.if (dcoc == 0)
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
rsp    srcp mixp 50
rsn    srcn mixn 50
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  50p
cbn    mixn inn  50p
.else
vsp    srcp mixc dc {offset/2} ac 0.5
vsn    srcn mixc dc {-offset/2} ac 0.5 180
rsp    srcp inp  50
rsn    srcn inn  50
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

* 50 ohm loads behind dc blocks; 100 nF adds 16 kHz to the lower corner
cop    outp loadp 100n
con    outn loadn 100n
rlp    loadp 0   50
rln    loadn 0   50

.control
set wr_singlescale
set wr_vecnames
set ext = .txt

* The code and att pins are stepped by altering their sources, because an
* alterparam and reset of the extracted channel took longer than its sweep.
set supply = $&supply_v
set attenuated = $&att_high

foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let level = $code
  let bit0 = $supply * (level - 2 * floor(level / 2))
  let bit1 = $supply * (floor(level / 2) - 2 * floor(level / 4))
  let bit2 = $supply * (floor(level / 4) - 2 * floor(level / 8))
  let bit3 = $supply * floor(level / 8)
  alter vc0 dc = bit0
  alter vc1 dc = bit1
  alter vc2 dc = bit2
  alter vc3 dc = bit3
  if $attenuated > 0.5

    * att high: the upper band, then the att-low gain at 10 MHz for the
    * loss (three points, because a record needs two rows and ngspice's lin
    * sweep of two points gives one)
    alter vatt dc = $supply
    ac dec 20 10meg 3g
    let h = (v(loadp) - v(loadn)) / (v(inp) - v(inn))
    wrdata att_code$code$ext h
    alter vatt dc = 0
    ac lin 3 10meg 11meg
    let h = (v(loadp) - v(loadn)) / (v(inp) - v(inn))
    wrdata through_code$code$ext h
  else

    * Twenty points a decade read every corner's upper and lower -3 dB
    * frequencies within 0.41% and 0.23% of forty (CI run of 7ad784b).
    ac dec 20 100k 5g
    let h = (v(loadp) - v(loadn)) / (v(inp) - v(inn))
    wrdata ac_code$code$ext h
  end
end
.endc

.end
