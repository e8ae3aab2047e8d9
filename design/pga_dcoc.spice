*-------------------------------------------------------------------------------
* pga_dcoc.spice    offset-cancellation loop around stage 1
*-------------------------------------------------------------------------------

.subckt pga_dcoc sensep sensen drivep driven dcoc_on dcoc_off vbn_gain vdd vss

* bias switches: every sink copies vbn_gain only with dcoc high
* The sinks' gates join vbn_gain through 100 kohm and sit on 2 pF, so dcoc
* rising draws only a few uA from the tails' line, and the resistor's noise
* is filtered below 1 MHz. With dcoc low the amplifier's inner nodes are held
* at vdd, because left floating they stalled the channel's operating point
* at ss_cold.
xrsb   vbn_gain vbs vss rhigh w=0.5u l=37u                 $ 100 kohm
xsbp   vbs  dcoc_on vbn vss sg13_lv_nmos w=1u l=0.13u ng=1
xcsb   vbn  vss  cap_cmim w=36.5u l=36.5u                  $ 2 pF
xsbn   vbn  dcoc_off vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
xsd1   d1   dcoc_on vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsd2   d2   dcoc_on vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
xst    tail dcoc_on vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1

* integrator: the sensed difference, held at zero with dcoc low
xrip   sensep vm  vss rhigh w=0.5u l=37u                   $ 100 kohm
xrin   sensen vp  vss rhigh w=0.5u l=37u
xcf    out    vm  cap_cmim w=51.6u l=51.6u                 $ 4 pF
xcg    vp     vss cap_cmim w=51.6u l=51.6u                 $ the same to ground, so vp carries no signal
xsr    out    dcoc_off vm vss sg13_lv_nmos w=1u l=0.13u ng=1

* integrator amplifier: nmos pair on the sensed level, pmos common source out
xm1    d1   vm   tail vss sg13_lv_nmos w=16u l=1u   ng=2   $ 31 uA, 16 um2 for a low offset
xm2    d2   vp   tail vss sg13_lv_nmos w=16u l=1u   ng=2
xm3    d1   d1   vdd  vdd sg13_lv_pmos w=32u l=0.5u ng=8   $ low Vsg, so the pair keeps its Vds
xm4    d2   d1   vdd  vdd sg13_lv_pmos w=32u l=0.5u ng=8
xm5    tail vbn  vss  vss sg13_lv_nmos w=10u l=0.26u ng=1  $ one tail finger, 62.5 uA
xm6    out  d2   vdd  vdd sg13_lv_pmos w=128u l=0.5u ng=32  $ 4x xm4 at 4x its current, no systematic offset
xm7    out  vbn  vss  vss sg13_lv_nmos w=20u l=0.26u ng=2  $ two tail fingers, 125 uA
xrz    d2   cz   vss rppd w=1u l=7u                        $ 1.9 kohm, moves the right-half-plane zero out
xcc    cz   out  cap_cmim w=25.8u l=25.8u                  $ 1 pF

* gate filters, the same on both gates
* Above the loop's corner the amplifier, the replica and the bias each
* reach a gate at full level, so a pole near 3 MHz keeps them out of the
* 10 MHz band. Above the pole the filter resistor's noise on the gate is its
* noise current into the capacitor, so at a fixed pole it falls as the
* capacitor grows: 4 pF behind 12.5 kohm. The driven gate needs it most,
* because a negative offset steers the resistor tail's extra current into
* xpa and raises its gm.
xsg    out    dcoc_on  gf vss sg13_lv_nmos w=2u l=0.13u ng=1  $ both polarities, because the output reaches 0.9 V
xsgp   out    dcoc_off gf vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrf    gf     ga  vss rhigh w=1u l=9.25u                   $ 12.5 kohm
xca    ga     vdd cap_cmim w=51.6u l=51.6u                 $ 4 pF to vdd, so the gate follows the sources
xsga   ga     dcoc_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrfr   grr    gr  vss rhigh w=1u l=9.25u
xcr    gr     vdd cap_cmim w=51.6u l=51.6u
xsgr   gr     dcoc_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* reference gate: a pair replica at the pair's density under a fixed drop
* The tail is a resistor in ratio to the drop, so at balance it carries the
* replica's current times 12 with no Vdsat of its own, and the replica
* makes the gate follow the pair's Vsg over the corners.
xnr    grr    vbn vss vss sg13_lv_nmos w=10u l=0.26u ng=1  $ 62.5 uA
xrx    vdd    sr  vss rppd w=1u l=4.05u                    $ 1.12 kohm, 70 mV
xpr    grr    grr sr  sr  sg13_lv_pmos w=22u l=0.18u ng=2  $ 1/6 of a pair device
xsgrr  grr    dcoc_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* tail and correction pair: ga drives the side that lifts driven
xrt    vdd    cs  vss rppd w=12u l=4.05u                   $ 93 ohm, 0.75 mA
xpa    driven ga  cs  cs  sg13_lv_pmos w=132u l=0.18u ng=12 $ 0.375 mA each at balance, L for its output resistance
xpb    drivep gr  cs  cs  sg13_lv_pmos w=132u l=0.18u ng=12

.ends pga_dcoc
