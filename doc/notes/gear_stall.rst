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

Trapezoidal stall at the crossings
==================================

The crossed-corner runs of the revised channel stalled twice in the code-15
transient of the hd3 bench, with plain trapezoidal integration: at tt, 85 C,
1.08 V, passives wcs, and at tt, -40 C, 1.08 V, passives bcs. Code 0 had run
in about 2 minutes both times, and the stalled runs had not finished after 14
and 20 minutes. At the second crossing the same code-15 run finished in under
2 minutes with xmu = 0.45 (a little backward-Euler damping in the trapezoidal
rule) and with gear at reltol 1e-3, and both gave the same margins to 1 uV.
A 20 ps step did not help. Every run now uses trap with xmu = 0.45, and at tt
the hd3 figures agree with plain trap to 0.001 dB.

The first stall came while the bench sink was drawn as 100 uA times
min(1, max(v, 0) / 0.1 V), and went away with a sink of 100 uA times
tanh(v / 50 mV). Every bench keeps the tanh sink, whose current at the pin's
lowest level (0.23 V) is within 0.02% of 100 uA.
