* nmos_gmid.sp    sg13_lv_nmos gm/Id, fT, capacitance and gate resistance sweep
*-------------------------------------------------------------------------------
* Run by measure/devices.py, which writes header.spice (corner models,
* temperature) and the parameters lch, finger and fingers into the run folder.

.include header.spice

.csparam width={finger*fingers}
vg  g 0 dc 0.5 ac 0
vd  d 0 dc 0.25 ac 0
xm1 d g 0 0 sg13_lv_nmos w={finger*fingers} l={lch} ng={fingers}

.control
set num_threads=1
let freq = 100e6
let freq_high = 10e9
foreach vds 0.20 0.25 0.30
  alter vd dc=$vds
  foreach vgs 0.30 0.35 0.40 0.45 0.50 0.525 0.55 0.575 0.60 0.625 0.65 0.70 0.75 0.80
    alter vg dc=$vgs

    * drain current and gm from the operating point
    op
    let id = @n.xm1.nsg13_lv_nmos[ids]
    let gm = @n.xm1.nsg13_lv_nmos[gm]
    let vdsat = @n.xm1.nsg13_lv_nmos[vdss]

    * gate drive: Cgg
    alter vg ac=1
    ac lin 1 $&freq $&freq
    let cgg = -imag(i(vg))/(2*pi*freq)

    * gate drive at 10 GHz: series gate resistance
    * Read it high in frequency, where the gate leakage adds nothing to the real
    * part of the input impedance. At 100 MHz it read 2 % high at Vgs = 0.5 V.
    ac lin 1 $&freq_high $&freq_high
    let rgate = real(-1/i(vg))
    alter vg ac=0

    * drain drive: Cgd and Cdd
    * Read Cgd from the gate current with the drain driven. The drain current under
    * gate drive gives Cdg, which adds the intrinsic transcapacitance and reads
    * about 30 % high near 10 uA/um.
    alter vd ac=1
    ac lin 1 $&freq $&freq
    let cgd = imag(i(vg))/(2*pi*freq)
    let cdd = -imag(i(vd))/(2*pi*freq)
    alter vd ac=0

    let jd = op1.id/width
    let gmid = op1.gm/op1.id
    let ft = op1.gm/(2*pi*ac1.cgg)
    echo point vds=$vds vgs=$vgs jd=$&jd gmid=$&gmid ft=$&ft cgg=$&ac1.cgg cgd=$&ac3.cgd cdd=$&ac3.cdd vdsat=$&op1.vdsat rgate=$&ac2.rgate id=$&op1.id
    destroy all
  end
end
.endc
.end
