*-------------------------------------------------------------------------------
* pga_stage.spice    neutralised gain stage for S2 and S3
*-------------------------------------------------------------------------------

.subckt pga_stage inp inn outp outn g1 g2 g3 g4 g5 vcm vbn vdd vss

* loads
xrlp   vdd  outp vss rppd w=5u l=5.31u                  $ 290 ohm, 0.51 V drop at 1.75 mA, 27 um2
xrln   vdd  outn vss rppd w=5u l=5.31u

* input pair, 200 um a side at 8.75 uA/um (gm/Id 13.5, fT 15 GHz)
* Four instances a side, so the 2 nm length draw of each averages out.
xm1a   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=10   $ 5 um fingers
xm1b   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=10
xm1c   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=10
xm1d   outp inp sp vss sg13_lv_nmos w=50u l=0.13u ng=10
xm2a   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=10
xm2b   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=10
xm2c   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=10
xm2d   outn inn sn vss sg13_lv_nmos w=50u l=0.13u ng=10

* split tails, 28 units of the bias finger (10 um, L 0.26 um, 62.5 uA) a side
* Four instances a side, as in stage 1, so each side's tails can be split
* evenly around the pair's centroid in the layout.
xt1a   sp vbn vss vss sg13_lv_nmos w=70u l=0.26u ng=7     $ 7 units each, 1.75 mA a side
xt1b   sp vbn vss vss sg13_lv_nmos w=70u l=0.26u ng=7
xt1c   sp vbn vss vss sg13_lv_nmos w=70u l=0.26u ng=7
xt1d   sp vbn vss vss sg13_lv_nmos w=70u l=0.26u ng=7
xt2a   sn vbn vss vss sg13_lv_nmos w=70u l=0.26u ng=7
xt2b   sn vbn vss vss sg13_lv_nmos w=70u l=0.26u ng=7
xt2c   sn vbn vss vss sg13_lv_nmos w=70u l=0.26u ng=7
xt2d   sn vbn vss vss sg13_lv_nmos w=70u l=0.26u ng=7

* gate bias
xrbp   vcm  inp  vss rhigh w=1u l=50u                   $ 70 kohm, sets the input pins' dc level
xrbn   vcm  inn  vss rhigh w=1u l=50u

* degeneration array, setting 0 to 5: 452 292 188 116 65 33 ohm
* Each segment is R/2, switch, R/2, so an on switch sits at the virtual ground.
* Total resistances include the tails' output resistance (about 500 ohm a
* side), which shunts the array at every setting.
xrd0a  sp   m0   vss rppd w=5u  l=4.08u                 $ 226 ohm, always in
xrd0b  m0   sn   vss rppd w=5u  l=4.08u
xrd1a  sp   a1   vss rppd w=4u  l=5.76u                 $ 392 ohm halves
xs1    a1   g1   b1  vss sg13_lv_nmos w=24u  l=0.13u ng=2    $ 43 ohm on at tt, 5% of the segment
xrd1b  b1   sn   vss rppd w=4u  l=5.76u
xrd2a  sp   a2   vss rppd w=5u  l=4.54u                 $ 250 ohm halves
xs2    a2   g2   b2  vss sg13_lv_nmos w=40u  l=0.13u ng=4    $ 26 ohm on, 5%
xrd2b  b2   sn   vss rppd w=5u  l=4.54u
xrd3a  sp   a3   vss rppd w=8u  l=4.15u                 $ 144 ohm halves, 34 um2 for matching
xs3    a3   g3   b3  vss sg13_lv_nmos w=68u  l=0.13u ng=8    $ 15 ohm on, 5%
xrd3b  b3   sn   vss rppd w=8u  l=4.15u
xrd4a  sp   a4   vss rppd w=10u l=2.39u                 $ 69 ohm halves, 24 um2
xs4    a4   g4   b4  vss sg13_lv_nmos w=140u l=0.13u ng=14   $ 7.4 ohm on, 5%
xrd4b  b4   sn   vss rppd w=10u l=2.39u
xrd5a  sp   a5   vss rppd w=20u l=1.6u                  $ 25 ohm halves: the neutralisation's gain at setting 5 taken back
xs5    a5   g5   b5  vss sg13_lv_nmos w=220u l=0.13u ng=22   $ 4.7 ohm on, 10%: a 5% switch doubles the source-node load
xrd5b  b5   sn   vss rppd w=20u l=1.6u

* neutralisation, twice the pair's own Cgd (0.45 fF/um of pair width)
* The extracted output wiring and the source-node zero left the top codes at
* 545 MHz against 1020 MHz at code 0 (ff_cold). Twice Cgd takes the most
* input capacitance off at the top settings, where the stage's gain is
* highest, and adds a little at setting 0, so both ends move together. The
* coupling's 5 pF stays far above the negative part of the input.
* The top plate comes first, so the bottom plates sit on the drains, which
* take their capacitance to substrate better than the gates.
xcnp   inn  outp cap_cmim w=11u l=11u                   $ 180 fF
xcnn   inp  outn cap_cmim w=11u l=11u

.ends pga_stage
