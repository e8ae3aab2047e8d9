====================================================
ImprovedFlatBandPGA: 0 to 30 dB Baseband PGA Channel
====================================================

1 Description
=============

ImprovedFlatBandPGA is one channel of the I/Q baseband of a 60 GHz receiver on
IHP SG13G2. It amplifies the differential output of a passive mixer by 0 to
30 dB in 16 steps of 2 dB, set by a static 4-bit code, and drives an external
50 ohm load on each side. The I and Q paths are two identical instances.

A static pin, att, puts a 12 dB input attenuator ahead of the chain, so the
two modes together cover -12 to 30 dB in 2 dB steps (section 10). Another,
dcoc, runs an offset loop around stage 1, so the input can be DC coupled to
the mixer without the two 50 pF blocks (section 11). The chain
holds the attenuator, three gain stages, three AC couplings, an output stage,
a bias network fed from a bench current and a combinational gain decoder.
Each gain stage is an NMOS differential pair with split tails, fixed rppd loads and an
array of rppd segments between its sources. The decoder turns the code into a
15-bit thermometer, and every step of the code switches exactly one segment in
one stage. The loads and output nodes never change, so the bandwidth follows
the load poles and not the code. The couplings are cap_cmim capacitors in front
of the rhigh gate bias of the next stage. The output stage is a degenerated
pair with a 50 ohm rppd back-termination on each side.

::

    inp ─┬─►[ ATT ]──►[ S1 ]──►[ C1 ]──►[ S2 ]──►[ C2 ]──►[ S3 ]──►[ C3 ]──►[ OUT ]──► outp
    inn ─┘     ▲         ▲                  ▲                  ▲                 │      outn
               │ switch  │ t1..t5           │ t6..t10          │ t11..t15        │
    att ──────►[                        DEC                    ]                 │
    code[3:0]─►[                                               ]                 │
    ibias ───►[ BIAS ] vbn_gain, vcm_gain (ATT, S1..S3)          vbn_out, vcm_out ┘

Figure 1. Block diagram.

The bias pin draws a bench current of 100 uA, and every row of the
specification is judged with it. pga_reference, a constant-gm reference
shared by the I and Q channels, can draw the pin instead and holds the gain
over the corners, but not the bandwidth ratio (section 9).

The generated tables and figures of this datasheet come from the
clean-clone CI run of revision f935fc8 (`.ci/run`, which ran `signoff run` on
every configuration on this machine, whose verdicts were SIGNOFF PASS). That
revision's design is the one described here. Section 11, the power and the
open items quote the clean-clone CI run of 64fd1fd, whose design differs only
in the output stage's substrate ties (section 12); between the two runs no
row of the channel's results table moved by more than 0.01 MHz or 0.001 dB,
and the power not at all. The other figures of sections 3 to 10 quote the clean-clone CI run of
50c5a05 unless their text names another run. That design had no offset loop
and a tail reference of 56 fingers at 3.5 mA. The five
blocks of the signal path are simulated as extracted from their drawn
layouts (capacitance only) and pga_bias, pga_reference and the decoder as
schematics. Figures marked model come from the Verilog-A model of section 7.

2 Pins
======

Table 1 lists the pins of the channel.

.. table:: Table 1. Pins

   ==========  =========  =============================================================
   Pin         Direction  Function
   ==========  =========  =============================================================
   inp, inn    input      differential input, biased on chip, AC coupled with dcoc low and
                          DC coupled with dcoc high
   outp, outn  output     differential output, 50 ohm back-terminated, to be AC coupled
   code0       input      gain code, least significant bit, static CMOS level
   code1       input      gain code
   code2       input      gain code
   code3       input      gain code, most significant bit
   att         input      input attenuator, high for 12 dB of loss, static CMOS level
   dcoc        input      offset loop around stage 1, high to run it, static CMOS level
   ibias       input      bias current drawn out of the pin, 100 uA or pga_reference
   vdd         supply     1.08 to 1.32 V
   vss         supply     ground
   ==========  =========  =============================================================

The gain is measured from the voltage across inp and inn to the voltage across
the external loads. The source of every bench is a passive mixer modelled as
50 ohm and 0.5 pF on each side behind a DC block. With dcoc high the mixer is
DC coupled and floats, with 25 mV of differential offset in series, so its
common mode is stage 1's gate bias (section 11).

3 Electrical Characteristics
============================

Table 2 gives every row of the specification over the four corners that it
locks: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, passives wcs), ss_cold (1.08 V,
-40 C, passives wcs) and ff_cold (1.32 V, -40 C, passives bcs). The Netlist
column says whether a row comes from the extracted channel, the model, the
decoder's gate-level netlist or the OpenROAD flow.

.. include:: datasheet_tables.rst
   :end-before: .. gain code table

Three crossings of the ranges are corners of the sign-off run too. They hold
the extremes of the channel, at 1.08 V and 85 C:

- ss_hot_res_bcs (slow MOS, res bcs): top-code gain 31.02 dB.
- ff_hot_low (fast MOS, passives wcs): HD3 -49.7 dBc at code 0 and
  -50.4 dBc at code 15, and the smallest bandwidth, 503.2 MHz.
- ff_hot_bcs (fast MOS, passives bcs): top-code gain 29.60 dB, the
  lowest of every corner.

Figure 2 shows the gain at 10 MHz against code at every corner of the run, and
Figure 3 the frequency response at every code at tt and at the corner with the
lowest bandwidth.

