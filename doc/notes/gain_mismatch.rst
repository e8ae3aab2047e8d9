====================================
Gain mismatch at the top code: tries
====================================

The row holds the standard deviation of the gain difference between two
channels at code 15 to 0.15 dB over 30 seeded samples at the typical corner.
Each try below was run with `signoff sim signoff/pga.toml mismatch --corner tt`.
Contributions were separated by turning off the mismatch (mm_ok = 0) of all
other devices in a copy of the netlist, 12 to 16 samples each.

.. table:: Table 1. Tries against the gain-mismatch row

   ===  ==============================================  ===============  =========================================
   Try  Bias reference                                   Sigma (dB)       Why it fell short
   ===  ==============================================  ===============  =========================================
   1    7 tail fingers at 100 uA, PMOS copies L 0.5 um   0.455 (4 runs)   reference offset moves every tail, 0.19 dB
                                                                          a channel; PMOS copies 0.08 dB
   2    56 fingers at 800 uA, input mirror 16 um2        0.191 (30 runs)  reference still 0.10 dB a channel
   3    112 fingers at 1.6 mA, input mirror 64 um2,      0.108 (30 runs)  met
        PMOS L 2 um, gain replica at 200 uA
   ===  ==============================================  ===============  =========================================

Cause
=====

Every tail copies the same reference fingers, so their offset shifts the
current of the whole channel at once, and the top code moves 0.058 dB for 1%
of current (see the note on the top setting). Only more reference fingers at
the tails' own density shrink it, which costs current: try 3 spends 2.1 mA
in the bias, 2.5 mW of the 36.2 mW.
