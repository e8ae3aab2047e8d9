*-------------------------------------------------------------------------------
* chain.sp    transistor channel or model, top code and att high
*-------------------------------------------------------------------------------

.include header.spice
.include dut.spice

* gmin stepping from the start, as in block.sp, and KLU switched off around
* .noise, which it does not support
.option klu noopiter

.param code=15 att=0 dcoc=0
.csparam supply_v = {vdd}

* supply and bench current
vdd    vdd  0    {vdd}
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V

* mixer model, noiseless because the figure excludes the source
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
rsp    srcp mixp 50 noisy=0
rsn    srcn mixn 50 noisy=0
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  50p
cbn    mixn inn  50p

* code, att and dcoc pins, static levels through 1 kohm, stepped from the
* control section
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
vdcoc  d    0    {vdd*dcoc}
rdcoc  d    dcoc 1k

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
set supply = $&supply_v

* response at the top code, att low
ac dec 40 1meg 5g
let h = (v(loadp) - v(loadn)) / (v(inp) - v(inn))
wrdata chain_ac.txt h
destroy all

* output noise density at 10 MHz, referred to the input by the post script
option sparse
noise v(loadp, loadn) vsp lin 3 9.9meg 10.1meg 1
setplot noise1
wrdata chain_noise.txt onoise_spectrum
destroy all
option klu

* gain at 10 MHz with att high, one point a code
alter vatt dc = $supply
foreach code 00 15
  let level = $code
  let bit0 = $supply * (level - 2 * floor(level / 2))
  let bit1 = $supply * (floor(level / 2) - 2 * floor(level / 4))
  let bit2 = $supply * (floor(level / 4) - 2 * floor(level / 8))
  let bit3 = $supply * floor(level / 8)
  alter vc0 dc = bit0
  alter vc1 dc = bit1
  alter vc2 dc = bit2
  alter vc3 dc = bit3
  ac lin 1 10meg 10meg
  let h = (v(loadp) - v(loadn)) / (v(inp) - v(inn))
  wrdata chain_att$code$ext h
  destroy all
end
.endc

.end