.. figure:: figures/gain_vs_code.png

   Figure 2. Gain at 10 MHz against code.

.. figure:: figures/frequency_response.png

   Figure 3. Frequency response at every code.

Figure 4 gives the input-referred noise density at code 15, with the source
noise excluded.

.. figure:: figures/input_noise.png

   Figure 4. Input-referred noise against frequency at code 15.

4 Gain Code Table
=================

Table 3 gives the gain at 10 MHz for each code at tt, with the least and most
over every corner of the run. The gain at each code moves with the bench
current, because degeneration and 1/gm share the gain-setting impedance at the
top setting of each stage. The top code moves by 0.126 dB for 1% of every
tail's current at tt and by 0.144 dB at ff_cold (Gain mismatch at the top
code: tries), and by 0.015 dB for 1 mV of the pairs' source level (Bias
Network of Rev B, section 3).

.. include:: datasheet_tables.rst
   :start-after: .. gain code table
   :end-before: .. reference characteristics table

5 Power
=======

One channel draws 39.3 mW from vdd at tt with dcoc low, the bench current
included (row power of Table 2), which is 32.7 mA. Table 4 gives the design currents
that make it up, at 1.2 V and typical resistance.

.. table:: Table 4. Supply current by block, design values

   ==============================  ========
   Block                           Current
   ==============================  ========
   S1, S2, S3, each two tails      3.5 mA
   Output stage, two tails         16 mA
   Tail reference                  4.5 mA
   Source-level divider            0.88 mA
   Replica feeds                   0.43 mA
   Bench current                   0.1 mA
   Decoder                         leakage
   Total                           32.4 mA
   ==============================  ========

6 Matching and Image Rejection
==============================

The untrimmed gain difference between two channels at code 15 is drawn with 30
seeded samples at each locked corner in the sign-off run (row gain_mismatch).
Figure 5 shows the samples. The 200-sample record, made with every drawn block
extracted, gives 0.109 dB at tt and 0.136 dB at ff_cold, with a 90% interval
of 0.125 to 0.148 dB at ff_cold (Gain Mismatch over Seeded Samples,
section 2). The record made on the schematic before the wider fingers and the
drawn path gave 0.094 and 0.117 dB. With the same 30 seeds at tt the
schematic gives 0.093 dB and the extracted channel 0.118 dB (README, Table 2),
so the rise comes with the extracted blocks, in which every finger is a
device of its own, and not with the attenuator, which with att low takes only
0.0014 dB of the 10 MHz gain at tt (model bench). No run took apart which part
of the extraction raises it. That record was made on revision 23020a2, before
the tail reference was widened from 56 to 72 fingers, which on the same 30
draws took the sigma at ff_cold from 0.159 to 0.116 dB (Gain mismatch at the
top code: tries), and it was not redrawn since.

.. figure:: figures/gain_mismatch.png

   Figure 5. Gain difference between two channels at code 15.

Image rejection is estimated with the model for two channels in quadrature
whose gains differ by the recorded gain sigma and whose bandwidths differ by
the sigma of an ac mismatch run (Behavioural Model over Codes and Corners,
section 4). Table 5 gives the lowest rejection over the 16 codes at tt and
ff_cold.

.. table:: Table 5. Image rejection, lowest over the codes (model)

   =======  ===============  ============  ===============  ================  ===============  ================
   Corner   Gain sigma (dB)  BW sigma (%)  1 sigma, 10 MHz  1 sigma, 450 MHz  3 sigma, 10 MHz  3 sigma, 450 MHz
   =======  ===============  ============  ===============  ================  ===============  ================
   tt       0.109            0.34          44.1 dB          42.9 dB           34.5 dB          33.3 dB
   ff_cold  0.136            0.39          42.1 dB          41.1 dB           32.6 dB          31.6 dB
   =======  ===============  ============  ===============  ================  ===============  ================

The lowest rejection falls at code 0, where the bandwidth spreads most between
samples. The slow corners take the ff_cold mismatch, the largest recorded, and
give the same figures within 0.2 dB. Every figure of the table is with att
and dcoc low, because neither mismatch record holds samples with att or dcoc
high. With dcoc high each channel's gain also moves with its own mixer's
offset (section 11), so two channels whose mixers carry offsets of opposite
sign differ by more than the gain sigma that the estimate uses, and the
estimate does not cover dcoc high.

7 Behavioural Model
===================

The Verilog-A model (model/pga_channel.va) places the attenuator as its
divider of Rs, the shunt and the bypass, switched by att, and describes each
gain stage and the output stage as a square-law pair inside its degeneration, so its
transconductance is gm / (1 + gm / 2G), with G the conductance between the
sources, and its signal current a side stops at a limit ilim once one side is
off. Each gain stage has a load RL and one pole, and white input-referred noise
is added at each stage. The parameters are fitted at each corner to
simulations of the attenuator and every stage alone, biased by pga_bias and
loaded by what follows it in the channel. The limits of S3 and of the output stage are fitted to
their blocks' HD3 at 20 MHz and their swing in the channel at code 15, and S1
and S2, on the same tail line as S3, take its limit. Table 6 compares the
model with the transistor channel at code 15.

