======================================
Design Review of the PGA Architecture
======================================

1 Findings
==========

Table 1 holds every finding against the ImprovedFlatBandPGA architecture:
R1 to R8 from its first review (Design review of the plan, table of findings),
R9 to R12 found while the first transistor cut was built, and R13 and R14 from
a second reading of the architecture. Each figure names the bench
and corner that gave it, from `signoff sim signoff/pga.toml BENCH --corner C`
on the schematics of the first transistor cut (revision a36351d). Corners
are those of the specification (tt, ss_hot, ss_cold, ff_cold) and the
project's own ss_hot_res_bcs (slow transistors, 1.08 V, 85 C, res bcs).
Table 2 holds the findings of the review of that first cut (C1 to C4) and of
the fresh review of the revised bias network (B1 to B6).

.. list-table:: Table 1. Findings, fixes and the runs that cover them
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Node capacitances far above the first budget: at 10 uA/um the pair has
       fT of 16.5 GHz and Cgg of 1.25 fF/um, and Cgd alone is 0.45 fF/um, so
       S2's input and S1's drain exceed the first estimates.
     - serious
     - Poles rebuilt from the device table. S2 and S3 neutralised at exactly
       their Cgd (0.45 fF/um). S1 is not neutralised, because its input is
       the port the gain is taken from and its Miller load falls on the
       source. Output pair at 20 uA/um. MIM bottom plates on the drains.
     - ac.bw_min_mhz 514.5 at ss_cold, 535.7 at ss_hot, 580.7 at tt
   * - R2
     - Source swing at code 0 left out of the headroom stack, so the pairs
       leave saturation at ss_hot and 1.08 V.
     - serious
     - Stack balanced through the gain replica (0.27 V under the pairs'
       sources). The first bias did leave the pairs 13 to 27 mV short at
       ss_hot (note: pairs out of saturation at ss_hot).
     - hd3 at ss_hot: smallest Vds - Vdsat 17 mV (S3 tail, code 0),
       hd3_bottom_dbc -48.8, hd3_top_dbc -49.6; at ss_hot_res_bcs the S3
       tail dips 9 mV under Vdsat, with hd3_bottom_dbc -56.3
   * - R3
     - Split-tail noise term four times too large.
     - serious
     - Formula corrected in the architecture, section 4.4. Tails at L 0.26 um and 7.2 uA/um.
     - noise.vn_in_nv 1.96 at tt, 2.25 at ss_hot, with each device's share
       printed
   * - R4
     - Top-code gain budget without coupling dividers or switch loss, and gm
       that does not track rppd.
     - serious
     - Dividers and switches are in the simulated stages. The top code is
       aimed at 33.7 dB at tt, because the top setting follows gm (R9).
     - ac.gain_top_db 31.7 at ss_hot, powerup.gain_top_db 31.7 at ss_hot,
       30.0 at ss_hot_res_bcs
   * - R5
     - Source-node zero and off-switch junctions lift the low codes.
     - serious
     - Source nodes kept small (tails at L 0.26 um, the largest switch at 10%
       of its segment to halve its junctions). Neutralisation at Cgd, since a
       quarter more widened the spread.
     - ac.bw_ratio 1.10 at tt, 1.19 at ss_hot, 1.10 at ff_cold
   * - R6
     - Matching budget at the edge of a 30-sample estimate, and the kit's
       2 nm length draw ignored.
     - serious
     - Every gain-setting rppd is 4 um wide and 20 um2 or more, pairs are
       four instances a side, and the common tail reference was enlarged
       (R11). The 200-seed make target is not built yet and stands in the
       pending list.
     - mismatch.gain_diff_db sigma 0.108 over 30 samples at tt
   * - R7
     - Lower corner at the hot end of res bcs.
     - minor
     - rhigh of 70 kohm and couplings of 5 pF (0.45 MHz each at tt).
     - ac.f_low_max_mhz 1.09 at ss_hot_res_bcs, 0.98 at ff_cold
   * - R8
     - CPU time of the longest runs.
     - minor
     - hd3 and powerup start from the operating point or a short ramp and keep
       whole cycles. A deck runs in 0.5 to 2.5 minutes at a corner.
     - wall time of one whole sign-off run, in the README
   * - R9
     - The top setting is set by 1/gm, not degeneration: the calibrated
       stages reach 11.7 dB only at n of 0.34, because sg13_lv_nmos has
       gm/gds of 12 to 14 at every length from 0.13 to 0.25 um. The top code
       then moves 0.058 dB for 1% of tail current.
     - serious
     - None within the 1.08 V headroom. The gain target absorbs the spread,
       and the tail reference is sized for the current sensitivity (R11).
       A constant-gm bias is left for a reviewed architecture change (note:
       top setting).
     - ac.gain_top_db 31.7 at ss_hot to 37.0 at ss_cold
   * - R10
     - The split tails' output resistance (about 1 V / Id at 0.22 V)
       shunts the array, so the hand-sized array gave 7 dB of range a stage
       and a plain diode reference gave 17% less tail current.
     - serious
     - Array conductances sized by chain simulation, tails included.
       Low-voltage cascode reference on a pair replica (note: tail output
       resistance).
     - ac.step_min_db 1.80 at ss_hot, ac.step_max_db 2.18 at ss_cold
   * - R11
     - Every tail copies one reference, so its offset moves the whole
       channel's gain: sigma of the difference was 0.455 dB with 7 reference
       fingers.
     - serious
     - 112 reference fingers at 1.6 mA, long input mirror and PMOS copies,
       gain replica at 200 uA (note: gain mismatch, three tries).
     - mismatch.gain_diff_db sigma 0.108 at tt
   * - R12
     - Gear integration at reltol 1e-4 stalls the code-15 transient at
       ss_cold, so the hd3 bench timed out after 30 minutes.
     - minor
     - Trapezoidal integration for every run; at tt the hd3 figures agree
       with gear to 0.001 dB (note: gear stall).
     - hd3 at ss_cold in 2.5 minutes: -50.7 and -51.4 dBc
   * - R13
     - Top-code gain at the crossing of slow transistors, 85 C and res bcs,
       which no locked corner simulates.
     - serious
     - The crossing is a standing corner of the project's configuration
       (ss_hot_res_bcs) with its own row, gain_top_crossed.
     - ac.gain_top_db 30.0 at ss_hot_res_bcs
   * - R14
     - Mirror inputs of L >= 1 um against tails of 0.26 um, so the threshold
       difference between lengths moves every tail over process and
       temperature.
     - serious
     - The reference fingers are the tails' own 2 um, 0.26 um finger, in 28
       separate instances.
     - ac.step_min_db and gain_top_db over all five corners; hd3 margins at
       ss_hot

