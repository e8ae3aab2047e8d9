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

The code-15 transient of the hd3 bench stalls at some crossings, although
code 0 runs in about 2 minutes at every one of them. Table 1 gives each
setting that was tried and where it stalled (no progress after 12 to 20
minutes). Every other run of the same setting finished in 2 to 5 minutes.

.. table:: Table 1. Integration settings and stalls

   ===================================  =======================================================
   Setting                              Stalled at
   ===================================  =======================================================
   trap, reltol 1e-4, min/max sink      tt, 85 C, 1.08 V, passives wcs (tt_hot_rwcw)
   trap, reltol 1e-4, tanh sink         tt, -40 C, 1.08 V, passives bcs (tt_cold_rbcb)
   trap with xmu 0.45                   ff, 85 C, 1.08 V, res bcs, cap wcs (ff_hot_rbcw)
   gear, reltol 1e-3                    tt
   ===================================  =======================================================

No oscillation hides behind it. A 120 ns code-15 run at ff_hot_rbcw with gear
at reltol 1e-3 and a 5 ps step shows content above 1 GHz at 1e-4 of the
tone, at the load and at the S3 output. Where both ran, gear at reltol 1e-3
and trap agree on the hd3 figures within 0.03 dB over the seven corners of
the configuration.

The configuration keeps trap at reltol 1e-4, which ran every corner of the
CI run of revision 54370e9. The crossing tt_cold_rbcb is left out of
`make crossings`, and its hd3 was run with the hd3 deck plus the line
`.options method=gear reltol=1e-3`, by `signoff sim` at that corner on the
schematics. It gave hd3_bottom -54.5 dBc, hd3_top -52.9 dBc and a smallest
Vds - Vdsat of 61 mV (S3 tail, code 0), and the ac and bias benches at the
same crossing, with trap, gave 33.0 dB at the top code, steps of 1.98 to
2.07 dB, 617 MHz and a largest copy error of 0.36%. The fragile code-15
transient stays a risk for any new corner or netlist, and its cause is not
found.

Every bench draws the bench current through a sink of 100 uA times
tanh(v / 50 mV), whose current at the pin's lowest level (0.23 V) is within
0.02% of 100 uA.