.. table:: Table 6. Model against transistors at code 15

   =======  ==========  ===========  ===========  ==========  ==========  =============  =============
   Corner   Gain error  Gain, model  Gain, trans  BW, model   BW, trans   Noise, model   Noise, trans
   =======  ==========  ===========  ===========  ==========  ==========  =============  =============
   tt       0.020 dB    34.35 dB     34.37 dB     592 MHz     692 MHz     1.94 nV/rtHz   2.13 nV/rtHz
   ss_hot   0.014 dB    33.39 dB     33.40 dB     570 MHz     700 MHz     2.23 nV/rtHz   2.43 nV/rtHz
   ss_cold  0.007 dB    38.82 dB     38.82 dB     543 MHz     714 MHz     1.68 nV/rtHz   1.81 nV/rtHz
   ff_cold  0.032 dB    35.40 dB     35.43 dB     608 MHz     678 MHz     1.64 nV/rtHz   1.81 nV/rtHz
   =======  ==========  ===========  ===========  ==========  ==========  =============  =============

The gain error is the row model_agreement (at most 0.5 dB). It stays below
0.06 dB at the three project corners too. Away from code 15 the model reads
high, by 0.45 dB at codes 0 to 5 at tt and 0.68 dB at ss_cold, and less as S2
and S3 reach their top settings (0.22 and 0.34 dB at code 10), against the ac
bench of the CI run (Behavioural Model over Codes and Corners, section 2,
against Table 3). The page of revision a22db26 had the model 0.19 dB low
there, before the wider fingers and the drawn path; the cause of the change
was not run down, and no row judges the model away from code 15. With att
high the model and the transistors differ by the same amount at code 0 and
by 0.02 dB at code 15, and the attenuator's own loss agrees within 0.001 dB,
so the divider adds nothing to the error. The model's bandwidth falls 8% to
24% short of the transistors' at code 15 over the seven corners, because its
one pole a stage does not hold the over-neutralisation of S2 and S3, which
takes input capacitance off at the top settings. Its noise falls 7% to 14%
short, partly because each bypass switch of the attenuator makes about twice
the thermal noise of its on-resistance in the kit's model, where the model's
divider gives only the thermal noise of its resistance. No row judges
the model's bandwidth.

The model bench also simulates the transistor channel and the model at
code 15 with a 20 MHz tone of 200 mVppd across the load. Table 7 gives the HD3
of both at each corner of the sign-off run. The error is the row
model_hd3_agreement (at most 2 dB).

.. table:: Table 7. Model HD3 against transistors at code 15

   ==============  ===========  ============  =========
   Corner          HD3, model   HD3, trans    Error
   ==============  ===========  ============  =========
   tt              -54.1 dBc    -54.2 dBc     0.14 dB
   ss_hot          -51.8 dBc    -51.7 dBc     0.06 dB
   ss_cold         -53.9 dBc    -53.9 dBc     0.02 dB
   ff_cold         -53.9 dBc    -54.1 dBc     0.16 dB
   ss_hot_res_bcs  -52.2 dBc    -52.3 dBc     0.04 dB
   ff_hot_low      -50.5 dBc    -50.4 dBc     0.09 dB
   ff_hot_bcs      -52.1 dBc    -52.2 dBc     0.11 dB
   ==============  ===========  ============  =========

Figure 6 gives the HD3 of the fitted model against the output level at tt,
from `make model-hd3` with the model card of the sign-off run. Hand runs of
the fitted model against the transistors at tt, at other levels and at
code 0, are recorded in Compression of the Behavioural Model, section 4.

.. figure:: figures/model_hd3.png

   Figure 6. HD3 of the fitted model against output level at tt.

8 Gain Decoder
==============

The decoder is combinational and static. It is synthesised by Yosys to kit
standard cells for the transistor chain and taken through the kit's stock
OpenROAD flow with a 5 ns virtual clock and 1 ns input and output delays.
Besides the 15 thermometer lines it drives the attenuator's two switch lines
from att: att_shunt_n is the inverse of att and att_bypass_n follows it, so
in a settled state the shunt and the bypass switches are never on together.
Its self-checking testbench checks all 32 states of code and att and every
change between two of them on the RTL and on the gate-level netlist, with the
two attenuator lines and the rule that they are never both low, and a reset
test applies every state from power-up. Table 8 gives the results.

.. table:: Table 8. Gain decoder

   ==========================================  ========  ===========
   Figure                                      Value     Limit
   ==========================================  ========  ===========
   testbench failures, RTL and gates           0         0
   unknown outputs after power-up              0         0
   setup slack, slow corner, 5% derate         1.58 ns   at least 0
   setup slack, fast corner, 5% derate         2.43 ns   at least 0
   hold slack, slow and fast corners           2.28 ns   none
   routing violations                          0         0
   KLayout DRC violations, final GDS           0         0
   ==========================================  ========  ===========

