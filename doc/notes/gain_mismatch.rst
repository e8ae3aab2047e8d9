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

Fast cold corner
================

Since the review of the first cut the row draws its 30 samples at each of
the four locked corners. The first cut read 0.152 dB at ff_cold against
0.108 at tt, 0.067 at ss_hot and 0.060 at ss_cold.

The top code follows gm and the pairs' gds (see the note on the top
setting), so its sensitivity to a common tail current is what sets the
spread. A 1% wider tail reference moves the top code by 0.126 dB at tt and
by 0.144 dB at ff_cold, and the cold, fast pairs also sit deeper in moderate
inversion, where the reference fingers' offset gives more current per mV.
The fast cold corner therefore matches worst for the same offsets. Each try
below was run with `signoff sim signoff/pga.toml mismatch --samples 30` at
tt and ff_cold on the schematics of the bias revision it names.

.. table:: Table 2. Tries at every locked corner

   ===  ================================================  ==================  ==============================================
   Try  Bias                                              Sigma tt / ff_cold  Why it fell short
   ===  ================================================  ==================  ==============================================
   4    divider loaded by a tail copy and a Vgs leg,      0.216 / 0.182       the 4 um replica and the sink's offset move
        replicas of 4 um and 2 um, 128 fingers                                every pair's Vds; with those devices free of
                                                                              mismatch the same seeds gave 0.088 dB
   5    as 4, pmos mirror at L 2 um                       0.192 / 0.162       the replica and sink still dominate
   6    source level a share of vdd, five replica         0.130 / 0.163       192-finger reference needed at ff_cold
        instances, 128 reference fingers
   7    as 6, 192 reference fingers at 2.4 mA,            0.109 / 0.134       met, but 200 samples gave 0.121 / 0.147, too
        output stage at 7 mA                                                  close to the limit at ff_cold
   8    as 7, 288 reference fingers at 3.6 mA, output     0.075 / 0.101       met
        stage at 8 mA
   ===  ================================================  ==================  ==============================================

Try 8 is the design. Its 200-sample record at tt and ff_cold is in the
mismatch record page, made by `make mismatch-200`.

Margin at ff_cold after the offset loop
=======================================

The 200-sample record of try 8 gives 0.136 dB at ff_cold, so 30 seeded
samples read anywhere from about 0.12 to 0.16 dB from one draw to the next.
The offset loop adds devices to each channel, which reshuffles the seeded
draws without changing the circuit that dcoc low leaves, and the three
clean-clone CI runs made with the loop read 0.124, 0.130 and 0.159 dB at
ff_cold against 0.15. With pga_bias's mismatch turned off (mm_ok = 0) the
same 30 samples read 0.059 dB, with the pair replicas alone off 0.147 dB,
and with the pmos mirrors four times larger 0.159 dB, so the tail reference
fingers set it (scratch runs of `signoff sim signoff/pga.toml mismatch
--corner ff_cold` on fa6d388).

The reference now has 72 fingers at 4.5 mA in place of 56 at 3.5 mA, with
the pmos copy and the gain replica scaled to match. The same samples then
read 0.116 dB at ff_cold, for 1.2 mW more: 39.26 mW a channel at tt against
40 (scratch runs on fa6d388 with the change).
