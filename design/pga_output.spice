*-------------------------------------------------------------------------------
* pga_output.spice    output stage with 50 ohm back-termination
*-------------------------------------------------------------------------------

.subckt pga_output inp inn outp outn vcm vbn vdd vss

* back-termination
xrbp   vdd  outp vss rppd w=24u l=4.35u                 $ 50 ohm, 0.33 mA/um at 8 mA
xrbn   vdd  outn vss rppd w=24u l=4.35u

* pair, 320 um a side at 25 uA/um (gm/Id 9.5, fT 28 GHz)
* The density is about three times the gain stages' to keep the input, S3's load, small.
xm1a   outp inp sp vss sg13_lv_nmos w=80u l=0.13u ng=8  $ 10 um fingers, four instances a side
xm1b   outp inp sp vss sg13_lv_nmos w=80u l=0.13u ng=8
xm1c   outp inp sp vss sg13_lv_nmos w=80u l=0.13u ng=8
xm1d   outp inp sp vss sg13_lv_nmos w=80u l=0.13u ng=8
xm2a   outn inn sn vss sg13_lv_nmos w=80u l=0.13u ng=8
xm2b   outn inn sn vss sg13_lv_nmos w=80u l=0.13u ng=8
xm2c   outn inn sn vss sg13_lv_nmos w=80u l=0.13u ng=8
xm2d   outn inn sn vss sg13_lv_nmos w=80u l=0.13u ng=8

* split tails, 128 units of the bias finger a side
xt10   sp vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16   $ 16 units each, 8 mA a side
xt11   sp vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt12   sp vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt13   sp vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt14   sp vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt15   sp vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt16   sp vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt17   sp vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt20   sn vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt21   sn vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt22   sn vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt23   sn vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt24   sn vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt25   sn vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt26   sn vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16
xt27   sn vbn vss vss sg13_lv_nmos w=160u l=0.26u ng=16

* gate bias
xrbip  vcm  inp  vss rhigh w=1u l=50u                   $ 70 kohm, with the coupling sets the lower corner
xrbin  vcm  inn  vss rhigh w=1u l=50u

* degeneration, 9 ohm across the sources (n about 0.4)
xrd0a  sp   m0   vss rppd w=44u l=0.5u                  $ 4.5 ohm halves, wide at the 0.5 um minimum length
xrd0b  m0   sn   vss rppd w=44u l=0.5u

.ends pga_output
