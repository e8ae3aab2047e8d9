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
0.8 uA/um, in weak inversion, where the core's current rises as T/R. The
partner's drain is held at the gate level by a cascode biased from copies of
the two core devices, so both see nearly the same Vds at every supply. With
this core the code-15 gain spans 28.87 to 30.26 dB and code 0 spans 0.17 to
1.51 dB over the seven corners.

Runs
====

Every figure above comes from a one-frequency AC run of the channel (codes 0
and 15 at 10 MHz) at the seven corners of signoff/pga.toml, with stage 1
extracted and the other blocks as schematics, run by ngspice on the cell
netlists that `signoff sim signoff/pga.toml ac` wrote at revision ae2aafb and
the reference variant in place of the ibias sink. The drain sensitivity comes
from the core alone with ideal mirrors at the same corners. The sign-off's own
rows with the reference (gain_top_reference and gain_bottom_reference) judge
the design that landed.

.. table:: Table 1. Code-15 and code-0 gain with each core at 10 MHz

   ===============  =====================  =====================  ==========================
   Corner           Pairs' device (dB)     Tails' finger (dB)     Tails' finger current (uA)
   ===============  =====================  =====================  ==========================
   tt               28.39 / -0.43          30.26 / 0.92           77.6
   ss_hot           26.88 / -0.90          29.88 / 1.47           77.0
   ss_cold          28.40 / -0.95          30.06 / 0.17           53.4
   ff_cold          30.13 / 0.17           30.22 / 0.23           73.9
   ss_hot_res_bcs   26.78 / -0.61          29.44 / 1.51           95.3
   ff_hot_low       27.47 / -0.49          29.85 / 1.48           84.1
   ff_hot_bcs       26.83 / -0.63          28.87 / 1.06           103.5
   ===============  =====================  =====================  ==========================
