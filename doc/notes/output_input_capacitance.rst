===========================================
Input capacitance of the drawn output stage
===========================================

Failure
=======

A trial copy of signoff/pga.toml with pga_output and pga_coupling extracted
(capacitance only) ran the ac bench at tt and ss_cold. Stage 1 was extracted in
both runs from the layout of 054046f. Table 1 compares the channel with and
without the two drawn blocks.

.. table:: Table 1. Channel ac rows with the blocks as schematics and as drawn

   ===============================  =========  =========  ==========
   Row                              Schematic  Drawn      Corner
   ===============================  =========  =========  ==========
   bandwidth (MHz)                  580.5      522.0      tt
   bandwidth (MHz)                  522.0      463.2      ss_cold
   gain_top (dB)                    31.87      31.71      tt
   gain_bottom_reference (dB)       -0.139     -0.303     tt
   ===============================  =========  =========  ==========

The code-0 gain with pga_reference then misses its -0.25 dB limit at tt, and
the bandwidth keeps 13 MHz above its 450 MHz limit at ss_cold.

Cause
=====

The output stage's input is S3's largest load. Driven differentially at
100 MHz and tt, each input presents 630 fF in the schematic, 654 fF when
extracted without wiring capacitance and 698 fF with it. The schematic's
estimate for the wiring was 15 fF. The extra 24 fF of the bare devices comes
from the devices themselves, which extraction gives finger by finger with
their drawn junction areas. The wiring adds 44 fF. Its largest parts are
15 fF to vss, 13 fF to the same side's source node and 6 fF to the same
side's output, which the stage's gain multiplies.

The first drawing placed inp and inn side by side in each band, with 11.8 fF
between them, which counts twice on a differential input. It gave 517 MHz at
tt and -0.328 dB at code 0 with pga_reference.

Fix
===

The source tracks now lie between inp and inn, with a 0.8 um gap each side,
which brought their coupling to 1.3 fF and gave back 5 MHz and 0.025 dB at tt.
The rest belongs to the pair's size and is not a matter of wiring. The output
stage's own rows (gain and bandwidth into 50 ohm) hold at every corner.
