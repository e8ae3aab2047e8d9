*-------------------------------------------------------------------------------
* pga_bias.spice    tail and common-mode bias from the bench current
*-------------------------------------------------------------------------------

.subckt pga_bias ibias vbn_gain vcm_gain vbn_out vcm_out vdd vss

* reference: low-voltage cascode mirror input
* xmc is a gain-pair replica on vcm_gain, so the input fingers see the same
* drain voltage as the tails and the tail current does not move with their
* output resistance (about 1 V/Id at 0.2 V).
xmc    ibias vcm_gain ref vss sg13_lv_nmos w=10u l=0.13u ng=5   $ 100 uA at the pairs' 10 uA/um
xmr1   ref  ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1   $ the tails' finger, 14.3 uA each
xmr2   ref  ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmr3   ref  ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmr4   ref  ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmr5   ref  ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmr6   ref  ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmr7   ref  ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1

* tail gate lines, filtered
xrfg   ibias vbn_gain vss rppd w=1u l=19.1u            $ 5 kohm
xcfg   vbn_gain vss cap_cmim w=36.5u l=36.5u           $ 2 pF, 16 MHz with 5 kohm
xrfo   ibias vbn_out  vss rppd w=1u l=19.1u
xcfo   vbn_out  vss cap_cmim w=36.5u l=36.5u

* pmos current sources for the replicas
xmn    pb   ibias vss vss sg13_lv_nmos w=14u l=0.26u ng=7   $ 7 units, about 110 uA
xmp0   pb   pb   vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5     $ long, so the copies hold at 0.3 V across
xmp1   vcm_gain pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5
xmp2   vcm_out  pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5

* gain-stage common mode: pair replica stacked on 0.29 V
* The diode-connected replica sits at a higher drain voltage than the pairs,
* so DIBL puts the pairs' sources 15 to 35 mV under this node.
xmv    vcm_gain vcm_gain xg vss sg13_lv_nmos w=12u l=0.13u ng=6   $ about 9 uA/um, the pairs' density
xrx    xg   vss  vss rppd w=2u l=19.8u                 $ 2.6 kohm
xcvg   vcm_gain vss cap_cmim w=36.5u l=36.5u           $ 2 pF, quiets the shared gate-bias node

* output-stage common mode
xmvo   vcm_out vcm_out xo vss sg13_lv_nmos w=6u l=0.13u ng=3  $ about 18 uA/um, the output pair's density
xrxo   xo   vss  vss rppd w=2u l=20.6u                 $ 2.7 kohm
xcvo   vcm_out vss cap_cmim w=36.5u l=36.5u

.ends pga_bias
