*-------------------------------------------------------------------------------
* pga_bias.spice    tail and common-mode bias from the bench current
*-------------------------------------------------------------------------------

.subckt pga_bias ibias vbn_gain vcm_gain vbn_out vcm_out vdd vss

* bench current, drawn out of the pmos input by an external sink
* The cascode gates sit 0.15 V under the mirror gates, so every mirror device
* keeps Vsd = Vsg + 0.15 V - Vsg(cascode) and the copies need no nmos flip.
xmp0   pp0  pbg   vdd vdd sg13_lv_pmos w=64u l=2u ng=32     $ 100 uA, 128 um2 at gm/Id near 7
xcp0   pbg  ibias pp0 vdd sg13_lv_pmos w=64u l=0.3u ng=32
xrp    pbg  ibias vss rppd w=2u l=11.5u                     $ 1.5 kohm
xmpr   ppr  pbg   vdd vdd sg13_lv_pmos w=2880u l=2u ng=1440 $ x45: 4.5 mA into the tail reference
xcpr   nref ibias ppr vdd sg13_lv_pmos w=2880u l=0.3u ng=1440

* tail reference: low-voltage cascode mirror input
* Every tail copies these 72 fingers, so their offset moves the whole
* chain's gain. xmc is a gain-pair replica on vcm_gain, so the fingers sit at
* the tails' drain voltage, which their 1 V/Id output resistance needs.
xmc    nref vcm_gain ref vss sg13_lv_nmos w=580u l=0.13u ng=116 $ 4.5 mA, a little under the pairs' density
xmr00  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4  $ the tails' 10 um, 0.26 um finger, 62.5 uA each
xmr01  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr02  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr03  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr04  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr05  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr06  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr07  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr08  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr09  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr10  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr11  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr12  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr13  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr14  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr15  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr16  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4
xmr17  ref  nref vss vss sg13_lv_nmos w=40u l=0.26u ng=4

* tail gate lines, filtered
xrfg   nref vbn_gain vss rppd w=1u l=19.1u            $ 5 kohm
xcfg   vbn_gain vss cap_cmim w=36.5u l=36.5u          $ 2 pF, with the tail gates about 6 MHz
xrfo   nref vbn_out  vss rppd w=1u l=19.1u
xcfo   vbn_out  vss cap_cmim w=36.5u l=36.5u

* source level of every pair: a fixed share of vdd
* The level sits near 0.23 V at 1.08 V, where the tails and the pairs share
* the little headroom there is, and stays low enough at 1.32 V for xmc to
* hold the reference fingers at the tails' drain voltage. The replica
* current (0.43 mA with the output pair's 10 um finger) adds only 0.08 V on
* the 167 ohm divider, so rppd moves it by 8 mV.
xrga   vdd  mid  vss rppd w=7.2u l=32.5u              $ 1.17 kohm
xrgb   mid  vss  vss rppd w=7.2u l=5.4u               $ 194 ohm

* pair replicas on the source level
* Four instances of the pairs' 5 um finger, so a replica offset, which moves
* every pair's drain-source voltage and with it the gain, stays near 2 mV.
* The replica copies get the same cascode. At 1.08 V it runs in triode,
* where the mirror device still sees about the input's Vsd.
xmpv   ppv  pbg   vdd vdd sg13_lv_pmos w=112u l=2u ng=56    $ 175 uA, the gain pairs' 8.75 uA/um
xcpv   vcm_gain ibias ppv vdd sg13_lv_pmos w=112u l=0.3u ng=56
xmv0   vcm_gain vcm_gain mid vss sg13_lv_nmos w=5u l=0.13u ng=1
xmv1   vcm_gain vcm_gain mid vss sg13_lv_nmos w=5u l=0.13u ng=1
xmv2   vcm_gain vcm_gain mid vss sg13_lv_nmos w=5u l=0.13u ng=1
xmv3   vcm_gain vcm_gain mid vss sg13_lv_nmos w=5u l=0.13u ng=1
xcvg   vcm_gain vss cap_cmim w=36.5u l=36.5u          $ 2 pF, quiets the shared gate-bias node
xmpo   ppo  pbg   vdd vdd sg13_lv_pmos w=160u l=2u ng=80    $ 250 uA, the output pair's 25 uA/um in one 10 um finger
xcpo   vcm_out ibias ppo vdd sg13_lv_pmos w=160u l=0.3u ng=80
xmvo0  vcm_out vcm_out mid vss sg13_lv_nmos w=10u l=0.13u ng=1
xcvo   vcm_out vss cap_cmim w=36.5u l=36.5u

.ends pga_bias
