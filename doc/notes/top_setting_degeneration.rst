===================================================
Top setting is set by 1/gm more than by degeneration
===================================================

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
