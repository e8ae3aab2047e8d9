==================================================
Top code short at fast MOS, 85 C and low-side poly
==================================================

Failure
=======

The first crossed-corner run of the revised bias (`make crossings`, schematic)
gave 27.93 dB at code 15 at the crossing of ff, 85 C, 1.08 V with res and cap
bcs (ff_hot_rbcb), against the 28 dB of the gain row. Every locked corner had
passed, the lowest being 29.3 dB at ss_hot_res_bcs.

Cause
=====

The top code follows gm and the pairs' gds (see the note on the top
setting). The 12.5% lower tail current that the headroom needed took about
1.5 dB, low-side rppd takes about 0.9 dB a stage off the loads, and low-side
cmim adds about 0.5 dB of coupling loss. Fast MOS at 85 C has the lowest
gm/gds of the channel.

Fix
===

The output stage runs at 8 mA instead of 7 mA, and the top segment of every
gain stage is 14% lower (19 ohm halves in stage 1, 18 ohm in S2 and S3). The
largest step grows from 2.14 dB to 2.29 dB at ss_cold. The ac bench at
ff_hot_rbcb (`signoff sim`, schematic, revision 2d355f7) then gives
28.55 dB. The crossing is now the standing corner ff_hot_bcs with its own
row, gain_top_fast_hot_bcs, which read 28.55 dB in the CI run of revision
54370e9, where the power at tt was 37.5 mW.
