*-------------------------------------------------------------------------------
* pga_bias.spice    tail and common-mode bias from the bench current
*-------------------------------------------------------------------------------

.subckt pga_bias ibias vbn_gain vcm_gain vbn_out vcm_out vdd vss

* bench current input, long devices in strong inversion
xmin   ibias ibias vss vss sg13_lv_nmos w=16u l=4u ng=8   $ 64 um2, 0.5 mV of offset at gm/Id 4
xmcp   pb   ibias vss vss sg13_lv_nmos w=16u l=4u ng=8

* pmos distribution
xmp0   pb   pb   vdd vdd sg13_lv_pmos w=32u l=2u ng=16    $ 100 uA diode, 64 um2
xmpr   nref pb   vdd vdd sg13_lv_pmos w=512u l=2u ng=256  $ x16: 1.6 mA into the tail reference
xmpv   vcm_gain pb vdd vdd sg13_lv_pmos w=64u l=2u ng=32  $ 200 uA, so the replica can be large
xmpo   vcm_out  pb vdd vdd sg13_lv_pmos w=32u l=2u ng=16  $ 100 uA

* tail reference: low-voltage cascode mirror input
* Every tail copies these 112 fingers, so their offset moves the whole chain's
* gain (0.06 dB for 1% of current); 1.6 mA buys the finger count that holds
* the channel near 0.07 dB. xmc is a gain-pair replica on vcm_gain, so the
* fingers sit at the tails' drain voltage and their 1 V/Id output resistance
* does not skew the ratio.
xmc    nref vcm_gain ref vss sg13_lv_nmos w=160u l=0.13u ng=80  $ 1.6 mA at the pairs' 10 uA/um
xmr00  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4   $ the tails' 2 um, 0.26 um finger, 14.3 uA each
xmr01  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr02  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr03  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr04  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr05  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr06  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr07  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr08  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr09  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr10  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr11  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr12  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr13  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr14  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr15  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr16  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr17  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr18  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr19  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr20  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr21  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr22  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr23  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr24  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr25  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr26  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xmr27  ref  nref vss vss sg13_lv_nmos w=8u l=0.26u ng=4

* tail gate lines, filtered
xrfg   nref vbn_gain vss rppd w=1u l=19.1u            $ 5 kohm
xcfg   vbn_gain vss cap_cmim w=36.5u l=36.5u          $ 2 pF, 16 MHz with 5 kohm
xrfo   nref vbn_out  vss rppd w=1u l=19.1u
xcfo   vbn_out  vss cap_cmim w=36.5u l=36.5u

* gain-stage common mode: pair replica stacked on 0.27 V
* The diode-connected replica sits at a higher drain voltage than the pairs,
* so DIBL puts the pairs' sources 15 to 35 mV under its source.
xmv    vcm_gain vcm_gain xg vss sg13_lv_nmos w=20u l=0.13u ng=10  $ the pairs' 10 uA/um
xrx    xg   vss  vss rppd w=4u l=20.3u                $ 1.34 kohm, 0.27 V at 200 uA
xcvg   vcm_gain vss cap_cmim w=36.5u l=36.5u          $ 2 pF, quiets the shared gate-bias node

* output-stage common mode
xmvo   vcm_out vcm_out xo vss sg13_lv_nmos w=6u l=0.13u ng=3    $ about 17 uA/um, the output pair's density
xrxo   xo   vss  vss rppd w=2u l=22.9u                $ 3.0 kohm
xcvo   vcm_out vss cap_cmim w=36.5u l=36.5u

.ends pga_bias
