*-------------------------------------------------------------------------------
* sweep.sp    model response at every code, att low and high
*-------------------------------------------------------------------------------

.include header.spice
.include dut.spice

.param code=0 att=0

* supply
vdd    vdd  0    {vdd}

* mixer model
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
rsp    srcp mixp 50
rsn    srcn mixn 50
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  50p
cbn    mixn inn  50p

* code and att pins
vc0    code0 0   {vdd*(code-2*floor(code/2))}
vc1    code1 0   {vdd*(floor(code/2)-2*floor(code/4))}
vc2    code2 0   {vdd*(floor(code/4)-2*floor(code/8))}
vc3    code3 0   {vdd*floor(code/8)}
vatt   att   0   {vdd*att}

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
set sep = _code
foreach state 0 1
  alterparam att = $state
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    alterparam code = $code
    reset
    ac dec 40 100k 5g
    let h = (v(loadp) - v(loadn)) / (v(inp) - v(inn))
    wrdata model_att$state$sep$code$ext h
    destroy all
  end
end
.endc

.end
