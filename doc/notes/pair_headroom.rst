=====================================
Pairs out of saturation at ss_hot
=====================================

Failure
=======

With the first bias, the hd3 bench at ss_hot (1.08 V, 85 C, res wcs) showed
the smallest Vds - Vdsat of the S1 to S3 pairs at -13 to -27 mV at code 0,
and hd3_bottom_dbc read -41.0 dBc against the -40 dBc limit.

Cause
=====

At 1.08 V and res wcs the load drops 0.64 V, which leaves about 0.44 V for
pair and tail together, against Vdsat of 0.175 V for the pair and 0.178 V for
the tail. The first bias set the gain-stage common mode from a pair replica at
9 uA/um, fed from a short PMOS copy of the bench current, on 0.29 V, and left
the pairs short at the code-0 peaks.

Fix
===

The replica now runs at the pairs' own 10 uA/um (200 uA, 20 um) from a long
PMOS copy, on 0.27 V. Both changes went in together and were not separated.
At ss_hot every pair and tail then keeps 17 mV or more over the window, and
hd3 is -48.8 dBc at code 0 and -49.6 dBc at code 15. In the CI run the smallest
margins are 60 mV at tt, 55 mV at ss_cold and 78 mV at ff_cold, but at the
project's ss_hot_res_bcs crossing the S3 tail dips 9 mV under Vdsat at the
code-0 peaks, with HD3 still at -56.3 dBc there. The margins stay thin, as the
first review of the architecture expected (finding R2).
