*-------------------------------------------------------------------------------
* pga_reference.spice    constant-gm bias reference for the I and Q channels
*-------------------------------------------------------------------------------

.subckt pga_reference ibias_i ibias_q vdd vss

* core: beta multiplier on rppd
* The devices are 2 um, L 0.26 um fingers in weak inversion, where
* the current rises as T/R. At the pairs' 0.13 um and density the core holds
* gm but leaves the code-15 gain 3.4 dB apart over the corners, because the
* channel's gain at fixed gm RL falls with temperature.
xm1    g    g    vss  vss sg13_lv_nmos w=192u l=0.26u ng=96   $ unit, 0.4 uA/um at tt
xm2    d2   g    s2   vss sg13_lv_nmos w=1536u l=0.26u ng=768 $ 8 units: 70 mV of dVgs against 0.5 mV of offset
xrs    s2   vss  vss  rppd w=4u l=13.35u                      $ about 890 ohm, 72 uA at tt
xm2c   pg   vcas d2   vss sg13_lv_nmos w=192u l=0.26u ng=96

* pmos mirror, 160 um, L 2 um, in moderate inversion for its Vsg at 1.08 V
xm3    g    pg   vdd  vdd sg13_lv_pmos w=160u l=2u ng=20
xm4    pg   pg   vdd  vdd sg13_lv_pmos w=160u l=2u ng=20

* cascode level of xm2
* A copy of xm1 under a copy of xm2c puts the drain of xm2 at the gate level.
* Both core devices then see nearly the same Vds, which their drain-induced
* barrier lowering needs: xm2's drain on the supply moved the current by 26%.
xm5    vcas pg   vdd  vdd sg13_lv_pmos w=160u l=2u ng=20
xm7    vcas vcas x    vss sg13_lv_nmos w=192u l=0.26u ng=96   $ as xm2c
xm9    x    x    vss  vss sg13_lv_nmos w=192u l=0.26u ng=96   $ as xm1

* start-up
* xsn holds sx low once the core carries current. At zero current the long
* pmos lifts sx and xss pulls the mirror gate down.
xsp    sx   vss  vdd  vdd sg13_lv_pmos w=0.3u l=10u            $ under 1 uA
xsn    sx   g    vss  vss sg13_lv_nmos w=4u   l=0.5u ng=2
xss    pg   sx   vss  vss sg13_lv_nmos w=1u   l=0.5u

* output sinks: wide-swing cascode mirror, one output a channel
* The pin falls to 0.30 V with slow MOS at 85 C, and Vdsat of the kit's nmos
* in weak inversion does not drop below about 0.13 V there, so the outputs
* sit just above it and each cascode keeps 2 mV or more at 0.30 V. The
* cascodes' gm ro near 40 holds the current within 1% from 0.25 to 0.70 V.
xm6    oi   pg   vdd  vdd sg13_lv_pmos w=160u l=2u ng=20
xm8    vcn  pg   vdd  vdd sg13_lv_pmos w=40u  l=2u ng=5       $ quarter current
xmb    vcn  vcn  vss  vss sg13_lv_nmos w=9.5u l=1u ng=1       $ outputs 0.15 V above ground at tt
xmi    di   oi   vss  vss sg13_lv_nmos w=400u l=4u ng=40      $ 1600 um2: I and Q differ by 0.32% (sigma)
xmic   oi   vcn  di   vss sg13_lv_nmos w=800u l=2u ng=40
xmoi   doi  oi   vss  vss sg13_lv_nmos w=400u l=4u ng=40
xmci   ibias_i vcn doi vss sg13_lv_nmos w=800u l=2u ng=40
xmoq   doq  oi   vss  vss sg13_lv_nmos w=400u l=4u ng=40
xmcq   ibias_q vcn doq vss sg13_lv_nmos w=800u l=2u ng=40

.ends pga_reference
