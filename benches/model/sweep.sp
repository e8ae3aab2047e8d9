*-------------------------------------------------------------------------------
* sweep.sp    model response at every code, att and dcoc low and high
*-------------------------------------------------------------------------------

.include header.spice
.include dut.spice

.param code=0 att=0 dcoc=0
.csparam supply_v = {vdd}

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

* code, att and dcoc pins, stepped from the control section
vc0    code0 0   {vdd*(code-2*floor(code/2))}
vc1    code1 0   {vdd*(floor(code/2)-2*floor(code/4))}
vc2    code2 0   {vdd*(floor(code/4)-2*floor(code/8))}
vc3    code3 0   {vdd*floor(code/8)}
vatt   att   0   {vdd*att}
vdcoc  dcoc  0   {vdd*dcoc}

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
set loopsep = _dcoc
set supply = $&supply_v

foreach loop 0 1

  * With dcoc high the mixer is dc-coupled, as in the ac bench, so its
  * blocks are made transparent and the lower corner is the loop's own.
  let loop_pin = $supply * $loop
  let block = 50p + $loop
  alter vdcoc dc = loop_pin
  alter cbp = block
  alter cbn = block
  foreach state 0 1
    let att_pin = $supply * $state
    alter vatt dc = att_pin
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
      ac dec 40 10k 5g
      let h = (v(loadp) - v(loadn)) / (v(inp) - v(inn))
      wrdata model_att$state$loopsep$loop$sep$code$ext h
      destroy all
    end
  end
end
.endc

.end