2 Review of the First Cut and of the Bias Revision
==================================================

C1 to C4 come from the review of the first transistor cut, and B1 to B6 from
one reviewer who had no part in the design and read the revised bias section
(doc/bias_network.rst) and its netlist against the specification, by hand
arithmetic only. The corners ff_hot_low (fast transistors, 1.08 V, 85 C,
passives wcs) and ff_hot_bcs (the same with passives bcs) are standing
corners of the project's configuration since this revision. The crossings
page (doc/crossings.rst) holds every crossed corner.

.. list-table:: Table 2. Findings on the first cut and the revised bias
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - Pairs leave saturation at ff, 85 C, 1.08 V, passives wcs:
       hd3_bottom -35.2 dBc, pairs 60 mV under Vdsat at the code-0 peaks.
     - serious
     - Source level of every pair set from a fixed share of vdd instead of
       an rppd stack, tails at 1.75 mA instead of 2.0 mA (note: pairs out of
       saturation at fast MOS and 85 C, three attempts).
     - hd3 rows and the project's hd3 rows at ff_hot_low in CI, margins
       printed; in the CI run of 54370e9, hd3_bottom -48.4 dBc at ff_hot_low
       and every pair and tail 14 mV or more over Vdsat at every corner
       (S3 tail at ss_hot_res_bcs); hd3 at every crossing (doc/crossings.rst,
       and for tt_cold_rbcb the note on the transient stall)
   * - C2
     - Gain mismatch 0.152 dB at ff_cold (30 samples).
     - serious
     - The top code moves 0.14 dB for 1% of tail current at ff_cold, so the
       tail reference grew to 288 fingers at 3.6 mA, and the replicas that
       set the source level are five separate instances (note: gain
       mismatch, tries 4 to 8).
     - gain_mismatch at the four locked corners in CI (0.118 dB at ff_cold,
       30 samples, CI run of 54370e9); 200 samples at tt and ff_cold
       (doc/mismatch_200.rst)
   * - C3
     - The pmos copy of the bench current is 9% low at ss_hot.
     - moderate
     - The bench current is drawn out of a pmos input whose cascode gates
       sit 0.15 V under the mirror gates on its own current, so there is no
       nmos-to-pmos flip (note: copies of the bench current). The two replica
       feeds stay 5 to 15% low with slow MOS at 1.08 V and are listed open.
     - copy_accuracy row (bias bench) at every corner in CI; bias bench at
       every crossing
   * - C4
     - The top setting is set by 1/gm, so the top code spreads over the
       corners.
     - serious, design intent
     - None. Still listed open: n stays near 0.3 at setting 5 and the top
       code spreads wider than before, because the pairs' gds now sets more
       of it.
     - ac.gain_top_db at every corner and crossing: 28.6 dB at ff_hot_bcs
       to 37.3 dB at ss_cold in the CI run of 54370e9
   * - B1
     - The bias network alone takes about 0.08 dB of the per-channel
       matching budget (reference 0.54%, pmos input 0.2%, replica 2.4 mV).
     - serious
     - Reference enlarged to 288 fingers. A matching table was added to the
       bias section. The reference stays at the tails' own finger, because
       a longer reference moved every tail over process (R14). A bias shared
       by the I and Q channels is left to the receiver.
     - gain_mismatch in CI; doc/mismatch_200.rst
   * - B2
     - The replica feeds have too little headroom at 1.08 V with slow MOS:
       the output replica feed is 15 to 20% low.
     - moderate
     - Not mended. A 15% short feed moves the output stage's source level
       by about 5 mV; listed open with the bias bench's figures.
     - bias bench, replica_err_pct, at every corner and crossing
   * - B3
     - Tails drift up with supply, because xmc sits at a lower Vds than the
       pairs (+1.7 to +2.8% at 1.32 V).
     - moderate
     - xmc runs a little under the pairs' density (450 um at 3.6 mA), which
       centres the tails between -0.6% and +2.4% over the corners.
     - copy_accuracy row at every corner in CI; bias bench at every crossing
   * - B4
     - The ibias pin sits at 0.23 to 0.64 V and no sink requirement was
       stated, and an ideal sink pulls it below ground during power-up.
     - moderate
     - Pin range and sink requirement stated in the bias section. Every
       bench draws the pin through a sink with a 0.1 V knee.
     - powerup bench at every corner in CI
   * - B5
     - The 12.5% current cut spends top-code margin.
     - moderate
     - Output stage at 8 mA and the top segment 14% lower (note: top code
       short at fast MOS, 85 C and low-side poly). The lowest top code is at
       ff_hot_bcs, now a standing corner with its own row.
     - gain_top_fast_hot_bcs and gain_top at every corner in CI
   * - B6
     - Out-of-date numbers in the bias section and the stage netlists.
     - minor
     - Corrected.
     - reading of the files

