=====================================
Power-up bench read a half-biased S1
=====================================

Failure
=======

The first power-up run gave 32.8 mW and 33.16 dB, where the operating point
gives 36.3 mW and the AC bench 33.70 dB.

Cause
=====

The bench's 50 pF dc block in front of the stage-1 input charges through the
70 kohm gate bias with a time constant of 3.5 us. At the idle window
(3 to 4 us) the stage-1 gates were still about 0.3 V short, and S1 carried
little current.

Fix
===

The power-up bench uses a 10 pF block (0.7 us) and takes its idle window from
4 to 5 us and its tone from 5 us. The other benches start from the operating
point and keep 50 pF, so the block adds only 45 kHz to the lower corner.
