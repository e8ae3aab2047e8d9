==========================================
Gain after the move to wider fingers
==========================================

Change
======

Extraction keeps every finger of a drawn block as its own device, so the
signal path moved from 2 um fingers to 5 um fingers in the gain pairs and
10 um fingers in the tails, the switches, the output stage and the bias
mirror (revision df21352). The bias reference became 56 fingers of 10 um at
3.5 mA, and the output pair's replica one 10 um finger at 200 uA, so that
every copy still meets the finger that it copies.

Failure
=======

The wider fingers raised the gain. At tt on the schematic, code 15 went from
33.16 dB (revision 4e0c134) to 33.55 dB with the bench current, and with
pga_reference on the pin it went from 30.16 dB to 30.66 dB at tt and
30.68 dB at ss_cold, above the 30.5 dB top of its window. The device table
(section 4) shows why: at 8.75 uA/um gm/Id is 13.4 with 2 um fingers and
13.8 with 5 um fingers, a narrow-width effect of the kit's model.

Fix
===

pga_reference's rppd went from 12.4 um to 12.8 um (revision 132ce8c), which
lowers its current by about 3%. Table 1 gives the windows with the reference
at the seven sign-off corners, from `signoff sim signoff/pga.toml ac --corner
CORNER --schematic --at ibench=0` on that revision.

.. table:: Table 1. Gain with pga_reference after the retrim, schematic

   ==============  ===================  ==================
   Corner          Code 15 (dB)         Code 0 (dB)
   ==============  ===================  ==================
   tt              30.28                0.63
   ss_hot          29.94                0.92
   ss_cold         30.22                0.09
   ff_cold         30.15                0.05
   ss_hot_res_bcs  29.41                0.81
   ff_hot_low      29.84                0.88
   ff_hot_bcs      28.79                0.34
   ==============  ===================  ==================

Check of the schematic rows
===========================

Every bench of the channel ran at tt and ss_cold on the schematic after the
change (`signoff sim signoff/pga.toml ac noise hd3 powerup bias reference
startup --corner tt,ss_cold --schematic --samples 0` on revision 0bfbbf8).
Every row was met. Table 2 gives the figures.

.. table:: Table 2. Rows at tt and ss_cold on the schematic, revision 0bfbbf8

   ========================  ==========  ==========
   Row                       tt          ss_cold
   ========================  ==========  ==========
   gain_top (dB)             33.55       37.72
   step_min (dB)             1.99        2.06
   step_max (dB)             2.08        2.30
   bandwidth (MHz)           579.7       512.9
   noise (nV/rtHz)           1.96        1.65
   hd3_bottom (dBc)          -54.59      -51.76
   hd3_top (dBc)             -54.19      -52.83
   power (mW)                37.62       32.87
   copy_accuracy (%)         1.89        0.55
   hd3_bottom_reference      -51.13      -44.51
   hd3_top_reference         -50.30      -43.97
   power_reference (mW)      28.85       17.72
   startup (mA)              2.62        1.80
   ========================  ==========  ==========
