*-------------------------------------------------------------------------------
* block.sp    one stage alone, biased and loaded as in the channel
*-------------------------------------------------------------------------------

.include header.spice
.include dut.spice
.include params.spice

* Plain Newton never converges here from a zero start, so every operating
* point goes straight to the gmin stepping that it reached anyway after 100
* iterations. Nodesets at the tt levels were faster, but where they missed
* (ss_cold) gmin stepping from them gave a false operating point.
* KLU is switched off around .noise, which it does not support.
.option klu noopiter

.param rload=50
.csparam supply_v = {vdd}
.csparam output_stage = {output_stage}

* supply, bench current and bias
vdd    vdd  0    {vdd}
vsense vdd  vdds 0                                   $ the stage's own supply current
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V
xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias

* offset loop held off
von    dcoc_on  0 0
voff   dcoc_off 0 {vdd}

* mixer model, noiseless because the figure excludes the source
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
rsp    srcp mixp 50 noisy=0
rsn    srcn mixn 50 noisy=0
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp inp  50p
cbn    mixn inn  50p

* array taps, stepped from the control section
vg1    g1   0    {vdd}
vg2    g2   0    {vdd}
vg3    g3   0    {vdd}
vg4    g4   0    {vdd}
vg5    g5   0    {vdd}

* test current into the outputs, for the output impedance
iop    0    outp ac 0
ion    0    outn ac 0 180

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
set ext = .txt
set supply = $&supply_v
set output = $&output_stage

* idle levels at the top setting
* A dc sweep of the blocked source gives the two rows that the reader needs.
dc vsp 0 1n 1n
let idd = i(vsense)
let vout = v(outp)
wrdata block_idle.txt idd vout v(inp)
destroy all

* pins, sources and next input at 10 MHz, every setting
foreach s 0 1 2 3 4 5
  let taps = $s
  let tap1 = $supply * (taps ge 1)
  let tap2 = $supply * (taps ge 2)
  let tap3 = $supply * (taps ge 3)
  let tap4 = $supply * (taps ge 4)
  let tap5 = $supply * (taps ge 5)
  alter vg1 dc = tap1
  alter vg2 dc = tap2
  alter vg3 dc = tap3
  alter vg4 dc = tap4
  alter vg5 dc = tap5
  ac lin 3 9.9meg 10.1meg
  let vin = v(inp) - v(inn)
  let vsrc = v(xs.sp) - v(xs.sn)
  let vout = v(outp) - v(outn)
  let vnext = v(nextp) - v(nextn)
  let vblock = v(mixp) - v(inp)
  wrdata block_setting$s$ext vin vsrc vout vnext vblock
  destroy all
end

* response of a gain stage at the top setting
if $output eq 0
  ac dec 40 1meg 10g
  let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata block_sweep.txt a
  destroy all
end

* output noise density at 10 MHz
option sparse
noise v(outp, outn) vsp lin 3 9.9meg 10.1meg 1
setplot noise1
wrdata block_noise.txt onoise_spectrum
destroy all
option klu

* output impedance of the output stage, input still and load open
if $output eq 1
  alter vsp acmag = 0
  alter vsn acmag = 0
  alter iop acmag = 1
  alter ion acmag = 1
  alter rlp = 1g
  alter rln = 1g
  ac lin 3 9.9meg 10.1meg
  let z = (v(outp) - v(outn)) / 2
  wrdata block_zout.txt z
end
.endc

.end
