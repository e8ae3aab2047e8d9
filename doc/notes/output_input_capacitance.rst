===========================================
Input capacitance of the drawn output stage
===========================================

Failure
=======

A trial copy of signoff/pga.toml on revision baaf242, with stage 1 and
pga_stage extracted, ran the ac bench at tt and ss_cold twice. In the first
run pga_output and pga_coupling were schematics with their estimated wire
loads and bottom plates, and in the second they were extracted from their
layouts (capacitance only). Table 1 compares the two runs.

.. table:: Table 1. Channel ac rows with the two blocks as schematics and as drawn

   ===============================  ==========  =========  =========
   Row                              Corner      Schematic  Drawn
   ===============================  ==========  =========  =========
   bandwidth (MHz)                  tt          500.3      478.4
   bandwidth (MHz)                  ss_cold     449.4      431.9
   bandwidth_reference (MHz)        tt          490.4      469.4
   bandwidth_reference (MHz)        ss_cold     431.3      414.8
   gain_top (dB)                    tt          33.31      33.18
   gain_bottom_reference (dB)       tt          0.460      0.321
   gain_bottom_reference (dB)       ss_cold     -0.066     -0.191
   ===============================  ==========  =========  =========

The bandwidth rows already missed 450 MHz at ss_cold with the schematics, and
the drawn blocks take about 4% more at both corners.

Cause
=====

The output stage's input is S3's largest load. Driven differentially at
100 MHz and tt, each input presents 630 fF in the schematic without wire loads
(about 645 fF with its 15 fF estimate), 654 fF when extracted without wiring
capacitance and 698 fF with it. The extra 24 fF of the bare devices comes from
the devices themselves, which extraction gives finger by finger with their
drawn junction areas. The wiring adds 44 fF. Its largest parts are 15 fF to
vss, 13 fF to the same side's source node and 6 fF to the same side's output,
which the stage's gain multiplies.

Each coupling's bottom plate extracts to 30.9 fF, as estimated. Its top plate
adds 6.7 fF to vss and 1.7 fF to the other top plate, on the gate side, which
the estimate left out.

The first drawing of pga_output placed inp and inn side by side in each band,
with 11.8 fF between them, which counts twice on a differential input.

Fix
===

The source tracks now lie between inp and inn, with a 0.8 um gap each side,
which brought their coupling to 1.3 fF. In the same trial on the stage layouts
of revision 95ab8df, this raised the channel's bandwidth at tt from 517 to
522 MHz against the first drawing. The rest of the input comes from
the pair's size and the finger-by-finger devices, not from the wiring, and the
output stage's own rows (gain and bandwidth into 50 ohm) hold at every corner.
The bandwidth rows at ss_cold need a lever outside this layout, such as those
of section 4.2 of the architecture.
