*-------------------------------------------------------------------------------
* fingers.inc    one shadow finger of every pair and tail
*-------------------------------------------------------------------------------
* Extraction renames a drawn block's fingers, so no device of the channel can
* be probed by name. Each shadow finger sits on copies of its device's
* labelled nets and draws nothing from them, so its Vdsat and current are
* those of one finger of the channel.

.subckt finger d g s vss w=5u l=0.13u
xm     dc   gc   sc   vss sg13_lv_nmos w={w} l={l} ng=1
bd     dc   vss  v = v(d)
bg     gc   vss  v = v(g)
bs     sc   vss  v = v(s)
.ends finger

* gain pairs, 5 um fingers
xpairs1p   xdut.o1p     xdut.g1p      xdut.xs1.sp  0 finger
xpairs1n   xdut.o1n     xdut.g1n      xdut.xs1.sn  0 finger
xpairs2p   xdut.o2p     xdut.i2p      xdut.xs2.sp  0 finger
xpairs2n   xdut.o2n     xdut.i2n      xdut.xs2.sn  0 finger
xpairs3p   xdut.o3p     xdut.i3p      xdut.xs3.sp  0 finger
xpairs3n   xdut.o3n     xdut.i3n      xdut.xs3.sn  0 finger

* output pair, 10 um fingers
xpairoutp  outp         xdut.i4p      xdut.xout.sp 0 finger w=10u
xpairoutn  outn         xdut.i4n      xdut.xout.sn 0 finger w=10u

* tails, 10 um fingers at L 0.26 um
xtails1p   xdut.xs1.sp  xdut.vbn_gain 0            0 finger w=10u l=0.26u
xtails1n   xdut.xs1.sn  xdut.vbn_gain 0            0 finger w=10u l=0.26u
xtails2p   xdut.xs2.sp  xdut.vbn_gain 0            0 finger w=10u l=0.26u
xtails2n   xdut.xs2.sn  xdut.vbn_gain 0            0 finger w=10u l=0.26u
xtails3p   xdut.xs3.sp  xdut.vbn_gain 0            0 finger w=10u l=0.26u
xtails3n   xdut.xs3.sn  xdut.vbn_gain 0            0 finger w=10u l=0.26u
xtailoutp  xdut.xout.sp xdut.vbn_out  0            0 finger w=10u l=0.26u
xtailoutn  xdut.xout.sn xdut.vbn_out  0            0 finger w=10u l=0.26u
