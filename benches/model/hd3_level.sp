*-------------------------------------------------------------------------------
* hd3_level.sp    model third harmonic against output level
*-------------------------------------------------------------------------------

.include header.spice
.include dut.spice

.param code=0 amp=0.1 tone=20meg tramp=100n

* supply
vdd    vdd  0    {vdd}

* mixer model with the tone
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

* code pins
vc0    code0 0   {vdd*(code-2*floor(code/2))}
vc1    code1 0   {vdd*(floor(code/2)-2*floor(code/4))}
vc2    code2 0   {vdd*(floor(code/4)-2*floor(code/8))}
vc3    code3 0   {vdd*floor(code/8)}
vatt   att   0   0                                    $ att low
vdcoc  dcoc  0   0                                    $ dcoc low

* 50 ohm loads behind dc blocks
cop    outp loadp 100n
con    outn loadn 100n
rlp    loadp 0   50
rln    loadn 0   50

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
set ext = .txt
set sep = _level
foreach code 00 15
  alterparam code = $code
  alterparam amp = 0.1
  reset
  ac lin 1 20meg 20meg
  let through = mag((v(loadp) - v(loadn)) / (v(srcp) - v(srcn)))
  let unit = 0.0005 / through
  set unit = $&unit
  destroy all
  foreach level 50 100 150 200 300 400 500 600 700 800
    let amp = $level * $unit
    set amp = $&amp
    alterparam amp = $amp
    reset
    tran 50p 600n 0 50p
    let vload = v(loadp) - v(loadn)
    wrdata tran_code$code$sep$level$ext vload
    destroy all
  end
end
.endc

.end
