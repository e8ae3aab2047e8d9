*-------------------------------------------------------------------------------
* block.sp    one stage alone, biased and loaded as in the channel
*-------------------------------------------------------------------------------

.include header.spice
.include dut.spice

.param setting=5 drive=1 inject=0 rload=50

* supply, bench current and bias
vdd    vdd  0    {vdd}
vsense vdd  vdds 0                                   $ the stage's own supply current
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V
xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias

* mixer model, noiseless because the figure excludes the source
vsp    srcp 0    dc 0 ac {drive/2}
vsn    srcn 0    dc 0 ac {drive/2} 180
rsp    srcp mixp 50 noisy=0
rsn    srcn mixn 50 noisy=0
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  50p
cbn    mixn inn  50p

* array taps, setting 0 to 5
vg1    g1   0    {setting >= 1 ? vdd : 0}
vg2    g2   0    {setting >= 2 ? vdd : 0}
vg3    g3   0    {setting >= 3 ? vdd : 0}
vg4    g4   0    {setting >= 4 ? vdd : 0}
vg5    g5   0    {setting >= 5 ? vdd : 0}

* test current into the outputs, for the output impedance
iop    0    outp ac {inject}
ion    0    outn ac {inject} 180

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
set ext = .txt

* idle levels, from a transient
tran 0.1n 40n
let idd = i(vsense)
let vout = v(outp)
wrdata block_idle.txt idd vout v(inp)
destroy all

* pins, sources and next input at 10 MHz, every setting
foreach s 0 1 2 3 4 5
  alterparam setting = $s
  reset
  ac lin 3 9.9meg 10.1meg
  let vin = v(inp) - v(inn)
  let vsrc = v(xs.sp) - v(xs.sn)
  let vout = v(outp) - v(outn)
  let vnext = v(nextp) - v(nextn)
  let vblock = v(mixp) - v(inp)
  wrdata block_setting$s$ext vin vsrc vout vnext vblock
  destroy all
end

* response at the top setting
alterparam setting = 5
reset
ac dec 40 1meg 10g
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata block_sweep.txt a
destroy all

* output noise density at 10 MHz
noise v(outp, outn) vsp lin 3 9.9meg 10.1meg 1
setplot noise1
wrdata block_noise.txt onoise_spectrum
destroy all

* output impedance, input still and load open
alterparam drive = 0
alterparam inject = 1
alterparam rload = 1g
reset
ac lin 3 9.9meg 10.1meg
let z = (v(outp) - v(outn)) / 2
wrdata block_zout.txt z
.endc

.end
