============================
CI time with the attenuator
============================

Failure
=======

The attenuator brought three new bench runs a corner (attenuation, hd3_att
and the att-high points of the model bench) and one planted fault on the
attenuation bench. The clean-clone `.ci/run` of revision 7ad784b, before the
attenuator, had taken 36.6 minutes on 8 cores and about 205 core-minutes. A
first estimate with the new runs at the old speed came to about 270
core-minutes.

Attempts
========

Table 1 gives the three attempts and what each run gave.

.. table:: Table 1. Attempts on the CI time

   ===  ====================================================  ===========================  =====================================
   No.  Change                                                Run                          Result
   ===  ====================================================  ===========================  =====================================
   1    ac and mismatch decks on KLU, the ac deck at 20       clean-clone CI of 42e1fca    45.8 minutes; benches 147.1 and
        points a decade, its pins stepped by alter, its                                    faults 66.9 core-minutes; the ac
        operating point from benches/nodeset.inc                                           bench fell from 1.8 to 3.2 to 0.4 to
                                                                                           0.9 minutes a corner
   2    model bench split into its gain and HD3 commands,     clean-clone CI of 50c5a05    45.3 minutes; faults 17.2 minutes
        so the coupling fault reruns no transient                                          against 23.5, benches 23.8 minutes
                                                                                           against 18.9
   3    block fits of the model bench stepped by alter        signoff sim model at tt      141 s against 139 s a corner, no
                                                                                           gain; not kept
   ===  ====================================================  ===========================  =====================================

Cause
=====

The faults' phase lasts as long as the coupling fault, whose model bench
runs its seven corners one after another on its share of the cores (2.3
minutes a corner after attempt 2). Its block fits take most of that: the
output stage and S3 alone take 40 and 34 s a corner, in decks that also run
.noise, which KLU breaks. The benches' phase is bound by the CPU time of the
seven corners on eight cores. KLU on the transients stalled the att-high hd3
run at ss_cold and was taken out again.

Fix
===

None yet. The levers left are the model bench's block fits (one .noise deck
apart from the ac fits, so the ac fits can run on KLU) and the power-up
transient (31 core-minutes), whose measurement script asks for 20 points a
third-harmonic cycle, so a coarser step needs a change there too.
