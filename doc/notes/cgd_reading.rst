=========================================
Cgd read as Cdg in the first device sweep
=========================================

Failure
=======

The first device sweep gave Cgd of 0.57 fF/um for sg13_lv_nmos at
10 uA/um, and the neutralisation was first described as under the pair's Cgd.

Cause
=====

The deck read the drain current while driving the gate, which is Cdg. With
the drain driven and the gate current read, the Miller capacitance is
0.45 fF/um (the model's own intrinsic and overlap Cgd agree at the point
checked).

Fix
===

The device deck reads the gate current with the drain driven. The
neutralisation capacitors (0.45 fF/um of pair width) equal the pair's Cgd.
