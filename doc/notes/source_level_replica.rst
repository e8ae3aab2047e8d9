==========================================
Source level after the output replica grew
==========================================

Failure
=======

When the output pair's replica became one 10 um finger at the output pair's
density (287.5 uA in place of 81.3 uA), HD3 at code 0 with fast MOS at 85 C
and 1.08 V fell from -48.4 dBc to -38.1 dBc (`signoff sim signoff/pga.toml
hd3 --corner ff_hot_low --schematic`), and the smallest Vds - Vdsat of the
gain pairs at code 0 went from 26 mV to -38 mV. The tails there copied 2.9%
high against 1.3% before.

Cause
=====

Both replicas return their current into the source-level node mid, whose
divider had a Thevenin resistance of 300 ohm. The extra 206 uA lifted mid
from 0.246 V to 0.310 V at ff_hot_low (operating point of the bias bench),
which took 64 mV from every gain pair's Vds and gave the tails more Vds than
the reference fingers that they copy.

Fix
===

The divider keeps its ratio and drops to 167 ohm (both rppd 7.2 um wide in
place of 4 um), so the 0.46 mA of the two replicas again adds about 0.08 V.
At ff_hot_low on the schematic HD3 is -48.3 dBc at code 0 and -49.6 dBc at
code 15, the smallest pair margin 29 mV, and the tails copy within 1.9%. The
divider draws about 0.4 mW more at tt.
