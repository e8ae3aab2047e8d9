=====================================
Compression of the Behavioural Model
=====================================

1 Model
=======

Every pair of the Verilog-A model, in the three gain stages and the output
stage, is a square-law pair inside its degeneration. Its signal current a side
is i = ilim u sqrt(1 - u^2 / 4), with u = gm vd / (2 ilim) held within plus or
minus root 2, where one side is off. Its input is vd + i / G, where G is the conductance between
the sources (the switched array, or go in the output stage). The gate-source
difference vd is solved on an internal node of each pair. At small signal this
reduces to gm / (1 + gm / 2G), so the gain, bandwidth and noise fits of the
earlier model are unchanged.

The earlier model compressed only at the output, with a tanh of the degenerated
signal whose limit was the output tail. At a current x of the limit that gives
HD3 = x^2 / 12, where a degenerated square-law pair gives
x^2 / (32 (1 + gm / 2G)). At tt, code 15, 20 MHz and 200 mVppd across the load
it read -44.6 dBc against -54.2 dBc on the transistors.

2 Fit
=====

The limit ilim of S3 and of the output stage is fitted at each corner by the
model bench from a 20 MHz transient of its block alone at the top setting,
biased and loaded as in the gain fit. The output block is driven to 200 mVppd
across its 50 ohm loads, and S3 to the swing that it has in the channel at
that level (172 to 201 mVppd over the corners). The HD3 of the degenerated
square law depends only on the drive and on gm / 2G. The drive that gives the
block's HD3 is therefore found first, and ilim follows from the block's signal
current, taken as its output over 2 RL (over 2 (ro || 50 ohm) in the output
stage). S1 and S2 take S3's limit. They run on the same tail line at the same
current, and at code 15 they see too little swing for their own HD3 to be read
or to matter.

Table 1 gives each block's HD3 and its fitted limit against its idle tail
current (half the block's supply current) at three of the corners. Its S1 and
S2 lines come from the first version of the fit, which drove every gain stage
alike.

.. table:: Table 1. Block HD3 and fitted limit

   ==========  =====  ==========  =========  ============  ==========
   Corner      Block  Swing       HD3        Fitted ilim   Idle tail
   ==========  =====  ==========  =========  ============  ==========
   tt          S1     184 mVppd   -72.7 dBc  1.968 mA      1.773 mA
   tt          S2     184 mVppd   -72.6 dBc  1.966 mA      1.773 mA
   tt          S3     184 mVppd   -70.9 dBc  1.777 mA      1.773 mA
   tt          out    199 mVppd   -55.6 dBc  8.098 mA      8.131 mA
   ss_cold     S3     172 mVppd   -66.3 dBc  1.140 mA      1.740 mA
   ss_cold     out    199 mVppd   -56.2 dBc  7.875 mA      7.927 mA
   ff_hot_low  S3     190 mVppd   -59.0 dBc  0.878 mA      1.772 mA
   ff_hot_low  out    199 mVppd   -54.3 dBc  7.390 mA      8.138 mA
   ==========  =====  ==========  =========  ============  ==========

At tt the square law with the idle tail would serve S3 and the output stage
within 0.5%. Over the seven corners the gain stages' limits range from 51%
below their idle tail (ff_hot_low) to 33% above it (S1 and S2 at ff_cold), and
the output stage's from 9% below to 1% above. The low limits fall at the
corners with 1.08 V and wcs passives (ss_hot, ss_cold and ff_hot_low). A fitted
limit holds at the fitted swing and setting only. S1 and S2 add little at
code 15. The swing of S2 there is S3's divided by the gain of S3 and of the
coupling before it, about 3.4 at tt, so its HD3 is about 21 dB below the fitted figure,
and S1's lower still.

3 Transistor Reference
======================

The bench simulates the transistor channel at code 15 only, with the tone
ramped in over one cycle and read over the next eight cycles at a 0.8 ns
step. That step keeps the 20 points a third-harmonic cycle that the HD3
reader needs. The model runs the same deck. At tt this reads -54.28 dBc,
against -54.21 dBc from the hd3 bench's settings (two-cycle ramp, 600 ns,
50 ps step). Steps of 0.4 ns and 0.8 ns on the 600 ns record read -54.23 and
-54.28 dBc, and eight cycles with no ramp and no settling read -58.79 dBc.
These comparisons were run by hand at tt with variants of the deck.

4 Agreement
===========

Table 2 gives the model bench at each corner of signoff/pga.toml, each run
alone as `signoff sim signoff/pga.toml model --corner CORNER` on revision
4387843. The error is the row model_hd3_agreement (at most 2 dB).

.. table:: Table 2. HD3 at code 15, 20 MHz and 200 mVppd across the load

   ==============  =========  ===========  ========  ==============
   Corner          Model      Transistors  Error     Gain error
   ==============  =========  ===========  ========  ==============
   tt              -54.1 dBc  -54.3 dBc    0.17 dB   0.021 dB
   ss_hot          -51.5 dBc  -51.5 dBc    0.03 dB   0.015 dB
   ss_cold         -53.7 dBc  -53.8 dBc    0.09 dB   0.009 dB
   ff_cold         -53.9 dBc  -54.1 dBc    0.18 dB   0.033 dB
   ss_hot_res_bcs  -52.2 dBc  -52.3 dBc    0.08 dB   0.040 dB
   ff_hot_low      -50.1 dBc  -50.1 dBc    0.005 dB  0.015 dB
   ff_hot_bcs      -52.1 dBc  -52.3 dBc    0.16 dB   0.058 dB
   ==============  =========  ===========  ========  ==============

The gain error is the row model_agreement. At the four locked corners it
reads as in Table 6 of ImprovedFlatBandPGA: 0 to 30 dB Baseband PGA Channel
(section 8), which predates the fit.

Table 3 gives the model away from the fitted point at tt. These runs were made
by hand with the tt model card and variants of the transistor deck, and are not
part of the bench.

.. table:: Table 3. HD3 away from the fitted point, tt

   ====  ===========  =========  ===========
   Code  Level asked  Model      Transistors
   ====  ===========  =========  ===========
   15    100 mVppd    -66.1 dBc  -66.4 dBc
   15    400 mVppd    -41.8 dBc  -42.1 dBc
   15    800 mVppd    -27.7 dBc  -29.8 dBc
   0     200 mVppd    -54.5 dBc  -55.8 dBc
   0     400 mVppd    -42.1 dBc  -43.5 dBc
   ====  ===========  =========  ===========

At 800 mVppd the output stage runs out of current, and both reach only about
720 mVppd. At code 0 the gain stages sit at setting 0 with the limits fitted
at setting 5, and the model reads 1.3 dB high.

5 CPU Time
==========

The HD3 runs first added 62 to 95 s to the model bench at a corner,
single-threaded, for a bench that took 69 s at tt before and 124 to 197 s
with them. The four block transients took 31 to 53 s of that (S1's extracted
netlist 20 to 33 s) and the transistor channel 29 to 41 s. The planted fault
coupling_copied_nets reruns this bench at every corner, two corners at a time
in the CI run of 29bd966, where the fault took 11 minutes. S1 and S2 now take
S3's limit, which leaves the bench at about 150 s a corner (`signoff sim
signoff/pga.toml model --corner tt,ss_cold,ff_hot_low -j 3`: HD3 error 0.19,
0.08 and 0.01 dB).

6 Not Run
=========

The model was compared with the transistors' HD3 only at code 15 in the bench,
and at the levels of Table 3 at tt. The fit with S1 and S2 on S3's limit was
run at the three corners of section 5 and then by the whole sign-off.
