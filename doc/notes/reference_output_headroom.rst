=======================================
Headroom of the reference's output sink
=======================================

Failure
=======

The ibias pin of a channel sits where pga_bias's pmos input puts it: 0.30 V
with slow MOS at 85 C, 1.08 V and low-side poly (ss_hot_res_bcs), up to
0.69 V at ff_cold, with the reference's own current. The reference's output
must hold its current within 1% over that range. A plain long nmos does not:
at Vds near 0.3 V the kit's lv nmos has an Early voltage of only 1 to 1.5 V,
even at L 2 um, so a single device moves by 20 to 30% over the range.

A cascoded sink holds the current, but in weak inversion Vdsat of the kit's
nmos does not fall below about 4.2 Ut (0.13 V at 85 C, 0.086 V at -40 C),
whatever the device's size. Two devices then need 0.27 V at 85 C, and the pin
gives 0.30 V.

Attempts
========

.. list-table:: Table 1. Output sink tries, reference bench at the seven corners
   :header-rows: 1
   :widths: 4 30 34 32

   * - Try
     - Sink
     - Result
     - Why it was left
   * - 1
     - cascode, outputs 200 um at L 2 um, cascodes 400 um at L 1 um
     - 0.62 to 0.86% over 0.25 to 0.70 V, but the outputs only 2 to 6 mV
       above Vdsat at 0.30 V
     - margins of 2 to 6 mV
   * - 2
     - single 200 um device at L 2 um, and an amplifier that holds the
       mirror input's drain on the pin
     - the pmos-input amplifier holds the input's drain within 5 mV of the
       pin, 0.5 to 0.9% with an 8 um pmos feed
     - the loop has two high-impedance nodes, and its phase margin stayed
       at 0 to 50 degrees with up to 10 pF of compensation and a 2 uA
       amplifier, whose loop gain then fell to 9 to 20 dB
   * - 3
     - cascode, outputs 200 um at L 1 um, cascodes 800 um at L 2 um
     - 0.64 to 0.95%, outputs and cascodes 5 to 19 mV above Vdsat at 0.30 V
     - kept

Fix
===

Try 3 is the design. The shorter output device has a lower Vdsat (0.134
against 0.141 V at 85 C), and the longer cascode, whose gm ro is near 40,
keeps the current within 1% although the outputs leave saturation below
0.30 V at the hot corners. The cascode level is set by a diode at 14 times
the cascodes' density, so the outputs sit 0.13 to 0.18 V above ground and
follow Ut over temperature.

The mirror's input device sits 14 to 19 mV under its Vdsat at the fast, hot
corners, because its own cascode has only its gate level (0.16 V) as drain.
The outputs are then about 4% above the core current there. This is a fixed
ratio at each corner, inside the current profile that the gain rows judge.
Every margin is printed by the reference bench at 0.30 V on the pin.

Runs
====

The figures of tries 1 and 3 come from `signoff sim signoff/pga.toml reference
--corner C` at each corner of the configuration, with the try's sizes in
design/pga_reference.spice, at revision ae2aafb. Try 2 was run by ngspice on
the reference with its output section replaced, with a loop-break at the
amplifier's output at the same seven corners. None of the tries changed the
core.
