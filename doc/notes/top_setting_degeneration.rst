====================================================
Top setting is set by 1/gm more than by degeneration
====================================================

Failure
=======

The architecture (section 3) expected a degeneration factor n = gm Rdeg / 2 of about 1.1 at
setting 5. The calibrated stages reach the 11.7 dB that the top code needs
only at n of about 0.34 (Rdeg = 27 ohm against 1/gm = 39 ohm), so the top
code follows gm and the pairs' output resistance. The gain spread over the
locked corners is 31.1 to 36.9 dB at code 15, and the sensitivity of the
top-code gain to the common tail current is 0.058 dB for 1%.

Cause
=====

The intrinsic gain gm/gds of sg13_lv_nmos is 12 to 14 at Vds of 0.3 V for
every length from 0.13 to 0.25 um, so a longer pair buys nothing. With gm of
26 mS the pair's own output resistance is about 400 ohm, in parallel with the
290 ohm load. The load drop of 0.58 V is already the headroom limit at
1.08 V, so neither RL nor gm/Id can grow.

Handling
========

The top code is aimed at 33.5 dB at the typical corner, so that the slow hot
corner keeps 31.1 dB and the slow, hot, low-poly crossing keeps 28 dB or more.
The sensitivity to tail current is met by a larger tail reference (see the
gain-mismatch note). A constant-gm bias, or a second look at the split of
gain between the stages and the output stage, is left for the review that
any architecture change needs.

Attempts
========

Three changes of the S2/S3 stage were tried against the architecture's aim of
a degeneration factor near 1.1 at setting 5. Each was simulated by the model
bench at tt on the schematic (`signoff sim signoff/pga.toml model --corner tt
--schematic` on a copy of revision 472f4c4 with the change), whose block fit
gives the stage's effective gm and load with the output and body conductance
folded in. The figure of merit is the product gm RL, because a stage that
gives the top setting's 11.7 dB (3.85) reaches n = gm RL / 3.85 - 1.

.. table:: Table 1. Attempts against the top setting's degeneration

   ===  ==================================================  =================  ===================  ==========================================
   Try  Change                                              gm RL at tt        n at 3.85            Why it fell short
   ===  ==================================================  =================  ===================  ==========================================
   0    design (pair 200 um, L 0.13 um, 1.75 mA, 290 ohm)   4.43               0.15                 the reference
   1    pair length 0.18 um                                 4.53               0.18                 gm/gds barely moves with length
   2    pair width doubled at the same current              4.87               0.27                 channel bandwidth at code 15 falls to
                                                                                                    403 MHz, under the 450 MHz limit
   3    tail current 25% lower, load 33% higher             4.59               0.19                 the load drop is the same, and gm/Id
                                                                                                    rises only in weak inversion
   ===  ==================================================  =================  ===================  ==========================================

Every try leaves n below 0.3. The product gm RL is bounded by gm/Id times the
load drop, and the pair's output resistance (about 740 ohm at the top
setting) takes a third of it back, so a top setting set by degeneration needs
either more headroom than 1.08 V leaves or a split of gain that the
architecture review has to take up. The row stays open as out of reach in
this architecture.
