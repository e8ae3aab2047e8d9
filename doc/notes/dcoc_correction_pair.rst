==========================================
Correction pair of the offset loop
==========================================

The offset loop sources its correction into stage 1's 290 ohm loads, as the
plan and review finding D4 ask. Holding 25 mV at the input at setting 5 takes
about 0.45 mA of differential current with the bench current, because stage 1
turns the offset into about 100 mV at its outputs. That current has to come
from a pmos pair whose drains sit on stage 1's outputs, 0.62 to 0.89 V at
1.08 V, and it is the pair's headroom, its reach and its capacitance on the
fastest node of the chain that set the block. Each figure below is from a
scratch operating point or ac run of the schematic short bench (stage 1, C1
and S2, pga_bias and pga_dcoc, floating mixer), unless the run is named.

Attempt 1: transistor tail
==========================

Failure
-------

A pmos tail of 1 mA (16 copies of a diode fed by two sink fingers) under a
pair of 80 um devices, with the second gate on a replica under a 0.18 V drop,
left the driven device 48 mV into triode at tt and 54 mV at ff_hot_low with
-25 mV at setting 5. The integrator's first stage, on 4 um by 1 um pmos
loads, sat 0.39 V under its input and ran its pair into triode, and the
residual offset was -3.2 mV at tt and -3.75 mV at ff_hot_low.

Cause
-----

The tail and the pair share vdd minus the output level, about 0.36 V, and a
1 mA tail needs about 0.17 V of it. The correction also lifts the outputs
by half the tail current times the load, so a larger tail takes headroom
twice.

Fix
---

The tail became an rppd resistor in ratio to the replica's drop: it carries
the replica's current times the ratio with no Vdsat of its own. The
integrator's loads were widened to 32 um at 0.5 um.

Attempt 2: resistor tail at 0.9 and 1 mA
========================================

Failure
-------

With 160 um and then 192 um devices the driven device still ran 23 mV
(160 um, ff_hot_bcs) and 3 mV (192 um, ff_hot_bcs) into triode, and
7 mV at ss_cold with pga_reference, each with -25 mV.

Cause
-----

A resistor tail is soft: as the integrator pulls the driven gate down, the
common source falls and the tail's current rises, so the driven device took
0.94 mA of a 1.45 mA total rather than steering a fixed current.

Fix
---

The standing current was cut to 0.75 mA (0.6 mA was tried too), so the
driven device carries about 0.8 mA at the worst corner and the outputs rise
less.

Attempt 3: reach against headroom with pga_reference
=====================================================

Failure
-------

At ss_cold with pga_reference every tail in the loop runs at 53% of its
bench-current value, while stage 1's gain, and so the current needed, stays
the same. With 0.75 mA the loop holds -25 mV at setting 5 to 0.36 mV with
the driven device 12 mV into triode, but leaves 16.6 mV of the 115 mV that
+25 mV makes at stage 1's outputs (0.6 mA left 23 mV, and 1 mA kept the
reach but put the driven device into triode at ff_hot_bcs with the bench
current).

Cause
-----

Stage 1's outputs sit at 0.89 V there, because its own current is low, so
only 0.19 V is left above them. With the driven device off, the reference
side can take no more than the tail's drop over its resistance, about
0.25 mA.

Fix
---

None inside this topology. The limit is listed open as dcoc_reference_range
with these figures. Every row of the loop runs with the bench current, which
the loop holds at every corner with every pair and tail in saturation.

Capacitance on stage 1's outputs
================================

Failure
-------

In the schematic channel at tt with 192 um devices, the smallest upper
-3 dB frequency fell from the channel's own to 549 MHz with dcoc low and to
435 MHz with dcoc high (run 'signoff sim ac', corner tt), and code 15 lost
0.86 dB with dcoc high.

Cause
-----

Each device's drain junction and gate overlap sit on stage 1's outputs,
whose pole is at 2.3 GHz on 290 ohm. Stage 1 alone fell from 2.31 GHz to
1.81 GHz with the pair off and to 1.44 GHz with it on. With the pair on, the
reference gate was a diode of about 1.5 kohm, so the reference device's Cgd
fed its own drain back to its gate and the device loaded the output like a
conductance. Its output resistance at L = 0.13 um costs the rest of the gain.

Fix
---

The devices were halved to 96 um (12 fingers), which keeps the driven device
10 mV out of triode at ff_hot_bcs. Each gate got a 2 pF cmim to vdd behind
25 kohm, so both gates are quiet above 3 MHz. Stage 1 alone then reads
2.02 GHz off and 2.09 GHz on, and the schematic channel at ff_hot_low reads
506.4 MHz with dcoc low (516.6 MHz before the loop) and 482.4 MHz with dcoc
high.

