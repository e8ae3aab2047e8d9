==============================================
Substrate ties beside the output stage's tails
==============================================

Failure
=======

The kit's rule LU.b allows no part of N+Activ outside NWell more than 20 um
from a substrate tie. pga_output broke it with 12 parts of its two tail rows:
in each row the middle six of its eight units were wholly or partly out of
reach, in the lower row their inner 1.6 um, facing the pair, and in the upper
row their whole height. The worst part lay 28.5 um from a tie. The sign-off's DRC passed the block, because the kit's
KLayout deck flags an N+Activ shape only when no tie comes within 20 um of any
part of it, and each tail unit's outer part was within reach of the ring.

Cause
=====

The only ties of the block were its ring and the two columns beside the
pair. The tail rows lie between them, more than 20 um from both: the lower
row's inner edge was 21.6 um from the ring, and the upper row, above which the
back-termination resistors stand, 33.8 um.

Fix
===

Each tail row now has a 1 um substrate tie along its outer side, 0.4 um beyond
the units' source bars and under the vss track, joined on Metal1 to the
ring's sides. The tracks beyond it moved out by 1.4 um a row, and the block
grew from 128.8 to 131.6 um in height inside its ring. No part of N+Activ in
the block now lies more than 14.4 um from a tie.

layout/latchup.py checks LU.b for every part of N+Activ, not shape by shape,
in every drawn block, and `make test` runs it after drawing them. A planted
copy of pga_output with the lower row's tie left out
(tests/faults/output_lower_tail_tie_dropped.patch) must fail it.
