*-------------------------------------------------------------------------------
* pga_output.spice    output stage with 50 ohm back-termination
*-------------------------------------------------------------------------------

.subckt pga_output inp inn outp outn vcm vbn vdd vss

* back-termination
xrbp   vdd  outp vss rppd w=24u l=4.35u                 $ 50 ohm, 0.33 mA/um at 8 mA
xrbn   vdd  outn vss rppd w=24u l=4.35u

* pair, 400 um a side at 20 uA/um (gm/Id 10, fT 25 GHz)
* The density is twice the gain stages' to keep the input, S3's load, small.
xm1a   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=25   $ 2 um fingers, eight instances a side
xm1b   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=25
xm1c   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=25
xm1d   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=25
xm1e   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=25
xm1f   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=25
xm1g   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=25
xm1h   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=25
xm2a   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=25
xm2b   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=25
xm2c   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=25
xm2d   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=25
xm2e   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=25
xm2f   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=25
xm2g   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=25
xm2h   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=25

* split tails, 640 units of the bias finger a side
xt100  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40    $ 40 units each, 8 mA a side
xt101  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt102  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt103  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt104  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt105  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt106  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt107  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt108  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt109  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt110  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt111  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt112  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt113  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt114  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt115  sp vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt200  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt201  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt202  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt203  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt204  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt205  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt206  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt207  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt208  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt209  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt210  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt211  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt212  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt213  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt214  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40
xt215  sn vbn vss vss sg13_lv_nmos w=80u l=0.26u ng=40

* gate bias
xrbip  vcm  inp  vss rhigh w=1u l=50u                   $ 70 kohm, with the coupling sets the lower corner
xrbin  vcm  inn  vss rhigh w=1u l=50u

* degeneration, 12 ohm across the sources (n about 0.5)
xrd0a  sp   m0   vss rppd w=40u l=0.65u                 $ 6 ohm halves, wide to stay above the minimum length
xrd0b  m0   sn   vss rppd w=40u l=0.65u

* estimated wire loads
xwop   outp vss cparasitic c=50f                        $ route to the pads
xwon   outn vss cparasitic c=50f
xwsp   sp   vss cparasitic c=20f
xwsn   sn   vss cparasitic c=20f
xwip   inp  vss cparasitic c=15f
xwin   inn  vss cparasitic c=15f

.ends pga_output