3 Past the Specification
========================

Table 3 holds the finding of the review of the plan past the specification
that the constant-gm reference answers (D5). D1 to D4 bear on the drawn signal
path, the attenuator and the offset loop, and are taken up with those blocks.
Table 4 holds the four repairs asked for after the review of revision
afd0e64. The runs named are the sign-off run of revision fff7f17 on this
machine (`signoff run signoff/pga.toml -j 5`, with other simulations sharing
the cores), the crossed-corner record (doc/crossings.rst) and the bench runs
that each note names.

.. list-table:: Table 3. Finding on the reference, its fix and the runs that cover it
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D5
     - The ibias pin sits at 0.25 to 0.64 V over the corners, and a plain
       long sink moves its current by 6 to 7% over that range, most of the
       2 dB gain window.
     - serious
     - pga_reference's outputs are wide-swing cascode mirrors of 1600 um2
       devices at L 4 um. A cascode fits at the lowest pin level that
       pga_bias gives with the reference's own current (0.30 V), with 1 to
       19 mV above Vdsat for each output and its cascode. An amplifier that
       holds the input device's drain on the pin was tried and left, because
       its loop either took more than 5 us to settle after power-up or kept
       under 50 degrees of phase margin at ff_cold (Headroom of the
       reference's output sink).
     - reference_pin at every corner in CI, at most 0.67% over 0.25 to
       0.70 V; reference_iq_mismatch over 30 samples at the four locked
       corners; gain_top_reference and gain_bottom_reference at every
       corner; the reference and startup benches at every crossing

.. list-table:: Table 4. Repairs after the review of revision afd0e64
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - The decoder's flow timed an unloaded netlist: no driver on the code
       pins and no load on the taps, each of which drives a switch gate of
       up to 224 um. The flow ran no KLayout DRC on the decoder.
     - moderate
     - The SDC drives every code pin from sg13g2_buf_1 and loads every tap
       with its switch gate (1.36 fF/um, the largest Cgg of the device table)
       and 300 um of Metal3. flow/run runs the platform's KLayout DRC deck on
       the final GDS, without its chip-level density rules, and prints the
       violations as drc_violations.
     - logic_slack_slow, logic_slack_fast, logic_route and the project row
       logic_drc in CI
   * - A2
     - signoff's results table says "met on the schematic" for the channel's
       rows, although stage 1 is simulated as extracted.
     - minor
     - None needed. signoff gives that status whenever any block of a run
       has no layout, and its notes name those blocks (pga_bias,
       pga_coupling, pga_decoder, pga_output, pga_stage and pga_reference).
       The status is true of the channel, so it is not listed as a fault of
       the tool. The README and the datasheet say which block is extracted.
     - the notes of every sign-off run
   * - A3
     - The measurement code outweighed the circuits.
     - minor
     - The reference's benches print every figure by .meas in their decks,
       and the reference mode reuses the ac, hd3 and powerup decks through
       the deck parameter ibench. New Python went only where a deck cannot
       print the figure: the HD3 fit of the model, the flow's DRC report,
       and the generated pages.
     - reading of benches/reference.sp and benches/startup.sp
   * - A4
     - The model's HD3 read about 10 dB pessimistic at 200 mVppd, because
       its tanh ignored the output stage's degeneration.
     - moderate
     - Each pair of the model is a square-law pair inside its degeneration,
       with a current limit fitted at each corner to its block's HD3 at
       20 MHz (Compression of the Behavioural Model). The model bench now
       compares the model's HD3 at code 15 with the transistor channel's.
     - the project row model_hd3_agreement (at most 2 dB) at every corner
       in CI

4 The Signal Path Drawn
=======================

Table 5 holds the finding of the review of the plan past the specification
that bears on drawing the signal path (D1) and the three repairs asked for
with it after the review of revision afd0e64. The runs named are the clean
clone `.ci/run` of revision 7ad784b on this machine (36.6 minutes on 8
cores) and the bench runs that each note names.

.. list-table:: Table 5. The drawn signal path: finding, repairs and the runs that cover them
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Extraction keeps every finger. At 2 um fingers the drawn S2, S3 and
       output stage would have brought the channel to about 4,100 devices
       and its CI run to about two hours.
     - serious
     - The pairs went to 5 um fingers and the tails, switches, output stage
       and bias mirror to 10 um fingers (Gain after the move to wider
       fingers). The signal path extracts to 905 MOS fingers, stage 1
       to 189 where it had 726. The hd3 transient steps at 200 ps, which
       read HD3 within 0.005 dB of 50 ps at ss_cold in both bias modes on
       revision 4e0c134 (Known traps: signoff, ngspice and the kit here,
       Extraction and CPU time), and the power-up transient at 1 ns, which
       gave the same gain and power as 0.5 ns at tt on the schematic. Every
       drawn block is extracted in the channel at every corner.
     - CI wall time and CPU time, split by bench and corner, in the README
   * - F1
     - The hd3 bench took stage 1's Vdsat from S2's schematic fingers, which
       no longer exist once S2, S3 and the output stage are extracted.
     - moderate
     - benches/fingers.inc puts one shadow finger of every pair and tail on
       voltage copies of its labelled nets. The hd3 bench prints the smallest
       Vds - Vdsat of each from them, and the bias bench each tail's current.
       At tt on the schematic the shadow tails gave the S2 and output tails'
       own currents to five digits.
     - margin_* figures of every hd3 run; copy_accuracy at every corner in CI
   * - F2
     - No table set the channel's rows on the schematic against the rows with
       the signal path extracted, so the layout's cost could not be read.
     - minor
     - The README and the datasheet give every row at tt both ways.
     - README Table 2; datasheet section 7
   * - F3
     - The datasheet said that stage 1's loads and degeneration were
       interdigitated with dummies, which the script never drew.
     - minor
     - Section 7 of the datasheet describes each block as its script draws
       it.
     - reading of layout/gain_stage.py, layout/pga_stage1.py,
       layout/pga_stage.py, layout/pga_output.py and layout/pga_coupling.py

5 The Wider Gain Range
======================

Table 6 holds the finding of the review of the plan past the specification
that bears on the input attenuator (D2) and what building it turned up
(G1 to G4). The runs named are the clean-clone `.ci/run` of revision
50c5a05 on this machine and the bench runs that each note names.

.. list-table:: Table 6. The input attenuator: findings, fixes and the runs that cover them
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D2
     - The shunt's midpoint sits at the stage-1 gate level, 0.67 to 0.85 V
       over the corners, where an nmos switch driven to vdd has 0.24 V of
       drive with slow MOS and stays open. Series resistors left in the path
       with att low must stay under 169 ohm a side for 3.5 nV/rtHz.
     - serious
     - Every switch is a pmos device whose nwell sits on vcm_gain, the gate
       level itself, so its drive is the full gate level and it has no body
       effect. Its Ron per 100 um spans 43 to 60 ohm over the corners, where
       an nwell on vdd spans 50 to 90 ohm. The series resistors (199 ohm a
       side) are bypassed with att low by 320 um pmos switches, about 14
       ohm a side, and the attenuator was built after the reference.
     - attenuation_loss_low and attenuation_loss_high at every corner in CI
       (11.88 dB at ss_hot_res_bcs to 12.24 dB at ff_cold); noise and noise_stretch with att low at every corner
       (at most 2.51 nV/rtHz, ff_hot_bcs); bandwidth with att low and attenuation_bandwidth at
       every corner, the switch junctions extracted (at least 516.6 MHz with att low and 496.2 MHz with att high, both at
       ff_hot_low)
   * - G1
     - With the series resistors left in the path at 100 ohm a side, the
       smallest bandwidth with att low fell 15% at tt on the schematic, from
       697 to 589 MHz, because stage 1's input presents about 1.5 pF.
     - serious
     - Bypass switches with att low (D2). The att-low bandwidth at tt on
       the schematic then fell only from 697 to 687 MHz.
     - Attenuator loss over the corners; bandwidth at every corner in CI
   * - G2
     - With Rs and the shunt halves as rppd of one width and lengths in
       ratio, the loss moved 0.34 dB with the res corner alone and spanned
       11.82 to 12.38 dB over the channel's corners, because the rppd
       heads and bodies move differently over the corners.
     - moderate
     - Every resistor is one rppd unit (2 um by 4.35 um), three in parallel
       for Rs and ten for each shunt half, so only the switch's Ron (11% of
       the shunt) departs from the ratio.
     - attenuation_loss_low and attenuation_loss_high at every corner and
       the pga_attenuator configuration's loss row (12.04 to 12.24 dB extracted)
   * - G3
     - The hd3 bench's shadow finger of stage 1 took its gate from the input
       pin, which with the attenuator in place is no longer stage 1's gate.
     - moderate
     - The shadow fingers of stage 1 take the labelled gate nets g1p and g1n
       after the attenuator.
     - margin_s1_* figures of every hd3 and hd3_att run
   * - G4
     - KLU, which solves the extracted channel's ac about twice as fast,
       stalled the att-high hd3 transient at ss_cold at 14 fs with a time
       step too small; the default solver ran it.
     - minor
     - KLU is kept to the ac and mismatch decks. The transients and the
       noise decks use the default solver.
     - hd3_attenuated at every corner in CI

