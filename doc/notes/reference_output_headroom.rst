=======================================
Headroom of the reference's output sink
=======================================

Failure
=======

The ibias pin of a channel sits where pga_bias's pmos input puts it: 0.30 V
with slow MOS at 85 C, 1.08 V and low-side poly (ss_hot_res_bcs), up to
0.69 V at ff_cold, with the reference's own current. The reference's output
must hold its current within 1% over that range, and its I and Q outputs
must match well enough to leave the gain difference of two channels inside
the specification's 0.15 dB. A plain long nmos does not hold the current: at
Vds near 0.3 V the kit's lv nmos has an Early voltage of only 1 to 1.5 V,
even at L 2 um, so a single device moves by 20 to 30% over the range.

A cascoded sink holds the current, but in weak inversion Vdsat of the kit's
nmos does not fall below about 4.2 Ut (0.13 V at 85 C, 0.086 V at -40 C),
whatever the device's size. Two devices then need 0.27 V at 85 C, and the pin
gives 0.30 V. In weak inversion the outputs also match only as their
threshold offset over n Ut, so they must be large.

Attempts
========

Each try was run by the reference bench at the seven corners of the sign-off
(`signoff sim signoff/pga.toml reference --corner C`, margins at 0.30 V on the
pin) and, for the I and Q spread, with 20 mismatch samples at tt. None of
the tries changed the core.

.. list-table:: Table 1. Output sink tries
   :header-rows: 1
   :widths: 4 30 34 32

   * - Try
     - Sink
     - Result
     - Why it was left
   * - 1
     - wide-swing cascode, outputs 200 um at L 2 um, cascodes 400 um at
       L 1 um
     - 0.62 to 0.86% over 0.25 to 0.70 V, outputs 2 to 6 mV above Vdsat
     - margins of a few mV, and the I and Q outputs differ by 1.05%
       (sigma), which adds about 0.13 dB to the gain difference
   * - 2
     - single 1600 um2 device at L 4 um, and a pmos-input amplifier that
       holds the mirror input's drain on the pin
     - 0.05 to 0.5% over the range, 0.15 V above Vdsat
     - a loop with two high-impedance nodes: with a 0.5 uA amplifier the
       phase margin was 62 to 84 degrees, but the gate line took more than
       5 us to settle after power-up; with 1 uA it fell to 49 degrees at
       ff_cold. It also brings a stability row and an operating point that
       DC analysis did not always find
   * - 3
     - outputs stacked on a diode copy of the input, no input cascode
     - 0.74 to 2.4%
     - the input's Vgs moves by 80 mV with process at 85 C, so the outputs
       leave saturation at the fast corners
   * - 4
     - wide-swing cascode, outputs 80 um at L 8 um (moderate inversion)
     - I and Q within 0.18% (sigma)
     - Vdsat near 0.25 to 0.3 V: every output 50 to 130 mV under it at
       0.30 V
   * - 5
     - wide-swing cascode, outputs 400 um at L 4 um (1600 um2), cascodes
       800 um at L 2 um
     - 0.45 to 0.67% over the range, I and Q within 0.32% (sigma),
       outputs and cascodes 1 to 19 mV above Vdsat at 0.30 V
     - kept

Fix
===

Try 5 is the design. The outputs are large enough to match and still in weak
inversion, where Vdsat is lowest. The cascode level is set by a diode at
about 10 times the cascodes' density, so the outputs sit 0.13 to 0.18 V
above ground and follow Ut over temperature. The mirror's input device sits
19 to 24 mV under its Vdsat at the fast, hot corners, because its own
cascode has only its gate level as drain. The outputs then carry about 4%
more than the core there, a fixed ratio at each corner inside the current
profile that the gain rows judge. Every margin is printed by the reference
bench at 0.30 V on the pin, and the row reference_iq_mismatch holds the I and
Q spread under 0.5% over 30 samples at the four locked corners.

Runs
====

Tries 1, 3, 4 and 5 were run by the reference bench with the try's sizes in
design/pga_reference.spice, between revisions ff360b1 and 4170523. Try 2 was
run by ngspice on the reference with its output section replaced, with the
loop broken at the amplifier's output and its gate load copied there, at the
same seven corners.
