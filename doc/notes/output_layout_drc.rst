==================================================
Output stage DRC at the vdd plate and ring corners
==================================================

Failure
=======

The first drawing of pga_output matched its schematic but failed DRC. KLayout
reported 100 V4.a and 100 M5.c1 errors, all along the vdd plate over the
back-termination heads, and 12 Cnt.b and 4 M1.b errors at the corners of the
substrate ring.

Cause
=====

The vdd plate was drawn as a Metal4 to Metal5 stack, which fills its whole box
with Via4. Each resistor head under it already carried its own row of 50 Via4
from its Metal1 to Metal5 stack. The two arrays sit on different pitches, so
their vias overlapped and merged into shapes of illegal size.

The ring was drawn as in stage 1, with the side ties abutting the top and
bottom ties. Where they meet, the contact rows of the two ties fell closer than
0.18 um at this block's size. The Metal1 over the ring, drawn 0.1 um inside
each tie, also left 0.02 um steps against the ties' own Metal1.

Fix
===

The vdd plate is now drawn as Metal4 and Metal5 alone, and the heads' own Via4
join it. The ring step in layout/primitives.py stops the side ties 0.4 um short
of the corners and draws its Metal1 0.05 um inside each tie, over the ties' own
Metal1. Both pga_output and pga_coupling use that step, and both pass DRC.