6 The Offset Loop and the Repairs after the Reference
=====================================================

Table 7 holds the findings of the review of the plan past the specification
that bear on the offset loop (D3 and D4), those of the review of the
reference landing (E1 to E5), and what building the loop turned up (H1 to
H8). The runs named are the clean-clone `.ci/run` of revision 56baf74 on this
machine, the crossings of the Crossed Corners page and the bench runs that
each note names; H8's figure is the noise bench at ff_hot_bcs on revision
8d6e7cc, named in 'Correction pair of the offset loop'.

.. list-table:: Table 7. The offset loop and the reference repairs: findings, fixes and the runs that cover them
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D3
     - Every bench drove the inputs from a mixer at 0 V through 50 ohm, so
       without the 50 pF blocks stage 1's gates would fall from about
       0.84 V to near 0 V against the 70 kohm gate bias.
     - serious
     - With dcoc high the benches model the mixer as a floating
       differential source, 50 ohm and 0.5 pF a side with +25 mV or -25 mV
       of offset in series and no DC path of its own, so its common mode is
       stage 1's gate bias. With dcoc low the 50 pF blocks stay.
     - dcoc_* and hd3_*_dcoc* rows in CI, the ac, noise and hd3 decks with
       dcoc = 1, and the dcoc deck
   * - D4
     - Fed into stage 1's loads, the loop gain is gm_c times about 210 ohm,
       so a loop without an integrator would need 88 mS of correction
       transconductance, and the sensed level fits no input pair with its
       tail.
     - serious
     - An integrator (100 kohm rhigh, 4 pF cmim, a two-stage amplifier of
       47.9 dB or more) steers a pmos pair with a resistor tail that sources
       the correction into the loads. Its inputs take the sensed level on an
       nmos pair of 16 um by 1 um, with 32 um pmos loads wide enough to keep
       the pair's Vds at every corner.
     - dcoc_phase_margin (77.8 degrees or more, ss_cold), dcoc_amplifier_gain, dcoc_offset (at most 1.01 mV, ss_hot)
       and dcoc_settling_ramp (at most 5.9 us, ss_cold) at every corner in CI
   * - E1
     - The reference's gain windows had never been crossed with the supply's
       high end or with skewed process.
     - serious, design intent
     - 28 crossings were added (1.32 V with tt, ss, ff, sf and fs at both
       ends of temperature and both passive extremes, and sf and fs at
       1.08 V) and the reference's rows were run there outside CI. Sixteen
       window results miss, by up to 1.56 dB at code 15 (32.06 dB at
       ff_hot_high_rwcw against 30.5) and 0.50 dB at code 0 (-0.753 dB at
       fs_cold_rbcb). The locked 28 dB row holds at every one of them
       (28.26 dB at fs_cold_rbcb the least). Each miss is listed open.
     - Crossed Corners, make 2 (revision 554de90); signoff/pending
   * - E2
     - No noise row ran with the reference.
     - moderate
     - The noise deck takes ibench, and noise_reference runs at every
       corner.
     - noise_reference in CI (2.59 nV/rtHz at most, ss_hot)
   * - E3
     - The start-up fault patch applied only with fuzz.
     - moderate
     - It was regenerated against the reference's netlist in an earlier
       revision, and every fault patch is checked with `git apply --check`
       after each edit of a file it patches; the coupling fault was
       regenerated after the loop joined the channel netlist.
     - faults in CI; `git apply --check` on every patch
   * - E4
     - The reference's sink input device leaves saturation at 85 C.
     - minor
     - The datasheet states why the sink holds its current and the I and Q
       match there, with the figures at every corner and crossing
       (section 9). The input device's Vds sits up to 25 mV below the
       outputs', so where it is in triode the outputs carry up to 3.3% more
       than the input branch, the same for I and Q.
     - reference bench at every corner in CI and at every crossing
   * - E5
     - The review numbered two sections 2, and the README did not say that
       `make typical` judges the rows named for a corner at tt.
     - minor
     - The sections are numbered 1 to 6, and the README says it beside the
       main job.
     - this page and the README, section 2
   * - H1
     - A 1 mA transistor tail left the driven device 48 mV into triode at
       tt and 54 mV at ff_hot_low.
     - serious
     - A resistor tail in ratio to the replica's drop, 0.75 mA at balance.
     - Correction pair of the offset loop; margin_mv of the dcoc deck at
       every corner (smallest 6.0 mV, ff_hot_bcs)
   * - H2
     - With 192 um devices the smallest bandwidth at tt fell to 435 MHz
       with dcoc high, and with the reference gate on a bare diode its
       device loaded the output.
     - serious
     - 132 um devices at L = 0.18 um and a filter near 3 MHz on each
       gate.
     - dcoc_bandwidth and bandwidth at every corner in CI
   * - H3
     - The pair's output resistance at L = 0.13 um moved stage 1's steps,
       2.527 dB from code 4 to 5 at ss_cold with dcoc high.
     - moderate
     - L = 0.18 um.
     - dcoc_step_max at every corner in CI (at most 2.46 dB)
   * - H4
     - With dcoc low the amplifier's inner nodes floated, and the channel's
       operating point at ss_cold was false (38.69 dB at code 15 against
       38.82 dB without the loop).
     - serious
     - Three pmos switches hold them at vdd with dcoc low.
     - gain_top at ss_cold in CI (38.81 dB)
   * - H5
     - At sf, -40 C and 1.32 V with bcs passives the phase margin at
       setting 5 was 58.5 degrees, and at two cold crossings the enable
       transient stopped: the integrator's output reached the gate filter
       through a lone nmos switch whose Ron rose to about 100 kohm.
     - serious
     - A pmos device on dcoc_off joins the nmos switch.
     - dcoc_phase_margin at every corner in CI; the dcoc bench at every
       crossing (76.5 degrees or more)
   * - H6
     - Joining the sinks' gates to vbn_gain at once stopped the enable
       transient at ff_cold in CI; a 100 kohm resistor alone then let its
       own noise into every sink (7.76 nV/rtHz at ff_hot_bcs).
     - serious
     - 100 kohm of rhigh and 2 pF of cmim on the sinks' gates: a few uA
       from the tails' line at dcoc rising, and the resistor's noise below
       1 MHz.
     - dcoc_settling_enable and dcoc_noise at every corner in CI
   * - H7
     - The loop's devices reshuffle the seeded mismatch draws, and 30
       samples at ff_cold read 0.124 to 0.159 dB over three CI runs against
       0.15, because the tail reference set 0.148 dB of it.
     - serious
     - The tail reference has 72 fingers at 4.5 mA in place of 56 at
       3.5 mA, for 1.2 mW more (Gain mismatch at the top code: tries).
     - gain_mismatch at the four locked corners in CI (0.095 dB at tt, 0.083 dB at ss_hot, 0.089 dB at ss_cold, 0.116 dB at ff_cold); power at tt
       (39.3 mW)
   * - H8
     - A negative offset raised the driven device's gm 2.7-fold, and the
       noise with dcoc high read 5.10 nV/rtHz at ff_hot_bcs.
     - moderate
     - Gate filters of 12.5 kohm and 4 pF.
     - dcoc_noise_negative at every corner in CI
