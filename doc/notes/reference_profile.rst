==============================================
Reference current that holds the gain steady
==============================================

Failure
=======

The first cut of pga_reference was the constant-gm core that the architecture
names (Past the specification, section 8.1): a beta multiplier whose unit is
the gain pairs' own device, 12 um at L 0.13 um, near their 6.4 uA/um at the
typical current, with an eight-unit partner on rppd. It holds gm R, but the
channel's gain at code 15 still spread from 26.8 dB (ss_hot_res_bcs) to
30.1 dB (ff_cold), 3.4 dB over the seven corners, and code 0 from -0.95 to
+0.17 dB.

Cause
=====

A constant gm RL does not give a constant gain here. At a fixed gm the
channel loses gain with temperature, because the pairs' gm/gds and the tails'
output resistance, which shunts every array, fall as the device heats. The
current that gives 29.5 dB at code 15 therefore rises 2.3 times from ss_cold
to ff_hot_bcs, while a core at the pairs' density rises only 1.6 times. The
same core at the pairs' length also moved 26% when the drain of its partner
device went from 0.35 to 0.6 V, because drain-induced barrier lowering is
strong at 0.13 um.

Fix
===

The core devices are now the tails' finger (2 um at L 0.26 um) at about
0.4 uA/um, in weak inversion, where the core's current rises as T/R. The
partner's drain is held at the gate level by a cascode biased from copies of
the two core devices, so both see nearly the same Vds at every supply. With
this core the code-15 gain spans 28.70 to 30.16 dB and code 0 spans 0.09 to
1.43 dB over the seven corners of the sign-off run of revision fff7f17 (rows
gain_top_reference and gain_bottom_reference, stage 1 extracted).

Runs
====

The first cut's figures come from a one-frequency AC run of the channel
(codes 0 and 15 at 10 MHz) at the seven corners of signoff/pga.toml, with
stage 1 extracted and the other blocks as schematics, run by ngspice on the
cell netlists that `signoff sim signoff/pga.toml ac` wrote at revision ae2aafb
with the first cut in place of the ibias sink. The drain sensitivity comes
from the core alone with ideal mirrors at the same corners. The design's
figures are the sign-off run's.

.. table:: Table 1. Code-15 and code-0 gain at 10 MHz with each core

   ===============  =====================  =====================  ==========================
   Corner           Pairs' device (dB)     Tails' finger (dB)     Tails' finger current (uA)
   ===============  =====================  =====================  ==========================
   tt               28.39 / -0.43          30.16 / 0.85           77.0
   ss_hot           26.88 / -0.90          29.84 / 1.43           76.9
   ss_cold          28.40 / -0.95          30.01 / 0.14           53.3
   ff_cold          30.13 / 0.17           30.01 / 0.09           72.5
   ss_hot_res_bcs   26.78 / -0.61          29.29 / 1.38           94.3
   ff_hot_low       27.47 / -0.49          29.75 / 1.39           83.3
   ff_hot_bcs       26.83 / -0.63          28.70 / 0.91           101.7
   ===============  =====================  =====================  ==========================

Crossings
=========

At the crossed corners (Crossed Corners, section 3) three runs fall outside
the windows that the sign-off corners are judged by: code 0 at ss_cold_rbcb
(-0.39 dB) and tt_cold_rwcb (-0.44 dB), and code 15 at tt_hot_rbcb
(28.27 dB), against windows of -0.25 to 1.75 dB and 28.5 to 30.5 dB. Over the
seven corners and four of the crossings together, code 15 spans 1.90 dB and
code 0 1.87 dB, so a window placed for both would pass by 0.1 dB or less.

The hot crossings with low-side poly want more current than a T/R core gives,
and the cold crossings at code 0, where the degeneration sets more of the
gain, want less. The density of the core trades one against the other. Three
other densities were tried, each with the same structure and Rs near the
design's, by the same one-frequency AC run at the seven corners and the
crossings tt_hot_rbcb, ss_cold_rbcb, tt_cold_rwcb and tt_cold_rbcw (revision
3c7d2b9, with the variant in place of the design).

.. table:: Table 2. Spread of the gain over the corners and four crossings

   ============================  ==================  =================
   Core unit (L 0.26 um)         Code 15 spread      Code 0 spread
   ============================  ==================  =================
   48 um, 1.6 uA/um              1.63 dB             2.08 dB
   96 um, 0.8 uA/um              1.71 dB             1.95 dB
   192 um, 0.4 uA/um (design)    1.90 dB             1.87 dB
   384 um, 0.2 uA/um             1.94 dB             1.88 dB
   ============================  ==================  =================

No density brings both codes under 1.8 dB. The design keeps the one that
balances them. A tighter hold needs the current to follow the channel's gain
itself, for example a replica stage in a loop, which is an architecture
change and brings a stability and a start-up row. The misses stay listed
open.
