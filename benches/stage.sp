*-------------------------------------------------------------------------------
* stage.sp    S2/S3 stage alone as S3, bandwidth at each of its six settings
*-------------------------------------------------------------------------------

.include ../design/pga_stage.spice
.include ../design/pga_bias.spice
.include ../design/pga_coupling.spice
.include ../design/pga_output.spice

.param vdd=1.2 setting=0

* supply and bench current
vdd    vdd  0    {vdd}
bibias ibias 0    i = 100u * tanh(v(ibias) / 0.05)    $ sink with a smooth knee near 0.1 V

* S2's output as the source: its 290 ohm loads a side, through the coupling
vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
rsp    srcp o2p  290
rsn    srcn o2n  290
xc2    o2p  o2n  inp  inn  0 pga_coupling

* thermometer lines, setting k turns g1 to gk on, static levels through 1 kohm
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

xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias
xdut   inp inn o3p o3n g1 g2 g3 g4 g5 vcm_gain vbn_gain vdd 0 pga_stage

* load: the last coupling and the output stage
* The outputs carry only the back-termination, which doubles the output pair's
* Miller gain against the 50 ohm bench loads, so S3 sees its largest load.
xc3    o3p  o3n  i4p  i4n  0 pga_coupling
xout   i4p  i4n  outp outn vcm_out vbn_out vdd 0 pga_output

.control
set num_threads=1
set bwlist = ( )
foreach setting 0 1 2 3 4 5
  alterparam setting = $setting
  reset
  save inp inn o3p o3n
  ac dec 40 100k 20g
  let hdb = db((v(o3p) - v(o3n)) / (v(inp) - v(inn)))
  meas ac gain10 find hdb at=10meg
  let corner = gain10 - 3
  meas ac fhigh when hdb=corner fall=1 from=10meg
  let bw = fhigh / 1e6
  echo "gain_s{$setting}_db = $&gain10"
  echo "bw_s{$setting}_mhz = $&bw"
  set bwlist = ( $bwlist $&bw )
  destroy all
end

* smallest bandwidth over the settings
compose bws values $bwlist
let bw_min_mhz = vecmin(bws)
print bw_min_mhz
.endc

.end
