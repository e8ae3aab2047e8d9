==========================================
Tail output resistance shunts degeneration
==========================================

Failure
=======

The first chain, with the degeneration array sized from the hand formula
A = gm RL / (1 + gm Rdeg / 2), reached 7 dB of range per stage instead of
10 dB, and the chain gave steps of 1.3 to 1.5 dB at the typical corner.

Cause
=====

The split tails sit at about 0.22 V of Vds, just above their saturation knee.
There sg13_lv_nmos has an output resistance of only about 1 V / Id at
L = 0.26 um, and hardly better at L = 1 um or 2 um (device sweeps at
Vds 0.20 to 0.30 V). At 2 mA a tail is about 500 ohm, which sits in parallel
with Rdeg / 2 (226 ohm at setting 0) and takes a third of the degeneration.

Fix
===

The array conductance of every setting was sized by simulation of the whole
chain at the typical corner, so the tail resistance is part of the design
value. The comment above each array in the stage netlists says so. The same
effect made a plain diode reference give 17% less tail current than intended,
which the low-voltage cascode reference in pga_bias removed (the reference
fingers now see the tails' drain voltage).