Noise through the gates
=======================

Failure
-------

With the first 100 kohm and 0.5 pF filter on the driven gate alone, the noise
at code 15 with dcoc high was 5.94 nV/rtHz at tt against 5 (run 'signoff sim
noise', corner tt). The largest terms were the bias pass switch, the replica's
sink and the replica itself, all on the unfiltered reference gate, and the
filter resistor.

Fix
---

Both gates are filtered alike, with a 2 pF capacitor so that the resistor's
own noise on the gate is a quarter of what 0.5 pF left. The same run then read
3.34 nV/rtHz.

Operating point at ss_cold with dcoc low
========================================

Failure
-------

With the loop in the channel and dcoc low, the operating point at ss_cold
was false: a 50 ohm load node sat at 0.11 V with only its dc block to feed
it, stage 1's gates at 0.71 V instead of 0.85 V, and the gain at code 15 read
38.69 dB against 38.82 dB without the loop (model bench and ac bench,
scratch runs).

Cause
-----

With the amplifier's bias switched off, its first-stage drains and its tail
were joined only to devices that were all off, so they floated, and the
channel's operating point at ss_cold did not converge on its own and was
taken from ngspice's fallback.

Fix
---

Three 1 um pmos switches hold those nodes at vdd with dcoc low, where every
device of the amplifier is off with no current. The ac bench at ss_cold then
reads 38.81 dB at code 15.

Step at the top of stage 1 with dcoc high
=========================================

Failure
-------

With 96 um devices at L = 0.13 um, the channel's step from code 4 to code 5
with dcoc high was 2.527 dB at ss_cold against 2.5 (schematic channel, scratch
run), 2.239 dB with dcoc low. Stage 1 alone lost 1.0 dB at setting 0 and
0.35 dB at setting 5.

Cause
-----

The pair runs within about 0.1 V of its Vdsat at most corners, where the
devices' output resistance at L = 0.13 um is about 2 kohm and loads the
290 ohm outputs. The loss depends on how far the pair is steered, so it is
not the same at each setting, and the steps move with it. Less standing
current (0.6 mA) made it worse, 2.592 dB on stage 1 alone against 2.528.

Fix
---

The pair went to L = 0.18 um at 132 um (replica 22 um), which keeps its Vdsat
and raises its output resistance. Stage 1's step from setting 4 to 5 at
ss_cold fell to 2.463 dB on stage 1 alone, and the channel's to 2.462 dB.
L = 0.26 um gained only 0.016 dB more for another 5% of stage 1's bandwidth.

Phase margin at sf, cold and 1.32 V
===================================

Failure
-------

At the crossing sf_cold_high_rbcb the phase margin at setting 5 was 58.5
degrees against 60, where the sign-off corners gave 76.6 or more (make
crossings with CROSSING_BENCHES=dcoc on a6d3d65), and at tt_cold_high_rbcb and
fs_cold_high_rbcb the transient from dcoc rising stopped with a time step too
small.

Cause
-----

The integrator's output passed to the gate filter through a lone nmos switch.
With slow nmos at -40 C its gate drive over an output near 0.9 V was small,
its Ron rose to about 100 kohm, and the gate filter's pole fell from about
3 MHz to about 0.47 MHz, close to the loop's crossover.

Fix
---

A pmos device on dcoc_off joins the nmos switch, so the switch passes every
level. The margin at sf_cold_high_rbcb is then 78.6 degrees, and both
transients finish (scratch runs of the dcoc bench at the six crossings
concerned).

Enable transient at cold corners
================================

Failure
-------

In the clean-clone CI run of 44e9cf5 the dcoc bench stopped at ff_cold with
a time step too small at the bias pin, 12 ns before dcoc rose in the enable
run, so none of its rows was measured there.

Cause
-----

The pass switch joined the sinks' gates, held at ground with dcoc low, to
the tails' line vbn_gain at once. Their charge came out of vbn_gain's
filter capacitor in one step, which the bias pin's sink followed, and the
solver could not take that step at the cold corners.

Fix
---

The sinks' gates now join vbn_gain through 100 kohm of rhigh, so the charge
flows over about 10 ns. The dcoc bench then runs at the seven sign-off corners
and at the six cold crossings where it had stopped or come close (scratch
runs).

That resistor's own noise then reached every sink of the loop unfiltered, and
the next clean-clone CI run (5ade465) read 7.76 nV/rtHz at code 15 with dcoc
high at ff_hot_bcs against 5, over the limit at six corners. A 2 pF cmim on
the sinks' gates puts its noise below 1 MHz: the noise reads 4.12 nV/rtHz at
ff_hot_bcs (scratch run at every corner). A 0.5 pF capacitor read
4.75 nV/rtHz there. The larger capacitor slows the start of the loop, so
settling after dcoc rises takes up to 9.6 us at ss_cold, and the bench's
enable run is 16 us long after the edge.

Noise with a negative offset
============================

Failure
-------

The noise bench with dcoc high, code 15 and the floating mixer at -25 mV
(inp 25 mV below inn) read 5.10 nV/rtHz at ff_hot_bcs against 5, and 4.86
at 0 mV and 4.12 at +25 mV (signoff sim noise at ff_hot_bcs on 8d6e7cc,
every drawn block extracted). At the crossing of ff, 1.32 V, 85 C and bcs
passives (ff_hot_high_rbcb) the same bench read 5.19, 5.00 and 4.30. The
rows with dcoc high ran at +25 mV alone, where the noise is least, so no row
saw it; the row dcoc_noise_negative now runs -25 mV at every corner.

Cause
-----

To take out a negative offset the integrator pulls the driven gate down,
and the resistor tail lets the pair's current grow: at ff_hot_bcs xpa goes
from 0.17 mA at +25 mV to 0.79 mA at -25 mV and its gm from 2.6 to 7.1 mS,
so what reaches its gate passes to stage 1's outputs with nearly three times
the gain. At -25 mV the largest terms were the driven gate's filter resistor
(2.51 nV/rtHz input-referred), the reference gate's (2.11) and the
integrator's pmos loads (1.16 and 1.08).

Attempt 1: a servo that holds the tail's current
------------------------------------------------

A common-gate pmos pair (2 um by 4 um, about 1.3 to 2.2 uA from long sinks)
compared the tail's common source with the replica's 70 mV node and drove
the reference gate, through 4 pF, so that the tail carried 12 times the
sink whatever the integrator asked; the gate filters went to 12.5 kohm and
4 pF. The noise at ff_hot_bcs fell to 3.98, 3.95 and 3.70 nV/rtHz at -25,
0 and +25 mV, the driven device's Vds - Vdsat there rose from 5.9 to 38 mV,
and code 15 read the same at either sign (34.69 dB at ff_cold, an earlier
sizing). But the loop's phase margin fell to 58.8 degrees at ss_cold
against 60 (dcoc bench at the seven corners). Below the servo's bandwidth
the pair is driven on both gates, which doubles the loop's gain there, and
the servo's bandwidth lay near the loop's crossover, so the doublet took
about 19 degrees.

Attempt 2: the servo slower than the loop
-----------------------------------------

The servo read a quarter of both drops, which put its bandwidth well below
the loop's crossover: the phase margin was 69.6 degrees or more. But the
doublet then settles at the servo's pace, and the supply-ramp cases left up
to 82 mV at stage 1's output 9 us after the ramp (ss_cold, setting 5,
+25 mV), where the bench reads the settled offset. A device that pulled the
reference gate to the replica's gate while the integrator's output stood
high left 74 mV in the same case, and at ss_cold the broken-loop operating
point did not converge with it. Half of the drop gave 63.4 degrees at the
crossing sf_cold_rwcw and 12 us of settling at ss_cold (scratch runs of the
dcoc bench's circuit).

Attempt 3: a fully differential integrator
------------------------------------------

An integrator with two outputs drives the two gates in antiphase, so its
action leaves the pair's sum alone and no doublet forms; the servo then sets
the outputs' common mode through a mirror into the output stage's sinks. In
scratch operating points at ff_hot_bcs and ss_cold the tail ran anywhere
from 0.42 to 1.38 mA: the common-mode loop's gain was about 1, because the
output stage's sinks and sources mismatch by more over the corners than a
mirror from a 2 uA servo moves. A common-mode loop with enough gain crosses
above 1 MHz with both gate filters inside it. It was not taken further in
this revision.

Fix
---

Both gate filters keep their pole near 3 MHz with 12.5 kohm and 4 pF instead
of 25 kohm and 2 pF. Above the pole a filter resistor's noise on its gate is
its noise current into the capacitor, so it falls by the square root of two.
The noise at code 15 with dcoc high then reads 4.47, 4.27 and 3.70 nV/rtHz
at -25, 0 and +25 mV at ff_hot_bcs, and 4.58, 4.41 and 3.84 at
ff_hot_high_rbcb (signoff sim noise, every drawn block extracted). The loop's
rows barely move, since the pole stays where it was: the phase margin is
77.2 degrees or more and settling takes at most 6.4 us from the supply ramp
and 10.4 us from dcoc rising (ss_cold). The pair's current still grows with
a negative offset, so the gain with dcoc high still depends on the sign of
the mixer's offset; a pair that steers a fixed current needs the fully
differential integrator of attempt 3.