The flow drives every code pin and att from sg13g2_buf_1 and loads every tap
with the gate of its degeneration switch (1.36 fF per um of width, the
largest Cgg of the device table at 2 um fingers, above the 1.32 fF/um of the
table at today's fingers) and 300 um of Metal3. The attenuator lines carry
their pmos gates at 1.45 fF per um, the largest Cgg of an ngspice sweep of the
kit's lv pmos at tt with its channel at 0.67 and 0.85 V, and the same wire
allowance: 0.58 pF in all on att_shunt_n (360 um) and 0.98 pF on
att_bypass_n (two of 320 um). The platform's KLayout DRC
deck runs on the final GDS without its density rules, which belong to the
whole chip's fill.

9 Bias Reference
================

pga_reference is a constant-gm reference on rppd that can draw the ibias pins
of the I and Q channels in place of the bench current, one output each. Its
core is a beta multiplier whose devices are 2 um fingers at L 0.26 um (the
tails' finger before the tails moved to 10 um fingers) in weak inversion, with its partner's drain held at the gate level
by a cascode, so the current rises as T/R and hardly moves with the supply.
At a fixed current the channel loses gain with temperature and with low-side
poly, and the reference gives it more current exactly there: 53 uA at
ss_cold, 77 uA at tt and 102 uA at ff_hot_bcs before its retrim to the
drawn channel, and 49 uA, 71 uA and 95 uA now (Table 12). Each output is a wide-swing
cascode mirror of 1600 um2 devices that holds its current within 0.7% from
0.25 to 0.70 V on the pin, the range that pga_bias gives over the corners.
The core has a zero-current state, which a start-up branch leaves as soon as
the supply rises. Table 9 lists its pins.

.. table:: Table 9. Pins of pga_reference

   ==========  =========  ==================================================================
   Pin         Direction  Function
   ==========  =========  ==================================================================
   ibias_i     output     draws the bias current out of the I channel's ibias pin, 0.25 to
                          0.70 V
   ibias_q     output     the same for the Q channel
   vdd         supply     1.08 to 1.32 V, shared with the channels
   vss         supply     ground
   ==========  =========  ==================================================================

Table 10 gives the rows of the channel with pga_reference on its pin and the
rows of the reference alone, from the same sign-off run as Table 2. It holds
no bandwidth-ratio row, and with pga_reference the specification's row "the
largest bandwidth across codes is at most 1.5 times the smallest" fails at
the cold corners, where the reference gives its least current: the ac bench
with ibench=0 gives 911.8 MHz at code 0 against 576.6 MHz at code 12 at
ff_cold, a ratio of 1.58, and 1.52 at ss_cold (769.8 against 507.7 MHz), in
the clean-clone CI run of f935fc8. So the specification's rows are met with
the bench current alone, whose ratio is at most 1.37 (Table 2). The gain
at code 15 stays inside one 2 dB window (28.5 to 30.5 dB) and the gain at
code 0 inside another (-0.25 to 1.75 dB) at every corner of the run, where
the bench current lets code 15 spread over 8.7 dB. HD3 with the reference is
worst at the cold corners, where the reference gives its least current and
the output stage is least linear, so CI judges it at ss_cold alone. The
sign-off run of revision fff7f17, before the wider fingers and the drawn
path, judged every corner and gave -48.7 dBc at ff_cold and -50.5 dBc or
better at tt and the hot corners; the crossed corners record it now.

.. include:: datasheet_tables.rst
   :start-after: .. reference characteristics table
   :end-before: .. reference gain table

Table 11 gives the gain against code with the reference, and Figure 7 the
gain at every corner of the run, on the same scale as Figure 2.

.. include:: datasheet_tables.rst
   :start-after: .. reference gain table
   :end-before: .. reference currents table

.. figure:: figures/gain_vs_code_reference.png

   Figure 7. Gain at 10 MHz against code with pga_reference on ibias.

Table 12 gives the reference's output current into 0.45 V and the tail
reference current that pga_bias settles to after a 20 us supply ramp, at
every corner. A planted fault that wires the start-up pull-down to the nmos
gate line instead of the pmos one leaves the core at zero current and is
caught by the row startup.

.. include:: datasheet_tables.rst
   :start-after: .. reference currents table
   :end-before: .. attenuator characteristics table

With the reference, one channel draws 29.0 mW from vdd at tt (row
power_reference), the whole reference included, against 39.3 mW with the
bench current, because the reference gives 71 uA in place of 100 uA.

One reference feeds both channels, so its own error moves both gains
together. Over 30 mismatch samples its output current has a sigma of 1.4% at
tt and 1.7% at ff_cold, which moves both gains by about 0.2 dB together
(reference bench, `signoff sim signoff/pga.toml reference --corner
tt,ff_cold --samples 30` on revision 3c7d2b9, before its retrim). Its two
outputs differ by 0.39% at most (sigma, row reference_iq_mismatch), which adds about 0.05 dB
to the gain difference of the two channels.

At the crossed corners of the ranges (Crossed Corners, section 3), run with
every drawn block and the attenuator extracted on revision 23020a2, code 15
spans 28.47 to 29.61 dB and code 0 spans -0.63 to 1.36 dB with the
reference. Six crossings fall outside the windows that the sign-off corners
are judged by: code 0 at the cold crossings ss_cold_rbcb (-0.63 dB),
tt_cold_rwcb (-0.59 dB), ss_cold_rwcb (-0.41 dB), tt_cold_rbcw (-0.40 dB) and
ss_cold_rbcw (-0.255 dB), and code 15 at tt_hot_rbcb (28.465 dB). They are
listed open.

The 28 crossings at the supply's high end and of the skewed process corners
(make 2 of the Crossed Corners page, revision 554de90) widen both windows
further. At 1.32 V with wcs passives code 15 reaches 30.89 to 32.06 dB
(ff_hot_high_rwcw the most), above 30.5 dB, because the channel's gds falls at
the higher supply while a T/R current does not follow it. With fs or sf
transistors at -40 C and bcs passives code 0 falls to -0.753 dB
(fs_cold_rbcb) and code 15 to 28.26 dB (fs_cold_rbcb), below 28.5 dB, where
the reference's pmos mirrors run against slow nmos pairs. The locked 28 dB
row holds at every crossing, as do the steps, the bandwidth, the pin current
and the start-up. Each of the sixteen misses is listed open.

With the pin at 0.30 V the sink's input device (xmi) runs into triode at
85 C with tt, ff and fs transistors and with sf at res wcs, by up to 24.2 mV
at the sign-off corner ff_hot_low and 23.8 mV at the crossing
ff_hot_high_rwcw. The output devices and their cascodes stay saturated
everywhere (at least 1.1 mV and 2.4 mV of Vds - Vdsat), so the output current
departs by at most 0.68% over 0.25 to 0.70 V on the pin. The I and Q outputs
share their gate, their cascodes' gate and, at equal pin voltages, their
drain voltage, so they match whatever region the input device is in, with a
nominal difference of 0 and a sigma that is lower at 85 C than at -40 C. The
outputs do not share the input device's Vds, which sits up to 25 mV below
theirs, so where the input device is in triode the outputs carry 1.1 to 3.3%
more than the input branch (0.3 to 1.0% elsewhere). This excess is common to
both channels and is part of the current that the gain windows are judged
with.

Table 13 gives, for each process and temperature, the least Vds - Vdsat of
the input device (margin_sink_input) and of the I output device
(margin_sink), the largest departure of the output current over the pin's
range (row reference_pin), the sigma of the I/Q difference over 30 samples
(row reference_iq_mismatch) and the largest ratio of output to input current
at 0.45 V on the pin. The sign-off corners are those of the clean-clone CI
run of 50c5a05, which draws no samples at ss_hot_res_bcs, ff_hot_bcs or
ff_hot_low. The 1.08 V crossings of tt, ss and ff were run by make 1 of the
Crossed Corners page on revision 23020a2, and the other crossings by make 2
on revision 554de90 (`make crossings` with CROSSING_BENCHES="ac reference
startup" and CROSSING_MODES="ac:ibench=0"), every drawn block extracted. The
reference bench does not print the ratio of output to input current, so it
was read by rerunning the generated reference deck of each of these runs with
the drain currents of xmi and xmoi saved.

.. table:: Table 13. Sink of pga_reference with the pin at 0.30 V, by process and temperature

   =======  ========  =====================  =========  =================  ==================  =================  =============  =====================
   Process  Temp (C)  Sign-off corners       Crossings  Input margin (mV)  Output margin (mV)  Pin departure (%)  I/Q sigma (%)  Output over input (%)
   =======  ========  =====================  =========  =================  ==================  =================  =============  =====================
   tt       -40       none                   5          11.1               12.3                0.51               0.36 to 0.38   0.4
   tt       27        tt                     0          6.2                9.0                 0.53               0.28           0.6
   tt       85        none                   6          -9.0               4.9                 0.66               0.22 to 0.23   1.6
   ss       -40       ss_cold                5          15.0               15.4                0.52               0.36 to 0.39   0.3
   ss       85        ss_hot ss_hot_res_bcs  2          1.7                8.3                 0.68               0.22 to 0.23   0.9
   ff       -40       ff_cold                1          7.4                9.3                 0.50               0.36 to 0.38   0.5
   ff       85        ff_hot_bcs ff_hot_low  4          -24.2              1.1                 0.66               0.22 to 0.23   3.3
   sf       -40       none                   4          13.1               13.9                0.51               0.36 to 0.38   0.4
   sf       85        none                   4          -3.0               6.7                 0.67               0.22 to 0.23   1.2
   fs       -40       none                   4          9.1                10.7                0.50               0.36 to 0.38   0.4
   fs       85        none                   4          -16.1              3.1                 0.66               0.22 to 0.23   2.3
   =======  ========  =====================  =========  =================  ==================  =================  =============  =====================

10 Input Attenuator
===================

pga_attenuator sits between the input pins and stage 1's gates. With att
high each side passes through a series resistor Rs (199 ohm) into half of a
shunt resistor (59.7 ohm a half) whose two halves meet at a pmos switch, so
the switch sits at the differential virtual ground and carries no swing of
its own. The loss is (2 Rh + Ron) / (2 Rh + Ron + 2 Rs), 12 dB. With att low
the shunt switch opens and a pmos bypass switch across each Rs closes, about
14 ohm a side, so stage 1 sees the pins as before. The decoder drives the two
switch lines, att_shunt_n and att_bypass_n, from att, and never drives both
low in a settled state.

Every resistor is one rppd unit of 2 um by 4.35 um (597 ohm), three in
parallel for Rs and ten for each shunt half, because the rppd corners move a
short and a long resistor by different shares. The three switches sit at the
stage-1 gate level, 0.67 to 0.85 V over the corners, so they are pmos devices
with their nwell on vcm_gain, the gate level itself: they keep the whole gate
level as drive and no body effect. The shunt switch (360 um) is about 11% of
the shunt, and its Ron against the rppd units sets what spread the loss keeps
over the corners (Attenuator loss over the corners).

Table 14 gives the rows with att high over the corners of the sign-off run.
With att low every row of Table 2 holds with the attenuator in place, and the
bypass switches add about 0.9 nV/rtHz in quadrature to the noise at code 15
(2.50 nV/rtHz at ff_hot_bcs, against 2.33 in the run of 7ad784b). The
smallest Vds - Vdsat
of any pair or tail in the att-high HD3 runs is 13.7 mV (S3's tail at
ss_hot_res_bcs), the same as with att low.

.. include:: datasheet_tables.rst
   :start-after: .. attenuator characteristics table
   :end-before: .. attenuator gain table

Table 15 gives the gain of both modes at every code, and Figure 8 the gain
against code at every corner in both modes.

.. include:: datasheet_tables.rst
   :start-after: .. attenuator gain table
   :end-before: .. offset loop characteristics table

.. figure:: figures/gain_vs_code_attenuator.png

   Figure 8. Gain at 10 MHz against code with att low and att high.

The loss is read against att low at each code and corner, so it holds the
attenuator alone: within 0.002 dB over the codes at every corner. At the
twelve crossed corners (Crossed Corners, section 3) the att-high rows hold
too: the loss spans 11.98 dB (tt_hot_rbcb) to 12.23 dB (tt_cold_rwcw), the
steps 1.70 to 2.31 dB, the smallest bandwidth is 489.9 MHz (tt_cold_rwcw),
HD3 at code 0 is -49.5 dBc or better and the smallest Vds - Vdsat 15.2 mV
(tt_hot_rbcb). The block alone gives the same loss at its fourteen
crossings. A planted
fault that wires the shunt switch to the bypass line, so that it takes the
bypass switches' polarity, takes the loss with att high to -1.24 to -1.93 dB
over the corners and is caught by the row attenuation_loss_low.

11 Offset Cancellation Loop
===========================

pga_dcoc closes a loop around stage 1 when dcoc is high. The passive mixer's
output carries up to 25 mV of differential DC from LO self-mixing, which
stage 1 alone would turn into about 110 mV at its outputs. The loop senses
stage 1's differential output, integrates it and sources a correction current
into stage 1's 290 ohm loads, so the input can be DC coupled to the mixer.
The couplings C1 to C3 block DC after stage 1, so the loop closes around
stage 1 alone, and the mixer, which then has no DC path of its own, takes its
common mode from stage 1's 70 kohm gate bias. With dcoc low the correction
pair carries no current, the integrator is reset, and every row of Table 2
holds with the block in place.

The integrator is a two-stage amplifier (an nmos pair of 16 um by 1 um on
32 um pmos loads, a pmos common-source output and 1 pF of Miller
compensation) with 100 kohm of rhigh at each input, 4 pF of cmim in feedback
and the same 4 pF from its other input to ground, so that input carries no
signal. Its output drives one gate of a pmos pair (132 um at L 0.18 um)
through a transmission gate and a 12.5 kohm, 4 pF filter. The other gate sits
on a replica of the pair under a 70 mV drop, filtered alike. The pair's tail
is an rppd resistor in ratio to the replica's drop, 0.75 mA at balance,
because a transistor tail takes headroom that 1.08 V does not leave
(Correction pair of the offset loop). Every current of the loop is a copy of
the tails' finger from pga_bias, so it runs from the bench current and from
pga_reference alike. The decoder drives dcoc_on and dcoc_off from dcoc.

The loop's gain at 10 Hz is 42.2 dB or more over the corners and both
ends of stage 1 (52.8 dB at setting 0 and 47.5 dB at setting 5 at tt),
and the integrator's amplifier alone gives 47.9 dB or more. The loop
crosses 0 dB at 140 to 607 kHz over the corners and settings, which is
the high-pass corner it puts on stage 1's output, with a phase margin of
77.2 degrees or more (ss_cold). The model fits stage 1's own lower corner
with the loop at 231 to 566 kHz over the corners and both settings (bench
model). Over the corners stage 1's settled
offset with 25 mV of either sign at the input is 0.44 to 1.01 mV,
and it settles within 5 mV 6.4 us or less after the start of a 1 us
supply ramp and 10.4 us or less after dcoc rises. The channel's lower corner
with dcoc high is 0.48 to 1.23 MHz over the codes and corners, a little
below the 0.51 to 1.31 MHz with dcoc low and its 50 pF blocks, because
the couplings set most of it and the loop's corner lies below theirs.

The loop costs the channel a little with dcoc high, and how much follows
the sign of the mixer's offset. The pair's output resistance loads stage 1's
outputs, and a negative offset steers the resistor tail's extra current into
the driven device. With +25 mV code 15 reads up to 0.39 dB less than with
dcoc low and code 0 up to 0.68 dB less (both ff_cold, clean-clone CI run of
64fd1fd); with -25 mV code 15 reads up to 0.91 dB less and code 0 up to
0.81 dB less (both ff_cold, the ac bench with dcoc high and -25 mV at the
seven corners by signoff sim on revision 2106a85, against the dcoc-low runs
of that CI run). The loss is larger at stage 1's low settings, so its steps
grow, to at most 2.44 dB (ss_cold, +25 mV; 2.36 dB with -25 mV). With
-25 mV every channel row with dcoc high holds at every corner in that run:
code 15 reads 29.11 dB or more, the steps 1.71 to 2.36 dB, the smallest
bandwidth 497.6 MHz and the lower corner at most 1.25 MHz. The pair, its replica and the filters add noise, and
how much depends on the sign of the mixer's offset: to take out a negative
offset the integrator pulls the driven gate down, the resistor tail lets the
pair's current grow, and the driven device's larger gm carries its gate
filter's noise and the amplifier's to stage 1's outputs. At code 15 the
noise is at most 4.47 nV/rtHz with -25 mV and 3.70 nV/rtHz with +25 mV,
both at ff_hot_bcs, against 2.51 nV/rtHz with dcoc low; with no offset it
reads 4.27 nV/rtHz there (signoff sim noise at ff_hot_bcs, revision
64fd1fd). Each gate's filter is 12.5 kohm and 4 pF because above the pole
the resistor's noise on the gate falls as the capacitor grows. With
dcoc low the off pair's drains still sit on stage 1's outputs, which takes
the smallest bandwidth from 516.6 MHz (clean-clone CI run of 50c5a05) to
503.2 MHz at ff_hot_low, and 498.3 MHz with dcoc high.

Two 50 pF cmim blocks, one a side, take about 33,300 um2 each at 1.5 fF/um2,
so 66,700 um2 a channel. The loop's capacitors total 19 pF, about 12,700 um2
of cmim, and with its 22 MOS devices and eight rhigh and rppd resistors the block
is estimated at about 14,000 um2. It is not drawn yet, so that figure is an
estimate from its capacitor areas. The loop therefore saves about 52,700 um2
a channel, 79% of the blocks' area.

Table 16 gives the rows with dcoc high over the corners of the sign-off run.
The offset, settling, phase-margin and amplifier rows come from a short bench
of stage 1 with C1 and S2 as its load, pga_bias and pga_dcoc (bench dcoc),
from a 1 us supply ramp with +25 mV and -25 mV at stage 1's lowest and
highest settings (codes 0 and 15) and from dcoc rising while the channel
runs. The phase margin is read with the loop broken at the integrator's
inputs, the amplifier included. The channel's rows use the floating mixer
with +25 mV, and dcoc_noise_negative with -25 mV.

.. include:: datasheet_tables.rst
   :start-after: .. offset loop characteristics table
   :end-before: .. offset loop gain table

Table 17 gives the gain against code with dcoc high.

.. include:: datasheet_tables.rst
   :start-after: .. offset loop gain table

With pga_reference at ss_cold every current of the loop is 53% of its
bench-current value while stage 1's gain, and so the correction needed,
stays the same. There the loop takes out -25 mV at stage 1's top setting to
0.31 mV, but runs to its reach with +25 mV and leaves 7.6 mV at stage 1's
output (codes 5 to 15), with its amplifier's pair 38 mV into triode. HD3
stays at -42.9 dBc there (row hd3_top_dcoc_reference), and the item is listed
open as dcoc_reference_range. With the bench current the loop holds both
signs at every corner with every pair and tail of the loop in saturation
(smallest margin 5.9 mV, ff_hot_bcs).

The dcoc bench ran once at each of the 40 crossings that are not sign-off
corners (signoff sim dcoc on the configuration that measure.crossings
writes, revision 64fd1fd, outside make crossings, so the Crossed Corners
page still records the run of fa6d388). Every row of the loop holds there:
the offset is at most 1.06 mV (sf_hot_rwcw), settling takes at most 6.2 us
from the supply ramp and 11.2 us from dcoc rising (ss_cold_rbcw), the phase
margin is 75.2 degrees or more (sf_cold_rbcb) and the amplifier gives
47.5 dB or more (fs_hot_rbcb). At three crossings of 85 C, 1.32 V and bcs
passives the driven device runs into triode with -25 mV at stage 1's top
setting, by 8.0 mV at sf_hot_high_rbcb, 6.3 mV at ff_hot_high_rbcb and
2.3 mV at tt_hot_high_rbcb, and this is listed open. The noise bench at
ff_hot_high_rbcb (ff, 1.32 V, 85 C, bcs passives), also outside CI on
64fd1fd, reads 4.58, 4.41 and 3.84 nV/rtHz at code 15 with -25, 0 and
+25 mV.

The integrator's own input offset appears at stage 1's output, so the
residual offset over mismatch is wider than the corners show. No mismatch run
of the loop was made. Its input pair is 16 um by 1 um a side for that reason.

A planted fault that crosses the correction pair's drains turns the loop
positive: the integrator runs to a rail and stage 1's offset grows to about
0.3 V, which the row dcoc_offset catches at every corner.

12 Layout
=========

The five blocks of the signal path are drawn by klayout.db scripts on the
kit's PCells and extracted with capacitance only into every run of the
channel. Stage 1 and pga_stage (S2 and S3) share one floorplan. Table 18 gives
each block's area, its substrate ring included, its extracted wiring
capacitance and its MOS fingers after extraction, from the block
configurations of the clean-clone CI run of f935fc8.

.. table:: Table 18. Drawn blocks

   ==============  ==========  ===========  ===========  ============================================
   Block           Area (um2)  Wiring (fF)  MOS fingers  Row on the block alone, worst
   ==============  ==========  ===========  ===========  ============================================
   pga_stage1      5210        536          189          bandwidth over six settings, 1819 MHz
   pga_stage       5239        559          194          bandwidth as S3 into pga_output, 582 MHz
   pga_output      13723       1333         328          gain 1.11 to 1.98 dB, bandwidth 24.2 GHz
   pga_coupling    8241        85           0            lower corner into pga_output, 0.49 MHz
   pga_attenuator  2182        323          100          loss with att high into stage 1, 12.05 to 12.24 dB
   ==============  ==========  ===========  ===========  ============================================

The stage rows are worst at ss_cold, the coupling's and the attenuator's at
ff_cold. The signal path extracts to 1005 MOS fingers, the attenuator's 100
included, against 726 for stage 1 alone at 2 um fingers. Every row at tt on the schematic against the same row with the
signal path extracted is given in Table 2 of the README, which shows what the
layout costs.

In each gain stage the input pair is drawn as four units a side in common
centroid, ABBA over BAAB, with the drains of the two rows facing each other
and one dummy at each row end, strapped to a substrate tie. The tails are
four units a side in a row above and a row below the pair, ABBA and BAAB, so
that each side's centroid sits on the pair's. The two loads sit side by side
above the upper tails. Each degeneration segment is a column with its switch
in the middle and its two halves above and below it, mirrored about the
switch, and the columns stand in two tiers between an sp bus and an sn bus.
The source tracks run clear of the drain combs, because a drain's coupling to
its own source acts partly as Miller capacitance (Wiring on the gain-stage
outputs). In pga_stage the two neutralisation capacitors sit as mirror images
over the upper tail row, bottom plates on the drain trunks and top plates
across to the opposite gates.

The output stage's pair is drawn in common centroid, ABBA over BAAB, with the
outputs in a band between the two rows and a dummy at each row end. Its tails
are eight units a side, ABBAABBA above the pair and BAABBAAB below, each row
with a substrate tie along its outer side, under its vss track. The two
50 ohm back-termination resistors sit side by side under one vdd plate, and
the degeneration halves side by side below the tails. Every path that
carries a side's 8 mA keeps the kit's current densities (Metal1 1 mA/um,
Metal2 to Metal5 2 mA/um, 0.4 mA a via): the outputs and vdd run on 4.4 um
of Metal4 and Metal5 with 81 Via4 at each joint. A coupling is two matched
cmim side by side, with their bottom plates on the driving drains.

The attenuator's series row holds the P and N units interleaved, PNPNPN, with
a dummy at each end, and its two bypass switches stand on either side of it
as mirror images, each in its own nwell tied to vcm_gain. The shunt halves
are two rows of five units each, with dummies at the row ends, mirrored left
and right of the shunt switch, whose mp and mn fingers alternate along it.
The inputs reach the bypass switches' outer diffusion strips, so the stage-1
gates take the inner ones with less junction area.

DRC is clean and LVS matches for every block. The kit's KLayout deck takes
each N+Activ shape of the latch-up rule LU.b as a whole, so layout/latchup.py
checks every part of it too: no part of N+Activ outside NWell lies more than
20 um from a substrate tie, and the farthest lies 16.5 um from one (stage 1;
14.4 um in pga_output). Each block's configuration
plants no fault of its own except stage 1 (a pair unit wired to the wrong
side) and pga_output (a tail unit's drain on the wrong side's source track),
both caught by LVS.

.. figure:: pga_stage1_layout.png

   Figure 9. Stage 1 layout.

.. figure:: pga_stage_layout.png

   Figure 10. pga_stage (S2 and S3) layout.

.. figure:: pga_output_layout.png

   Figure 11. Output stage layout.

.. figure:: pga_attenuator_layout.png

   Figure 12. Input attenuator layout.

13 Open Items
=============

Table 19 lists what stays open in the sign-off run.

.. table:: Table 19. Open items

   =============================  ======================================================================
   Item                           State
   =============================  ======================================================================
   bandwidth_stretch              stretch row, 503.2 MHz at ff_hot_low against 700 MHz, gating nothing
   top_setting_degeneration       out of reach in this architecture after three recorded attempts: the
                                  degeneration factor at setting 5 stays near 0.2, so the top code
                                  moves 0.13 dB for 1% of bench current
   replica_feed_copies            out of reach after three recorded attempts: the copies that feed the
                                  pair replicas run up to 15% low with slow MOS at 1.08 V, which moves
                                  the pairs' source level by about 5 mV
   reference_windows_crossings    the gain windows with pga_reference miss at six of the twelve
                                  crossed corners at 1.08 V by up to 0.38 dB, after three other core
                                  densities were tried (section 9)
   gain_*_reference_* (16 items)  the same windows at the crossings of 1.32 V and of sf and fs
                                  transistors miss by up to 1.56 dB at code 15 and 0.50 dB at
                                  code 0, while the locked 28 dB row holds (section 9)
   dcoc_reference_range           with pga_reference at ss_cold the loop cannot take out all of
                                  +25 mV at codes 5 to 15 and leaves 7.6 mV at stage 1's output
                                  (section 11)
   dcoc_pair_margin_crossings     the loop's driven device runs up to 8.0 mV into triode at three
                                  crossings of 85 C, 1.32 V and bcs passives (section 11)
   output_gain_crossings          the output stage's own gain window (0.2 to 2 dB) is exceeded at five
                                  crossings of 1.32 V, -40 C and wcs passives, by up to 0.15 dB
   ci_time                        the clean-clone CI run of f935fc8 took 37.9 minutes and about 232
                                  core-minutes against 30 minutes and 200, on a day when every bench
                                  ran about twice as long as in the run of 64fd1fd (19.0 minutes)
   =============================  ======================================================================

Every row of Tables 2, 10, 14 and 16 is met at every corner of the run. The
eight planted faults are each caught: a degeneration switch on the wrong
thermometer line (row step_min), a coupling wired to the wrong stage (row
model_agreement), a strict comparison in the decoder (row logic_bench), the
reference's start-up pull-down on the wrong gate line (row startup), the
attenuator's shunt switch on the bypass line (row attenuation_loss_low), the
offset loop's correction pair with its drains crossed (row dcoc_offset), a
pair unit drawn on the wrong side of stage 1 (LVS) and a tail unit of the
output stage drawn on the wrong side's source track (LVS). A copy of the
output stage with one tail row's substrate tie left out fails the latch-up
check of section 12.
