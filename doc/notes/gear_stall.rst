=====================================
Transient stall with gear integration
=====================================

Failure
=======

The hd3 bench at ss_cold did not finish within 30 minutes. Code 0 ran in
about 90 s, and code 15 had covered less than 30 ns after 15 minutes.

Cause
=====

Gear integration with reltol 1e-4 stalls on the code-15 chain at ss_cold.
The same 20 ns run finished within two minutes with the neutralisation
capacitors removed, with trapezoidal integration, or with gear at the default
reltol. Trapezoidal integration, which does not damp a real oscillation, gave
the same 9.96 mVpp at the S3 output as gear at the default reltol, so no
oscillation hides behind the stall.

Fix
===

Every run uses trapezoidal integration at reltol 1e-4. At tt the hd3 figures
agree with gear to 0.001 dB, and the hd3 bench at ss_cold runs in 2.5 minutes.

Bench sink with a hard knee
===========================

The bench current sink was first drawn as 100 uA times min(1, max(v, 0) /
0.1 V). With it the code-15 transient of the hd3 bench at tt, 85 C, 1.08 V
and passives wcs had not finished after 20 minutes, while the same run with
an ideal sink, or with a sink of 100 uA times tanh(v / 50 mV), finished in
about 2 minutes. Every bench now uses the tanh sink, whose current at the
pin's lowest level (0.23 V) is within 0.02% of 100 uA.
