=====================
Bias Network of Rev B
=====================

1 Design
========

pga_bias takes a bench current of 100 uA out of its ibias pin, copies it in
a cascoded pmos mirror, and from those copies sets the tail gate lines and
the gate common mode of every amplifier stage. It has no feedback loop and
no self-biased branch, so every current is zero exactly when the bench
current is zero.

The bench current is drawn out of the pin by an external sink. The pin is the
cascode gate line of the pmos mirror, and the mirror gate line sits 0.15 V
above it on a 1.5 kohm rppd that carries the input current itself. The pin
sits at vdd - Vsg - 0.15 V, which is 0.25 V at 1.08 V with slow MOS at
-40 C, 0.43 V at tt and 0.64 V at 1.32 V with fast MOS. The sink must
therefore reach full current at 0.2 V and have at least 400 kohm of output
resistance, so that its current moves under 1% over that range. Every bench
draws the pin with a sink whose current follows a tanh knee of 50 mV,
so a supply ramp cannot pull the pin under ground. Every
mirror device (L = 2 um) therefore runs at the same source-drain voltage as
the input device, whatever its load, as long as its cascode saturates.

Table 1 lists the copies and their design values.

.. table:: Table 1. Copies of the bench current

   ======================  ==========  ===================================================
   Copy                    Value       Load
   ======================  ==========  ===================================================
   tail reference (x36)    3.6 mA      288 tail fingers behind the low-voltage cascode xmc
   gain-pair replica       175 uA      five instances of two pair fingers, on node mid
   output-pair replica     81.3 uA     two instances of one output-pair finger, on mid
   every gain-stage tail   1.75 mA     140 tail fingers a side, gate line vbn_gain
   output-stage tail       8.0 mA      640 tail fingers a side, gate line vbn_out
   ======================  ==========  ===================================================

2 Source Level
==============

The sources of every pair sit at the level of node mid, which is a fixed share
of vdd from a 2.11 kohm over 350 ohm rppd divider, plus the 0.08 V that the
replica currents add on its 300 ohm. The gate lines vcm_gain and vcm_out sit
one replica Vgs above mid, so each pair's source follows mid within the
difference of drain-induced barrier lowering between replica and pair
(5 to 26 mV).

The level is about 0.23 V at 1.08 V and 0.27 V at 1.32 V. At 1.08 V, with
1.75 mA through the 290 ohm loads at res wcs, that splits the remaining
headroom between tail and pair in proportion to their swings at the code-0
peaks (about 24 mV on the tail and 72 mV on the pair). At 1.32 V the level
stays low enough for xmc to keep the reference fingers at the tails' drain
voltage, which the tails' 1 V/Id output resistance needs for the copies to
hold within 3%.

The replicas are five and two separate instances, because a replica offset
moves every pair's drain-source voltage at once, and the top-code gain moves
about 0.015 dB per mV of it (the top setting is set by gm and gds).

3 Matching
==========

Table 2 gives the bias network's share of the gain mismatch of one channel
at the top code, from the kit's mismatch parameters and the sensitivities
measured on the channel at tt (0.126 dB for 1% of every tail's current, and
0.015 dB for 1 mV of source level).

.. table:: Table 2. Bias terms of the gain mismatch of one channel, tt

   =========================================  ===========  ==========
   Term                                       1 sigma      Gain (dB)
   =========================================  ===========  ==========
   tail reference, 288 fingers in 72 devices  0.44%        0.055
   pmos input device, 128 um2                 0.2%         0.025
   gain replica, five devices                 2.4 mV       0.036
   source-level divider, rppd 4 um wide       0.6 mV       0.009
   =========================================  ===========  ==========

These terms add to 0.071 dB a channel, 0.100 dB for the difference of two
channels, before the stages' own devices. `signoff sim signoff/pga.toml
mismatch --samples 30 --schematic` on revision 2d355f7 gave 0.075 dB at tt
and 0.101 dB at ff_cold, the CI run of revision 54370e9, stage 1 extracted,
gave 0.087 dB and 0.118 dB, and the 200-sample record is on its own page.
Sharing one bias network between the I and Q channels would cancel these
terms in the difference, but each channel is one instance with its own bench
current, so that choice belongs to the receiver and is not taken here.

4 Changes Against the First Cut
===============================

Table 3 compares the two revisions.

.. table:: Table 3. Changes of the bias network

   ================================  =================================  ====================================
   Item                              First cut                          Rev B
   ================================  =================================  ====================================
   bench current                     sunk into an nmos diode            drawn out of a pmos input
   mirror network                    nmos to pmos flip, no cascodes     pmos, cascode gates 0.15 V below
   tail reference                    112 fingers at 1.6 mA              288 fingers at 3.6 mA
   gain-stage tail                   2.0 mA                             1.75 mA
   output-stage tail                 8.0 mA                             8.0 mA
   pair source level                 replica on a 1.34 kohm rppd        0.14 vdd plus 0.08 V, from rppd
   ================================  =================================  ====================================

The tails run 12.5% lower than in the first cut to win about 70 mV of
headroom at res wcs and 1.08 V. The top code loses about 1.5 dB against the
first cut at the typical corner. The top segment of every stage is 14%
lower to give some of it back, and the top code keeps 28.6 dB at the
crossing of fast MOS, 85 C, 1.08 V and passives bcs, the lowest of every
corner and crossing (28.55 dB in the CI run of revision 54370e9, stage 1
extracted). One channel draws about 4.5 mA in the bias network (reference
3.6 mA, replicas 0.26 mA, divider 0.49 mA, bench current 0.1 mA), and
37.5 mW in all at tt in the same run.
