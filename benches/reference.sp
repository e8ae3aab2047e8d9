*-------------------------------------------------------------------------------
* reference.sp    reference output current against the channel's pin voltage
*-------------------------------------------------------------------------------

.include ../design/pga_reference.spice

.param vdd=1.2

* supply ramp, then the I pin swept over the channel's range
* The pin sits at 0.30 to 0.69 V over the corners with the reference's own
* current. It falls to 0.25 V at 4 us, holds, and rises to 0.70 V from 5 to
* 9 us, slowly enough that the drain capacitance adds under 0.1 uA.
vdd    vdd  0    pwl(0 0 1u {vdd})
vpin   pin  0    pwl(0 0.45 3u 0.45 4u 0.25 5u 0.25 9u 0.70)
vq     pq   0    0.45

xref   pin pq vdd 0 pga_reference

.control
save vdd pin i(vpin) i(vq) xref.g xref.s2 xref.d2 xref.pg xref.vcas xref.doi xref.di xref.oi
save @n.xref.xm1.nsg13_lv_nmos[vdss] @n.xref.xm2.nsg13_lv_nmos[vdss] @n.xref.xm2c.nsg13_lv_nmos[vdss]
save @n.xref.xmoi.nsg13_lv_nmos[vdss] @n.xref.xmci.nsg13_lv_nmos[vdss] @n.xref.xmi.nsg13_lv_nmos[vdss]
tran 10n 9.5u

* output currents, uA
let iout = -1e6 * i(vpin)
let iq = -1e6 * i(vq)
meas tran i_out_ua find iout at=3u
meas tran i_q_ua find iq at=3u
meas tran i_025 find iout at=5u
meas tran i_035 find iout when v(pin)=0.35 cross=last
meas tran i_045 find iout when v(pin)=0.45 cross=last
meas tran i_055 find iout when v(pin)=0.55 cross=last
meas tran i_064 find iout when v(pin)=0.64 cross=last
meas tran i_070 find iout at=9.2u

* largest departure over 0.25 to 0.70 V from the current at 0.45 V
let departures = vector(5)
let departures[0] = abs(i_025 / i_045 - 1)
let departures[1] = abs(i_035 / i_045 - 1)
let departures[2] = abs(i_055 / i_045 - 1)
let departures[3] = abs(i_064 / i_045 - 1)
let departures[4] = abs(i_070 / i_045 - 1)
let pin_dev_pct = 100 * vecmax(departures)
let iq_err_pct = 100 * (i_q_ua / i_out_ua - 1)
print pin_dev_pct iq_err_pct

* smallest Vds - Vdsat of the core and the output devices at 0.30 V on the pin,
* the lowest level that the channel's pga_bias gives with the reference's current
let core1 = v(xref.g) - @n.xref.xm1.nsg13_lv_nmos[vdss]
let core2 = v(xref.d2) - v(xref.s2) - @n.xref.xm2.nsg13_lv_nmos[vdss]
let cascode2 = v(xref.pg) - v(xref.d2) - @n.xref.xm2c.nsg13_lv_nmos[vdss]
let sink = v(xref.doi) - @n.xref.xmoi.nsg13_lv_nmos[vdss]
let sink_cascode = v(pin) - v(xref.doi) - @n.xref.xmci.nsg13_lv_nmos[vdss]
let sink_input = v(xref.di) - @n.xref.xmi.nsg13_lv_nmos[vdss]
meas tran margin_core1 find core1 when v(pin)=0.30 cross=last
meas tran margin_core2 find core2 when v(pin)=0.30 cross=last
meas tran margin_cascode2 find cascode2 when v(pin)=0.30 cross=last
meas tran margin_sink find sink when v(pin)=0.30 cross=last
meas tran margin_sink_cascode find sink_cascode when v(pin)=0.30 cross=last
meas tran margin_sink_input find sink_input when v(pin)=0.30 cross=last
.endc

.end
