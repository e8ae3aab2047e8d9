==================================
Attenuator loss over the corners
==================================

Failure
=======

The first cut of pga_attenuator had a series Rs of 100 ohm a side (rppd,
w = 10 um, l = 3.58 um), no bypass, and shunt halves of 29.6 ohm (w = 10 um,
l = 0.87 um) about a 640 um pmos switch. Two design failures showed in
scratch decks of the schematic channel with the bench current, 16 codes,
ac at 10 MHz and the upper -3 dB frequency.

With att low the series resistors stayed in the path. At tt the smallest
bandwidth over the codes fell from 697 MHz to 589 MHz (code 6), 15% of the
chain's own, and the drawn chain had 524 MHz at ff_hot_low to lose.

With att high the loss held within 0.01 dB over the codes at each corner but
spread from 11.82 dB (ss_hot_res_bcs) to 12.38 dB (ff_hot_low), 0.12 dB from
the top of the window. On the block alone, with vcm at 0.78 V and ss at 85 C,
the res corner alone moved it from 11.83 dB (bcs) to 12.17 dB (wcs).

Cause
=====

Stage 1's input presents about 1.5 pF a side at code 6, mostly the pairs' Cgs
and their Cgd times the stage gain, so 100 ohm makes a pole near 1.1 GHz.

The rppd model adds a fixed head resistance to the body's sheet resistance,
and the corners move the two by different amounts. From typ to wcs, a
10 um by 1 um unit rose 7.9% and a 10 um by 4 um unit 9.4%, so a short shunt
half and a long series resistor no longer kept their ratio. The switch's Ron
(12% of the shunt) added a smaller share, because it does not follow rppd.

Fix
===

Each series resistor is bypassed by a 320 um pmos switch, on with att low, so
the gates see about 14 ohm a side and the smallest bandwidth at tt fell only
from 697 to 687 MHz. The series resistor no longer sets the att-low noise or
bandwidth, so it was raised to 200 ohm, which halves the switch's share of
the shunt for the same switch.

Every resistor is now one rppd unit (w = 2 um, l = 4.35 um, 597 ohm): three in
parallel for Rs, ten in parallel for each shunt half. On the block alone the
loss then spans 11.95 to 12.28 dB with a 400 um switch over the seven corners
of the channel, and 0.15 to 0.18 dB of that is still the res corner acting on
Ron. A 360 um switch centres the window. In the schematic channel the loss
spans 11.88 dB (ss_hot_res_bcs) to 12.24 dB (ff_cold), and the smallest
att-high bandwidth is 578 MHz (ff_hot_low).
