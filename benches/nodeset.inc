*-------------------------------------------------------------------------------
* nodeset.inc    operating-point guesses for the channel's bias nets
*-------------------------------------------------------------------------------

* Levels of the extracted channel at tt, rounded to 10 mV. From a zero start
* the operating point needs gmin stepping (3.7 s at ss_cold, 2.1 s at
* ff_hot_low with KLU); from these it converges directly, in 1.0 s and
* 0.5 s, to the same point (vcm_gain within 1 nV).

* bias
.nodeset v(ibias)             = 0.31
.nodeset v(xdut.vbn_gain)     = 0.41
.nodeset v(xdut.vcm_gain)     = 0.76
.nodeset v(xdut.vbn_out)      = 0.41
.nodeset v(xdut.vcm_out)      = 0.83

* pga_bias
.nodeset v(xdut.xbias.mid)    = 0.23
.nodeset v(xdut.xbias.ref)    = 0.21
.nodeset v(xdut.xbias.nref)   = 0.41
.nodeset v(xdut.xbias.pbg)    = 0.47
.nodeset v(xdut.xbias.pp0)    = 0.82
.nodeset v(xdut.xbias.ppr)    = 0.82
.nodeset v(xdut.xbias.ppv)    = 0.84
.nodeset v(xdut.xbias.ppo)    = 0.88

* stage inputs
.nodeset v(xdut.g1p)          = 0.76
.nodeset v(xdut.g1n)          = 0.76
.nodeset v(xdut.i2p)          = 0.76
.nodeset v(xdut.i2n)          = 0.76
.nodeset v(xdut.i3p)          = 0.76
.nodeset v(xdut.i3n)          = 0.76
.nodeset v(xdut.i4p)          = 0.83
.nodeset v(xdut.i4n)          = 0.83

* stage outputs
.nodeset v(xdut.o1p)          = 0.57
.nodeset v(xdut.o1n)          = 0.57
.nodeset v(xdut.o2p)          = 0.57
.nodeset v(xdut.o2n)          = 0.57
.nodeset v(xdut.o3p)          = 0.57
.nodeset v(xdut.o3n)          = 0.57
