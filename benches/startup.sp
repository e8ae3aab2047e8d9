*-------------------------------------------------------------------------------
* startup.sp    reference and pga_bias from a slow supply ramp
*-------------------------------------------------------------------------------

.include ../design/pga_reference.spice
.include ../design/pga_bias.spice

.param vdd=1.2

* 20 us ramp from zero
* A fast ramp starts the core through its own capacitances at most corners,
* which would hide a start-up circuit that does not work.
vdd    vdd  0    pwl(0 0 20u {vdd})

xref   ibias ibias_q vdd 0 pga_reference
xbias  ibias vbn_gain vcm_gain vbn_out vcm_out vdd 0 pga_bias
xbiasq ibias_q vbn_q vcm_q vbno_q vcmo_q vdd 0 pga_bias

.control
save vdd xref.sx @n.xbias.xmpr.nsg13_lv_pmos[ids]
tran 20n 25u

* settled tail reference current, mA, and the start-up node
let tail_reference = 1e3 * @n.xbias.xmpr.nsg13_lv_pmos[ids]
meas tran tail_ref_ma avg tail_reference from=24u to=25u
meas tran startup_node_v avg v(xref.sx) from=24u to=25u
.endc

.end
