==================================
Copies that feed the pair replicas
==================================

Failure
=======

The two pmos copies that feed the pair replicas (175 uA for the gain pairs'
replica on vcm_gain, 81.3 uA for the output pair's on vcm_out) run 4.6% and
12.6% low at ss_hot and 5.4% and 15.1% low at ss_cold, against the 3% that
every other copy holds (bias bench of the CI run of 54370e9, printed as
replica_gain_err_pct and replica_out_err_pct). No row gates them, because the
short feed moves the pairs' source level by about 5 mV, which is 0.075 dB at
the top code.

Cause
=====

At 1.08 V the replica gates sit 0.84 to 0.94 V above ground, so the copy and
its cascode share 0.14 to 0.24 V. The output pair's replica runs at 20 uA/um
and sits highest, so its copy is deepest in triode.

Attempts
========

Each try was run by the bias bench at tt, ss_hot, ss_cold and ff_cold on the
schematic (`signoff sim signoff/pga.toml bias --corner tt,ss_hot,ss_cold,ff_cold
--schematic` on a copy of revision 472f4c4 with the change).

.. table:: Table 1. Attempts against the replica feeds

   ===  ===========================================  ==================================  ====================================
   Try  Change                                       Gain / output feed error            Why it fell short
   ===  ===========================================  ==================================  ====================================
   1    cascoded copies, gate on ibias (design)      -4.6 / -12.6% ss_hot,               the cascode cannot saturate in the
                                                     -5.4 / -15.1% ss_cold               0.14 to 0.24 V left
   2    copies without cascode, L 2 um               -1.4 / -8.6% ss_hot,                the output feed is still in triode,
                                                     -2.5 / -11.5% ss_cold,              and at ff_cold its Vsd exceeds the
                                                     +4.4 / +3.9% ff_cold                input's, so the copy runs high
   3    copies without cascode, L 4 um, W doubled    -3.1 / -9.9% ss_hot,                a longer copy has a higher Vdsat and
                                                     -3.4 / -12.1% ss_cold,              no longer matches the 2 um input
                                                     +0.7 / +0.5% ff_cold
   ===  ===========================================  ==================================  ====================================

Try 1 stays the design. A feed that holds 3% at 1.08 V needs the replica
nodes lower, which moves the pairs' source level, or a loop that sets the
replica current, which brings a stability and a start-up row. Either is an
architecture change. The item stays open as out of reach.
