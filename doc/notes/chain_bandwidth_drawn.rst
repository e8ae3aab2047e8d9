===========================================
Bandwidth of the channel with its path drawn
===========================================

Failure
=======

With stage 1 and pga_stage extracted (capacitance only), the channel's
smallest bandwidth at ss_cold fell from 513 MHz on the schematic with
estimated wire loads to 449 MHz at code 12 with the bench current and
431 MHz at code 13 with pga_reference on the pin (`signoff sim
signoff/pga.toml ac --corner ss_cold` on revision 442653d). With pga_output
and pga_coupling drawn as well it fell to 432 and 415 MHz (revision 9b58a67),
against the specification's 450 MHz.

Cause
=====

Each gain stage's output carried about 67 fF of wiring where 15 fF had been
estimated, most of it to its own side's source node and to the other output.
The output stage's input, S3's load, extracted at 698 fF a side against 645 fF
on the schematic. In a scratch run at ss_cold, deleting the output couplings
of both gain stages gave 483 MHz and deleting all of their wiring 502 MHz.

Attempts
========

Table 1 gives each attempt with its figures from `signoff sim
signoff/pga.toml ac` with every drawn block extracted. Ratio is the locked
bandwidth_ratio row (largest over smallest bandwidth across the codes, at most
1.5).

.. table:: Table 1. Attempts against the bandwidth rows

   ===  ============================================  =================  ===================  ==========
   No.  Change                                        Smallest, ss_cold  With pga_reference   Ratio
   ===  ============================================  =================  ===================  ==========
   1    gain-stage outputs rewired (revision 818f7d8)  472 MHz            454 MHz              1.42
   2    output pair 280 um a side at 28.6 uA/um        497 MHz            475 MHz              1.82 (ff_cold)
   3    S2 and S3 neutralised at twice Cgd, output     529 MHz            545 MHz              1.41 (ss_cold)
        pair 320 um a side at 25 uA/um
   ===  ============================================  =================  ===================  ==========

Attempt 1 moved the source tracks off the drain combs and spread the pair
tracks (Wiring on the gain-stage outputs). Attempt 2 took about 200 fF off
S3's load but sped up the low codes more than the top ones: code 0 reached
1020 MHz at ff_cold, where the top codes stayed near 560 MHz, because at
setting 0 every gain stage's input is bootstrapped by its degeneration and
only S3's pole is left. Attempt 3 is the fix.

Fix
===

S2 and S3 are neutralised with twice the pair's Cgd (180 fF). Above unity
gain the cross-coupled capacitor takes input capacitance off, most at the top
settings, where the stage's gain is highest, and it adds a little at setting
0, so the top and bottom codes move towards each other. The output pair went
back up to 320 um a side at 25 uA/um, which holds the low codes down. The
negative part of the input capacitance raises the 10 MHz gain at the top
codes through the coupling's divider, by about 0.8 dB at code 15, so S2's and
S3's top segment went from 18 to 25 ohm halves and pga_reference's rppd to
13.35 um, to keep the steps and both gain windows. With every block extracted
the seven sign-off corners give 523 MHz at least (ff_hot_low) and a ratio of
1.41 at most (ss_cold) in the run of revision 5d1cd70 before that last
change. The sign-off run that the README names gives the final figures.
