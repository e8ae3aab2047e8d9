=================================
Copies of the bench current
=================================

Failure
=======

In the first cut the nmos copy of the bench current (xmcp) had 0.32 V of Vds
at ss_hot against the input diode's 0.6 V, so every pmos copy behind it, and
with them every tail, ran 9% low. Every copy must hold within 3% of its design
value at every locked corner and crossing.

Cause
=====

sg13_lv_nmos has an output conductance near 1/Id per volt at the short
lengths and still about 35% per volt at L = 2 um in moderate inversion, so
a copy is only as good as the match of its drain voltage to its input's. The
nmos-to-pmos flip put the nmos copy on the pmos diode node, which moves with
vdd and the pmos threshold.

Attempts
========

Each figure is the copy's current from an operating point of the whole
channel, then from the bias bench (`signoff sim signoff/pga.toml bias`).

.. table:: Table 1. Attempts against the copy accuracy

   ===  ===================================================  ===================================  ==============================================
   Try  Change                                               Result                               Why it fell short
   ===  ===================================================  ===================================  ==============================================
   1    nmos input with its cascode gate on the input        nmos copy 10% low at ss_hot          the long input device (Vth 0.21 V) is in
        node, pmos the same way                                                                   strong inversion and leaves triode never;
                                                                                                  the pmos stack left the copy 0.29 V
   2    nmos flip in moderate inversion (L 2 um) into a      nmos copy -6.5% at ss_cold,          no room for an nmos cascode under the pmos
        pmos input with resistor-biased cascodes             +7.3% at ff_cold                     input at 1.08 V
   3    bench current drawn out of a pmos input with         reference copy within 0.25%,         the two replica feeds run 4 to 12% low at
        resistor-biased cascodes, no flip                    tails within 2.9%, output tails      1.08 V with slow MOS, where the replica nodes
                                                             within 2.9% at every corner          sit within 0.25 V of vdd
   ===  ===================================================  ===================================  ==============================================

Fix
===

Try 3 is the design. The reference copy and every tail hold within 3% at
every locked corner. The two replica feeds (175 uA and 68.8 uA) only set the
replicas' current density: 12% less current moves a replica's Vgs, and with
it the pairs' source level, by about 4 mV. They stay open on the pending list
with their figures, because a cascode cannot saturate between vdd and a node
0.84 to 0.94 V above ground at 1.08 V.
