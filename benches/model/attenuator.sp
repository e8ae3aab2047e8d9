*-------------------------------------------------------------------------------
* attenuator.sp    input attenuator alone, loaded by stage 1
*-------------------------------------------------------------------------------

.include header.spice
.include dut.spice

* gmin stepping from the start, as in block.sp
.option klu noopiter

.param att=1
.csparam supply_v = {vdd}

* supply, bench current and bias
vdd    vdd  0    {vdd}
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V
xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias

* mixer model
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
rsp    srcp mixp 50 noisy=0
rsn    srcn mixn 50 noisy=0
csp    mixp 0    0.5p
csn    mixn 0    0.5p
cbp    mixp pinp 50p
cbn    mixn pinn 50p

* input current
vpinp  pinp inp  0
vpinn  pinn inn  0

* switch lines as the decoder drives them, stepped from the control section
vshunt shunt_n  0 {vdd*(1-att)}
vbypas bypass_n 0 {vdd*att}

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
set ext = .txt
set supply = $&supply_v

* pins, gates and currents at 10 MHz, att low then high
foreach state 0 1
  let bypass = $supply * $state
  let shunt = $supply - bypass
  alter vbypas dc = bypass
  alter vshunt dc = shunt
  ac lin 1 10meg 10meg
  let vin = v(inp) - v(inn)
  let vgate = v(gp) - v(gn)
  let vdrop = vin - vgate
  let iin = (i(vpinp) - i(vpinn)) / 2
  let igate = (i(vgp) - i(vgn)) / 2
  wrdata attenuator_att$state$ext vin vgate vdrop iin igate
  destroy all
end
.endc

.end
