*-------------------------------------------------------------------------------
* pga_channel.spice    one PGA channel, top level
*-------------------------------------------------------------------------------

.include pga_attenuator.spice
.include pga_stage1.spice
.include pga_stage.spice
.include pga_coupling.spice
.include pga_output.spice
.include pga_bias.spice
.include pga_dcoc.spice
.include ../build/pga_decoder.spice

.subckt pga_channel inp inn outp outn code0 code1 code2 code3 att dcoc ibias vdd vss

* gain code, attenuator and loop lines
xdec   code0 code1 code2 code3 att dcoc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+      att_shunt_n att_bypass_n dcoc_on dcoc_off vdd vss pga_decoder

* bias
xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd vss pga_bias

* signal path: with att high the attenuator takes 12 dB ahead of stage 1
xatt   inp  inn  g1p  g1n  att_shunt_n att_bypass_n vcm_gain vss pga_attenuator
xs1    g1p  g1n  o1p  o1n  t1  t2  t3  t4  t5  vcm_gain vbn_gain vdd vss pga_stage1
xc1    o1p  o1n  i2p  i2n  vss pga_coupling
xs2    i2p  i2n  o2p  o2n  t6  t7  t8  t9  t10 vcm_gain vbn_gain vdd vss pga_stage
xc2    o2p  o2n  i3p  i3n  vss pga_coupling
xs3    i3p  i3n  o3p  o3n  t11 t12 t13 t14 t15 vcm_gain vbn_gain vdd vss pga_stage
xc3    o3p  o3n  i4p  i4n  vss pga_coupling
xout   i4p  i4n  outp outn vcm_out vbn_out vdd vss pga_output

* offset loop around stage 1
xloop  o1p  o1n  o1p  o1n  dcoc_on dcoc_off vbn_gain vdd vss pga_dcoc

.ends pga_channel
