=================================
Wiring on the gain-stage outputs
=================================

Failure
=======

With pga_stage1 and pga_stage both extracted (capacitance only) in the
channel, the smallest bandwidth at ss_cold on revision 442653d was 449.4 MHz
with the bench current (code 12) and 431.3 MHz with pga_reference on the bias
pin (code 13). The row asks for 450 MHz at every code. Each output of
pga_stage carried 67.5 fF of wiring and each output of pga_stage1 59.7 fF,
where the schematic had estimated 15 fF.

Cause
=====

Table 1 gives the wiring from outp to its largest neighbours in pga_stage on
that revision. The figures for outn are the same with the sides swapped.

.. table:: Table 1. Wiring of outp in pga_stage, revision 442653d

   =========  ========  ==================================================
   Neighbour  fF        Main source in the drawing
   =========  ========  ==================================================
   sp         31.7      pair strips, Metal2 source fingers, drain bar
   outn       16.1      pair tracks 0.4 um apart, MIM plate, centre gap
   sn         6.2       outp track beside the sn track in the lower half
   vss        5.6       trunk and load plate over the tails and strips
   =========  ========  ==================================================

By the extraction's Metal1 sidewall rule, about 20 fF of the coupling to sp
is the Metal1 of the PCell's own strips, drain beside source along every
5 um finger, and it stays. The rest came from
the wiring added around the device. The source strips carried Metal2 over
their whole length, next to the drain strips, and the drain comb's Metal2 bar
ran the full unit width 0.25 um from the source bar. The six pair tracks of
each half were 0.4 um apart with the two drains side by side, and in the lower
half outp sat beside sn. The neutralisation capacitors of pga_stage had their
bottom plates (the drains) over the pair tracks of both drains and both
sources. The drains were also on the outer strips of each unit, so that the
outer junctions were on the output and the outer drain strips of neighbouring
A and B units faced each other.

Fix
===

The shared floorplan (layout/gain_stage.py) and the pair unit
(layout/primitives.py) were changed as listed in Table 2, and the capacitors
were moved in layout/pga_stage.py. The wiring figures come from `signoff
extract signoff/pga_stage.toml` after each step.

.. table:: Table 2. Wiring of outp in pga_stage after each step (fF)

   ==================================================  ======  =====  =====  =====
   Step                                                Total   sp     outn   sn
   ==================================================  ======  =====  =====  =====
   Revision 442653d                                    67.5    31.7   16.1   6.2
   Source vias at the strip tops, drain Metal2 a pad   60.8    26.1   15.0   6.2
   Tracks 0.8 um high, drains 1.0 and 0.9 um apart     54.8    25.8   11.4   4.2
   Capacitor plates over the upper tail row            51.2    25.2   8.0    3.3
   Centre gap 2.0 um instead of 0.8 um                 50.1    25.2   6.4    3.2
   Each gate track beside its own source               50.2    25.3   6.4    3.3
   Drains on the five inner strips                     48.6    25.6   5.6    3.3
   Drain trunks 1.0 um wide, 0.4 um further out        47.9    25.6   5.4    3.2
   ==================================================  ======  =====  =====  =====

The current-density rules still hold. The drain tracks and trunks need four
vias where they meet, which sets the 0.8 um track height. The pair unit's
comb carries 0.44 mA on 0.6 um of Metal1, and each source strip carries at
most 90 uA through its two vias. The capacitor plates now lie between the
upper tails' vbn and source tracks, where the tails' vss wiring and thin drain
strips are the only metal below.

Table 3 gives the channel's rows from `signoff sim signoff/pga.toml ac
--corner ss_cold -j 2` with both stages drawn at the same step.

.. table:: Table 3. Smallest bandwidth of the channel at ss_cold (MHz)

   ==============================================  ===========  =====================
   Layout                                          bandwidth    bandwidth_reference
   ==============================================  ===========  =====================
   Revision 442653d                                449.4        431.3
   Up to the 2.0 um centre gap                     463.1        445.1
   Gate tracks beside their own sources            465.3        447.7
   Drains on the inner strips                      471.1        453.1
   Drain trunks 1.0 um wide (revision ec6fb2d)     471.7        453.7
   ==============================================  ===========  =====================

Moving the gate tracks left the outputs as they were but cut the wiring from
inp to inn in pga_stage from 7.7 fF to 1.5 fF, which is the previous stage's
differential load. The wiring from inp to sp rose from 3.5 fF to 13.5 fF.
That coupling is mostly bootstrapped, because sp follows inp at the low codes.

What did not help
=================

A vbn line on Metal4 in the centre gap, joined to the vbn trunk, cut outp to
outn from 5.4 fF to 4.8 fF but raised outp to vbn from 1.8 fF to 3.8 fF. The
outp total rose from 47.9 fF to 49.0 fF, so the line was not kept. A centre
gap of 3.0 um instead of 2.0 um gave 47.8 fF for 1 um more height and was not
kept either.

Remaining wiring
================

Table 4 gives each block before and after. The bandwidth row of the stage
bench rose from 529.8 MHz to 546.3 MHz for pga_stage and from 1397.6 MHz to
1494.6 MHz for pga_stage1.

.. table:: Table 4. Blocks before and after

   ============  ==========  ==========  ===========  =========  ==========
   Block         Revision    Area (um2)  Wiring (fF)  outp (fF)  outp-sp
   ============  ==========  ==========  ===========  =========  ==========
   pga_stage1    442653d     5137.9      554.2        59.7       30.5
   pga_stage1    ec6fb2d     5210.4      536.2        44.0       25.3
   pga_stage     442653d     5124.3      572.2        67.5       31.7
   pga_stage     ec6fb2d     5196.8      551.2        47.9       25.6
   ============  ==========  ==========  ===========  =========  ==========

Most of what is left on each output is the PCell's own strip coupling to its
source. The reference row is met by 3.7 MHz only, at code 13.
