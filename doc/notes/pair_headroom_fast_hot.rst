==============================================
Pairs out of saturation at fast MOS and 85 C
==============================================

Failure
=======

With the first-cut bias at ff, 1.08 V, 85 C and passives wcs, the hd3 bench
read hd3_bottom_dbc -35.2 dBc (limit -40) and printed every gain-stage pair
58 to 60 mV under Vdsat at the code-0 peaks. The crossing is now the standing
corner ff_hot_low of the project's configuration.

Cause
=====

The pairs' sources were stacked from ground on a replica over a 1.34 kohm
rppd, so the source level rose with rppd while the load drop I RL rose with
it too. At the crossing the operating point left the drain at 0.45 V, Vdsat
of 0.187 V for the pair and 0.178 V for the tail, and so only 84 mV of total
margin against the 96 mV that the code-0 swing takes (72 mV on the pair and
24 mV on the tail). The split also gave the tail 69 mV and the pair 14 mV.
At ss_hot the first cut only passed because its nmos-to-pmos copy ran 9% low
(finding C3), and mending that copy takes the same 60 mV away there too.

Attempts
========

Every figure below is from `signoff sim` of the named bench on the
schematics, stage 1 included, at the named corner.

.. table:: Table 1. Attempts against the headroom at fast MOS and 85 C

   ===  ====================================================  ===============================  ====================================================
   Try  Change                                                Result                           Why it fell short
   ===  ====================================================  ===============================  ====================================================
   1    source level from a divider loaded by a tail copy,    op at ff_hot_low: pair -20 mV,   total headroom still 10 mV short of the swing
        so it follows (vdd - I RL) / 2; tails at 2.0 mA       tail +101 mV (dc)
   2    tails at 1.75 mA (128 reference fingers), divider     hd3 at ff_hot_low: smallest      gain mismatch rose to 0.19 dB at tt, because the
        with a Vgs leg; output stage at 9 mA                  margin 22 mV, -48.0 dBc          small replicas and the sink's offset move every
                                                                                               pair's Vds (0.015 dB per mV at the top code)
   3    source level a fixed share of vdd plus the replica    hd3 at ff_hot_low: 26 mV,        met; rows in the configuration
        current on a 300 ohm divider, five replica            -48.4 dBc; at ss_hot: 21 mV,
        instances, output stage at 8 mA, 288 reference        -51.8 dBc
        fingers
   ===  ====================================================  ===============================  ====================================================

Fix
===

Try 3 is the design. At 1.08 V the source level sits near 0.23 V at every
process and temperature, which is where the tail and pair margins at the
code-0 peaks come out equal to within 10 mV, and res bcs only adds headroom
to the pair. The 12.5% lower tail current buys about 70 mV at res wcs. The
top code lost about 1.5 dB at tt. With the top segment 14% lower it keeps
28.6 dB at the crossing of fast MOS, 85 C, 1.08 V and passives bcs, the
lowest of every corner and crossing (ff_hot_bcs in the CI run of revision
54370e9).
