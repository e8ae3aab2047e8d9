# ImprovedFlatBandPGA

ImprovedFlatBandPGA is one channel of the I/Q baseband of a 60 GHz receiver on
IHP SG13G2. It amplifies the differential output of a passive mixer by 0 to
30 dB in 2 dB steps, set by a 4-bit static code, and drives an external 50 ohm
load on each side. Gain is stepped only by switching rppd segments between the
sources of each gain stage, whose loads and output nodes stay fixed, so the
bandwidth follows the load poles and not the code. A static pin, att, puts a
12 dB rppd attenuator between the input pins and the first stage, so the two
modes together cover -12 to 30 dB in 2 dB steps. Another, dcoc, runs an
offset loop around the first stage, so the input can be DC coupled to the
mixer, whose output carries up to 25 mV of offset, without the two 50 pF
blocks.

The bias pin ibias takes a current drawn out of it. The benches draw an ideal
100 uA, and every locked row is judged with it. pga_reference, a constant-gm
reference on rppd, can draw the pins of the I and Q channels instead, one
output each. It makes the current follow what holds the gain over the
corners, so in that mode the gain at code 15 spans 29.0 to 30.3 dB and at
code 0 spans -0.06 to 1.49 dB over the seven corners of the sign-off, where
the bench current lets code 15 spread from 29.6 to 38.8 dB (clean-clone CI
run of f935fc8, Table 1). It does not hold the bandwidth ratio: with
pga_reference the specification's row "the largest bandwidth across codes is
at most 1.5 times the smallest" fails at the cold corners, 1.58 at ff_cold
(911.8 MHz at code 0 against 576.6 MHz at code 12) and 1.52 at ss_cold, in
the ac bench's ibench=0 runs of that CI run, which no row reads. So the
specification's rows are met with the bench current alone.

```
 inp ─┬─►[ ATT ]──►[ S1 ]──►[ C1 ]──►[ S2 ]──►[ C2 ]──►[ S3 ]──►[ C3 ]──►[ OUT ]──► outp
 inn ─┘     ▲         ▲                  ▲                  ▲                 │      outn
            │ switch  │ t1..t5           │ t6..t10          │ t11..t15        │
 att ──────►[                        DEC                    ]                 │
 code[3:0]─►[                                               ]                 │
 ibias ───►[ BIAS ] vbn_gain, vcm_gain (ATT, S1..S3)          vbn_out, vcm_out ┘
```

## 1 Results

The datasheet, doc/datasheet.rst, gives the channel's characteristics over
the corners, its gain code table, power, matching and image rejection, the
behavioural model, the decoder, the bias reference, the drawn blocks and the
open items, with its figures in doc/figures/.

Table 1 is signoff's results table (spec/table.md) of the channel from the
clean-clone `.ci/run` of revision f935fc8 on this machine. The five blocks of
the signal path (pga_attenuator, stage 1, pga_stage as S2 and S3, pga_output
and the three pga_coupling instances) are simulated as extracted from their
drawn layouts, capacitance only, in every row at every corner. pga_bias, pga_reference and
the decoder are schematics, which is why signoff's status column says "on the
schematic". The Where column gives the corner of the worst value, and
ibench=0 marks a run with pga_reference on the bias pin. The corners are tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C, passives wcs), ss_cold (1.08 V, -40 C,
passives wcs) and ff_cold (1.32 V, -40 C, passives bcs) from the
specification, and three of the project's own at 1.08 V and 85 C:
ss_hot_res_bcs (slow MOS, res bcs), ff_hot_low (fast MOS, passives wcs) and
ff_hot_bcs (fast MOS, passives bcs). The model rows compare the Verilog-A
model with the transistor channel at code 15, and the logic rows come from the
decoder's Icarus testbench and its OpenROAD flow. The HD3 rows with
pga_reference are drawn at ss_cold alone (section 2), att=1 marks the
rows with the input attenuator's 12 dB in, and dcoc=1 the rows with the offset
loop running and the mixer DC coupled with 25 mV of offset (offset=-25m where
the mixer's offset is negative).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at code 15 and 10 MHz, stage-1 input to the voltage across the load | at least 28 | 29.603 | dB | ff_hot_bcs | 29.603 | 38.811 | met on the schematic |
| smallest of the 15 steps at 10 MHz; positive, so the gain is monotonic | at least 1.5 | 1.7076 | dB | ff_hot_bcs | 1.7076 | 2.0396 | met on the schematic |
| largest of the 15 steps at 10 MHz | at most 2.5 | 2.3082 | dB | ss_cold | 1.9484 | 2.3082 | met on the schematic |
| smallest upper -3 dB frequency over the 16 codes, against the 10 MHz gain | at least 450 | 503.15 | MHz | ff_hot_low | 503.15 | 619.42 | met on the schematic |
| largest over smallest upper -3 dB frequency across the 16 codes | at most 1.5 | 1.365 |  | ss_cold | 1.2279 | 1.365 | met on the schematic |
| largest lower -3 dB frequency over the 16 codes, set by the interstage couplings | at most 2 | 1.3059 | MHz | ff_hot_bcs | 0.50533 | 1.3059 | met on the schematic |
| bandwidth_stretch | at least 700 | 503.15 | MHz | ff_hot_low | 503.15 | 619.42 | missed on the schematic (stretch) |
| input-referred at 10 MHz and code 15, source noise excluded (.noise) | at most 5 | 2.5071 | nV/rtHz | ff_hot_bcs | 1.81 | 2.5071 | met on the schematic |
| noise_stretch | at most 3.5 | 2.5071 | nV/rtHz | ff_hot_bcs | 1.81 | 2.5071 | met on the schematic (stretch) |
| code 0, 20 MHz tone, 200 mVppd across the load | at most -40 | -49.72 | dBc | ff_hot_low | -56.048 | -49.72 | met on the schematic |
| code 15, 20 MHz tone, 200 mVppd across the load | at most -40 | -50.39 | dBc | ff_hot_low | -54.186 | -50.39 | met on the schematic |
| standard deviation of the untrimmed gain difference between two channels at code 15 | at most 0.15 | 0.11559 | dB | ff_cold, sigma of 30 samples | 0.082912 | 0.11559 | met on the schematic |
| one channel from vdd, the bench current included | at most 40 | 39.259 | mW | tt | 39.259 | 39.259 | met on the schematic |
| transient from supply ramp, decoder and bias included, code 15, 10 MHz tone | at least 28 | 34.336 | dB | tt | 34.336 | 34.336 | met on the schematic |
| transient from supply ramp, decoder and bias included, code 15, 10 MHz tone | at least 28 | 29.591 | dB | ff_hot_bcs | 29.591 | 38.826 | met on the schematic |
| Verilog-A model against the transistors at code 15, parameters from the same corner | at most 0.5 | 0.057155 | dB | ff_hot_bcs | 0.0074166 | 0.057155 | met on the schematic |
| mismatches of the self-checking bench against its reference model, every code and code change | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs left unknown after power-up with any code, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_slack_slow | at least 0 | 1.5982 | ns | tt | 1.5982 | 1.5982 | met |
| logic_slack_fast | at least 0 | 2.433 | ns | tt | 2.433 | 2.433 | met |
| logic_route | at most 0 | 0 |  | tt | 0 | 0 | met |
| code 0, 20 MHz tone, 200 mVppd across the load, with pga_reference | at most -40 | -43.712 | dBc | ss_cold ibench=0 | -43.712 | -43.712 | met on the schematic |
| code 15, 20 MHz tone, 200 mVppd across the load, with pga_reference | at most -40 | -42.918 | dBc | ss_cold ibench=0 | -42.918 | -42.918 | met on the schematic |
| code 0, 20 MHz tone, 200 mVppd across the load, dcoc high with 25 mV of input offset | at most -40 | -50.611 | dBc | ff_hot_low dcoc=1 | -50.611 | -50.611 | met on the schematic |
| code 15, 20 MHz tone, 200 mVppd across the load, dcoc high with 25 mV of input offset | at most -40 | -50.402 | dBc | ff_hot_low dcoc=1 | -50.402 | -50.402 | met on the schematic |
| code 0, 20 MHz tone, 200 mVppd across the load, dcoc high with 25 mV of input offset, with pga_reference | at most -40 | -42.78 | dBc | ss_cold dcoc=1 ibench=0 | -42.78 | -42.78 | met on the schematic |
| code 15, 20 MHz tone, 200 mVppd across the load, dcoc high with 25 mV of input offset, with pga_reference | at most -40 | -42.924 | dBc | ss_cold dcoc=1 ibench=0 | -42.924 | -42.924 | met on the schematic |
| code 0 with att high, 20 MHz tone, 200 mVppd across the load (about 800 mVppd at the pins) | at most -40 | -49.719 | dBc | ff_hot_low att=1 | -56.061 | -49.719 | met on the schematic |
| one channel from vdd with the whole of pga_reference | at most 35 | 29.021 | mW | tt ibench=0 | 29.021 | 29.021 | met on the schematic |
| gain at code 15 and 10 MHz with pga_reference, one 2 dB window over every corner | at least 28.5, at most 30.5 | 30.261 | dB | tt ibench=0 | 28.999 | 30.261 | met on the schematic |
| gain at code 0 and 10 MHz with pga_reference, one 2 dB window over every corner | at least -0.25, at most 1.75 | -0.061126 | dB | ff_cold ibench=0 | -0.061126 | 1.4869 | met on the schematic |
| smallest of the 15 steps at 10 MHz with pga_reference | at least 1.5 | 1.6844 | dB | ff_hot_bcs ibench=0 | 1.6844 | 1.7596 | met on the schematic |
| largest of the 15 steps at 10 MHz with pga_reference | at most 2.5 | 2.2323 | dB | ff_cold ibench=0 | 1.9716 | 2.2323 | met on the schematic |
| smallest upper -3 dB frequency over the 16 codes with pga_reference | at least 450 | 506.98 | MHz | ff_hot_low ibench=0 | 506.98 | 622.11 | met on the schematic |
| input-referred noise at code 15 and 10 MHz with pga_reference making noise, source excluded | at most 5 | 2.5919 | nV/rtHz | ss_hot ibench=0 | 1.9887 | 2.5919 | met on the schematic |
| largest departure of the reference's output current over 0.25 to 0.70 V on the pin, against 0.45 V | at most 1 | 0.6764 | % | ss_hot | 0.46879 | 0.6764 | met on the schematic |
| standard deviation of the difference between the reference's I and Q output currents | at most 0.5 | 0.38643 | % | ss_cold, sigma of 30 samples | 0.23297 | 0.38643 | met on the schematic |
| pga_bias's tail reference current settled after a 20 us supply ramp on pga_reference and pga_bias alone | at least 1.5, at most 4.5 | 4.2551 | mA | ff_hot_bcs | 2.2235 | 4.2551 | met on the schematic |
| smallest loss of att high against att low over the 16 codes at 10 MHz | at least 11.5 | 11.878 | dB | ss_hot_res_bcs att=1 | 11.878 | 12.238 | met on the schematic |
| largest loss of att high against att low over the 16 codes at 10 MHz | at most 12.5 | 12.238 | dB | ff_cold att=1 | 11.879 | 12.238 | met on the schematic |
| smallest of the 15 steps at 10 MHz with att high; positive, so the gain is monotonic | at least 1.5 | 1.7076 | dB | ff_hot_bcs att=1 | 1.7076 | 2.0396 | met on the schematic |
| largest of the 15 steps at 10 MHz with att high | at most 2.5 | 2.3081 | dB | ss_cold att=1 | 1.9484 | 2.3081 | met on the schematic |
| smallest upper -3 dB frequency over the 16 codes with att high, against the 10 MHz gain | at least 450 | 481.83 | MHz | ss_cold att=1 | 481.83 | 598.6 | met on the schematic |
| largest lower -3 dB frequency over the 16 codes with dcoc high, set by the loop and the couplings | at most 2 | 1.2327 | MHz | ff_hot_bcs dcoc=1 | 0.4765 | 1.2327 | met on the schematic |
| smallest upper -3 dB frequency over the 16 codes with dcoc high | at least 450 | 498.27 | MHz | ff_hot_low dcoc=1 | 498.27 | 614.44 | met on the schematic |
| smallest of the 15 steps at 10 MHz with dcoc high; positive, so the gain is monotonic | at least 1.5 | 1.7076 | dB | ff_hot_bcs dcoc=1 | 1.7076 | 2.0859 | met on the schematic |
| largest of the 15 steps at 10 MHz with dcoc high | at most 2.5 | 2.44 | dB | ss_cold dcoc=1 | 1.9674 | 2.44 | met on the schematic |
| gain at code 15 and 10 MHz with dcoc high | at least 28 | 29.49 | dB | ff_hot_bcs dcoc=1 | 29.49 | 38.588 | met on the schematic |
| input-referred noise at code 15 and 10 MHz with dcoc high, the loop's devices making noise, source excluded | at most 5 | 3.6984 | nV/rtHz | ff_hot_bcs dcoc=1 | 2.2267 | 3.6984 | met on the schematic |
| input-referred noise at code 15 and 10 MHz with dcoc high and -25 mV at the input, the loop's devices making noise, source excluded | at most 5 | 4.4714 | nV/rtHz | ff_hot_bcs dcoc=1 offset=-25m | 2.6226 | 4.4714 | met on the schematic |
| largest settled differential offset at stage 1's output with dcoc high and +25 or -25 mV at the input, settings 0 and 5 (codes 0 and 15), from a transient | at most 5 | 1.0113 | mV | ss_hot | 0.43861 | 1.0113 | met on the schematic |
| time from the start of a 1 us supply ramp until stage 1's offset stays within 5 mV, the slowest of the four offset cases | at most 20 | 6.4022 | us | ss_cold | 2.128 | 6.4022 | met on the schematic |
| time from dcoc rising until stage 1's offset stays within 5 mV, setting 5 and +25 mV | at most 20 | 10.393 | us | ss_cold | 2.0503 | 10.393 | met on the schematic |
| smaller phase margin of the loop, broken at the integrator's inputs, at stage 1's settings 0 and 5 | at least 60 | 77.233 | deg | ss_cold | 77.233 | 80.643 | met on the schematic |
| dc gain of the integrator's amplifier, from the broken-loop ac run at 10 Hz | at least 40 | 47.898 | dB | ss_hot_res_bcs | 47.898 | 52.268 | met on the schematic |
| gain at code 15 and 10 MHz with slow MOS, 85 C and res bcs | at least 28 | 31.023 | dB | ss_hot_res_bcs | 31.023 | 31.023 | met on the schematic |
| gain at code 15 and 10 MHz with fast MOS, 85 C, 1.08 V and passives bcs | at least 28 | 29.603 | dB | ff_hot_bcs | 29.603 | 29.603 | met on the schematic |
| largest error of the tail reference and the tails against their design values, from an idle transient | at most 3 | 2.3776 | % | ff_hot_bcs | 0.10416 | 2.3776 | met on the schematic |
| code 0, 20 MHz tone, 200 mVppd across the load, ff at 85 C and 1.08 V | at most -40 | -49.72 | dBc | ff_hot_low | -49.72 | -49.72 | met on the schematic |
| code 15, 20 MHz tone, 200 mVppd across the load, ff at 85 C and 1.08 V | at most -40 | -50.39 | dBc | ff_hot_low | -50.39 | -50.39 | met on the schematic |
| Verilog-A model against the transistors, HD3 at code 15, 20 MHz and 200 mVppd across the load, compression fitted at the same corner | at most 2 | 0.15821 | dB | ff_cold | 0.018199 | 0.15821 | met on the schematic |
| violations of the platform's KLayout DRC deck in the decoder's final GDS, density rules left to the chip | at most 0 | 0 |  | tt | 0 | 0 | met |

Table 2 sets every row at tt on the schematic, with the estimated wire loads
gone, against the same row with the signal path extracted, so that the
layout's cost can be read. The schematic column is `signoff sim
signoff/pga.toml ac attenuation noise hd3 hd3_att powerup bias reference
startup mismatch model model_hd3 --corner tt --schematic` on revision
23020a2; the extracted column is the clean-clone CI run of 50c5a05 at tt,
before the offset loop and the wider tail reference, and neither column was
redrawn since.

| Row at tt | Schematic | Extracted | Extracted less schematic | Unit |
|---|---|---|---|---|
| gain_top | 34.78 | 34.37 | -0.4118 | dB |
| step_min | 1.935 | 1.919 | -0.01576 | dB |
| step_max | 2.092 | 2.085 | -0.00675 | dB |
| bandwidth | 689 | 577.6 | -111.5 | MHz |
| bandwidth_ratio | 1.476 | 1.297 | -0.1789 |  |
| lower_corner | 0.8057 | 0.7934 | -0.01233 | MHz |
| bandwidth_stretch | 689 | 577.6 | -111.5 | MHz |
| noise | 2.133 | 2.132 | -0.0006228 | nV/rtHz |
| noise_stretch | 2.133 | 2.132 | -0.0006228 | nV/rtHz |
| hd3_bottom | -55.54 | -55.81 | -0.2709 | dBc |
| hd3_top | -54.02 | -54.17 | -0.1485 | dBc |
| gain_mismatch (30 samples) | 0.09316 | 0.1182 | 0.02507 | dB |
| power | 38.06 | 38.06 | 0.00105 | mW |
| function_typical | 34.76 | 34.35 | -0.4088 | dB |
| function | 34.76 | 34.35 | -0.4088 | dB |
| model_agreement | 0.01958 | 0.01972 | 0.000143 | dB |
| hd3_attenuated | -55.54 | -55.81 | -0.273 | dBc |
| power_reference | 28.17 | 28.17 | 0.00075 | mW |
| gain_top_reference | 30.7 | 30.28 | -0.4185 | dB |
| gain_bottom_reference | 1.081 | 0.7711 | -0.3096 | dB |
| step_min_reference | 1.759 | 1.744 | -0.01454 | dB |
| step_max_reference | 2.137 | 2.13 | -0.00724 | dB |
| bandwidth_reference | 714 | 574.1 | -139.9 | MHz |
| reference_pin | 0.534 | 0.534 | 0 | % |
| reference_iq_mismatch (30 samples) | 0.2812 | 0.2812 | 0 | % |
| startup | 2.508 | 2.508 | 0 | mA |
| attenuation_loss_low | 12.14 | 12.14 | 0 | dB |
| attenuation_loss_high | 12.14 | 12.14 | 0 | dB |
| attenuation_step_min | 1.935 | 1.919 | -0.01576 | dB |
| attenuation_step_max | 2.092 | 2.085 | -0.00675 | dB |
| attenuation_bandwidth | 660.3 | 553.4 | -106.9 | MHz |
| copy_accuracy | 1.638 | 1.638 | 0.0001 | % |
| model_hd3_agreement | 0.1071 | 0.1429 | 0.0358 | dB |

The drawn path costs 111 MHz of the smallest bandwidth at tt (140 MHz with
pga_reference, 107 MHz with att high) and 0.41 dB of gain at code 15: the
couplings' plates and the extracted inputs load each coupling's divider more
than the bare schematic does. The attenuator's loss is the same to 0.0001 dB
either way. The bandwidth ratio at tt is lower extracted (1.30) than on the
schematic (1.48); no run was made to separate its causes. With the same 30
seeds, the gain mismatch at tt is 0.093 dB on the schematic and 0.118 dB
extracted.

Table 3 gives the rows of each drawn block on its own (signoff/BLOCK.toml),
from the same CI run. DRC is clean and LVS matches for every block, no part
of N+Activ outside NWell lies more than 20 um from a substrate tie (LU.b,
checked part by part by layout/latchup.py; 16.5 um at most, in stage 1), and
the planted layout faults of stage 1 and pga_output are each caught by LVS.

| Block and row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pga_stage1  smallest upper -3 dB frequency of stage 1 over its six settings, from the mixer model to its output loaded by the coupling and the next stage | at least 450 | 1819.4 | MHz | ss_cold | 1819.4 | 2017.5 | met |
| pga_stage  smallest upper -3 dB frequency of the stage as S3 over its six settings, from its gates to its output loaded by the coupling and pga_output | at least 500 | 582.18 | MHz | ss_cold | 582.18 | 735.93 | met |
| pga_output  gain at 10 MHz from an ideal source through a coupling to 50 ohm a side | at least 0.2, at most 2 | 1.9778 | dB | ss_cold | 1.1149 | 1.9778 | met |
| pga_output  upper -3 dB frequency against the 10 MHz gain, 50 ohm a side | at least 4500 | 24218 | MHz | ss_cold | 24218 | 27896 | met |
| pga_coupling  lower -3 dB frequency of one coupling into the output stage's input | at most 1 | 0.48617 | MHz | ff_cold | 0.24497 | 0.48617 | met |
| pga_attenuator  loss at 10 MHz with att high, ideal drive at vcm, into stage 1 at its top setting | at least 11.5, at most 12.5 | 12.239 | dB | ff_cold | 12.045 | 12.239 | met |

The verdicts were SIGNOFF PASS for the channel and for each of the five
drawn blocks. Every row is met, and the only missed row is the stretch row
bandwidth_stretch. The six planted faults of the channel (step_min,
model_agreement, logic_bench, startup, attenuation_loss_low and dcoc_offset)
and the layout faults of stage 1 and pga_output (lvs) were each caught. The blocks
cover 2182 um2 (pga_attenuator), 5210 um2 (stage 1), 5239 um2 (pga_stage),
13723 um2 (pga_output) and 8241 um2 (pga_coupling), their substrate rings
included, with 323, 536, 559, 1333 and 85 fF of extracted wiring, and the signal
path extracts to 1005 MOS fingers (100 in the attenuator, 189 in stage 1, 194
in each of S2 and S3 and 328 in the output stage) where stage 1 alone had 726
at 2 um fingers.

Table 4 gives the wall time of each bench run of the channel in that run, by
corner, each run taking one core, from the run folders' file times. The
`.ci/run` took 37.9 minutes on 8 cores: 22.4 minutes for the channel's
benches over seven corners and the mismatch samples, 10.6 minutes for its
planted faults, which signoff runs side by side on a share of the cores
each, and 4.9 minutes to install, build, run the 769 unit tests, check
latch-up, extract the cells and sign off the five block configurations. The
benches took 174.3 core-minutes and the faults 57.5 (attenuation bench 19.9,
dcoc bench 13.5, model bench 12.9, ac bench 10.6, startup and logic 0.6),
about 232 core-minutes in all. That is over the 200 that a 2-core machine
fits in CI's 120 minutes and over the 30 minutes aimed at on 8 cores, and
signoff/pending lists it. The clean-clone run of 64fd1fd, whose benches were
the same, took 19.0 minutes and about 111 core-minutes on this machine. In
this run every bench took about twice as long, the decoder's OpenROAD flow
too (1.6 minutes against 0.7), which no change since touched, and the bias
bench at tt alone on the idle machine after the run took 0.3 minutes against
0.2 in the run of 64fd1fd: the machine ran slower on the day, and no run has
yet shown which of the two timings a 2-core machine would see.

| Bench | tt | ss_hot | ss_cold | ff_cold | ss_hot_res_bcs | ff_hot_low | ff_hot_bcs | Sum (min) |
|---|---|---|---|---|---|---|---|---|
| ac | 1.4 | 0.8 | 1.4 | 1.0 | 0.8 | 0.5 | 0.5 | 6.5 |
| ac dcoc | 2.9 | 1.2 | 2.2 | 1.9 | 1.4 | 0.8 | 0.7 | 11.2 |
| ac ref | 1.7 | 1.6 | 2.3 | 2.1 | 1.3 | 1.7 | 1.4 | 12.1 |
| attenuation | 2.7 | 1.7 | 2.6 | 2.0 | 1.7 | 1.2 | 1.1 | 12.9 |
| bias | 0.4 | 0.3 | 0.4 | 0.4 | 0.3 | 0.3 | 0.4 | 2.4 |
| dcoc | 1.1 | 1.3 | 1.3 | 1.1 | 1.0 | 1.1 | 1.0 | 7.9 |
| flow | 1.6 |  |  |  |  |  |  | 1.6 |
| hd3 | 2.4 | 2.4 | 2.4 | 2.3 | 2.2 | 2.3 | 2.5 | 16.6 |
| hd3 dcoc |  |  |  |  |  | 2.6 |  | 2.6 |
| hd3 dcoc ref |  |  | 2.8 |  |  |  |  | 2.8 |
| hd3 ref |  |  | 3.9 |  |  |  |  | 3.9 |
| hd3_att | 1.3 | 1.2 | 1.1 | 1.1 | 1.2 | 1.1 | 1.6 | 8.6 |
| logic | 0.0 |  |  |  |  |  |  | 0.0 |
| mismatch | 10.1 | 7.6 | 8.7 | 7.7 |  |  |  | 34.1 |
| model | 1.1 | 1.1 | 1.5 | 1.3 | 1.0 | 1.1 | 1.0 | 8.1 |
| model_hd3 | 1.7 | 1.7 | 1.9 | 1.8 | 1.6 | 1.7 | 1.5 | 11.9 |
| noise | 0.6 | 0.4 | 0.6 | 0.5 | 0.4 | 0.5 | 0.5 | 3.4 |
| noise dcoc | 1.1 | 0.4 | 1.1 | 0.9 | 0.4 | 0.8 | 0.7 | 5.4 |
| noise dcoc -25 mV | 1.0 | 0.7 | 0.8 | 1.0 | 0.6 | 0.8 | 0.7 | 5.5 |
| noise ref | 0.6 | 0.6 | 0.9 | 0.6 | 0.4 | 0.5 | 0.5 | 4.1 |
| powerup | 1.3 | 1.2 | 1.3 | 1.3 | 1.2 | 1.2 | 1.2 | 8.7 |
| powerup ref | 1.5 |  |  |  |  |  |  | 1.5 |
| reference | 0.4 | 0.4 | 0.4 | 0.4 | 0.0 | 0.0 | 0.0 | 1.8 |
| startup | 0.0 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.4 |

The crossed corners, the 200-sample mismatch record and the model's sweep over
codes and corners are pages in doc/ (crossings.rst, mismatch_200.rst and
model_sweep.rst). The crossings were run once outside CI on revision 23020a2
with every drawn block extracted, the attenuator included, for the channel
and each block's configuration. Every locked row holds at every crossing, and
so does every att-high row (loss 11.98 to 12.23 dB, smallest bandwidth
489.9 MHz). The smallest Vds - Vdsat of any pair or tail is 14.6 mV
(tt_hot_rbcb, with pga_reference), and 15.2 mV there with the bench current
in either att state. With pga_reference the gain leaves its windows at six of the
twelve crossings, by up to 0.38 dB at code 0 (ss_cold_rbcb) and 0.035 dB at
code 15 (tt_hot_rbcb), and signoff/pending lists it. A second make on
revision 554de90 ran the reference's rows at 28 crossings of 1.32 V and of
sf and fs transistors: the windows miss at sixteen of them, by up to 1.56 dB
at code 15 (ff_hot_high_rwcw) and 0.50 dB at code 0 (fs_cold_rbcb), while the
locked 28 dB row holds at each, and each miss is listed. A third, on fa6d388,
ran the offset loop's bench at all 39 crossings that are not sign-off
corners, and on 64fd1fd the same bench ran again at those 40 crossings with
signoff sim outside the make, so the page does not hold that run: every row
of the loop holds, and the driven device of the correction pair runs up to
8.0 mV into triode at three crossings of 85 C, 1.32 V and bcs passives,
which is listed too (datasheet, section 11). The 200-sample record, made on
23020a2 before the tail reference was widened, gives a gain mismatch sigma of
0.109 dB at tt and 0.136 dB at ff_cold.

## 2 Use

The main job runs every bench at the typical corner and prints the results
table:

    make typical

It runs every row at tt, including the rows named for another corner
(gain_top_crossed, hd3_top_fast_hot and the like), so its table marks those
as met or missed at tt. Only the whole sign-off (`make test`) judges them at
their own corners.

The tests run the unit tests of the measurement code and the decoder netlist,
draw the five blocks of the signal path, check the kit's latch-up rule LU.b
for every part of their N+Activ (layout/latchup.py: the kit's KLayout deck,
which the sign-off runs, judges each N+Activ shape as a whole), then run the
whole sign-off of the channel (signoff/pga.toml) and of each drawn block on
its own (signoff/pga_stage1.toml, pga_stage.toml, pga_output.toml,
pga_coupling.toml and pga_attenuator.toml) over every corner, mismatch and
planted fault:

    make test

The benches ac, hd3 and powerup take the deck parameter ibench, the bench
current (100u by default). With ibench = 0 the pin is drawn by pga_reference
instead, whose Q output feeds a second pga_bias on its own supply, and the
rows named *_reference (signoff/pga.toml) judge the channel in that mode.
`signoff sim signoff/pga.toml ac --corner tt --at ibench=0` runs one of them.
The benches reference and startup judge pga_reference alone: its output
current over 0.25 to 0.70 V on the pin with the margins of its devices, the
spread of its I and Q outputs over mismatch samples, and the tail reference
current that pga_bias settles to after a 20 us supply ramp.

The benches ac and hd3 also take the deck parameter att (0 by default). The
bench attenuation runs the ac deck with att = 1: at every code it sweeps the
upper band with att high and reads the gain with att low at 10 MHz, and its
post script prints the loss of every code against att low, the att-high
steps and bandwidth. The bench hd3_att runs the hd3 deck with att = 1 at
code 0 alone. The rows named attenuation_* and hd3_attenuated judge them at
every corner. The ac deck steps the code and att pins by altering their
sources and starts its operating point from the channel's bias levels in
benches/nodeset.inc, and the ac and mismatch decks solve with KLU, which
together made the ac bench about four times faster than in the run of
7ad784b. The transients keep the default solver: KLU stalled the att-high
hd3 run at ss_cold.

The benches ac, noise and hd3 take the deck parameter dcoc (0 by default).
With dcoc = 1 the offset loop around stage 1 runs, and the mixer model is
dc-coupled: it floats, with 25 mV of differential offset in series and no
50 pF blocks, so its common mode is stage 1's gate bias. The rows named
dcoc_* and hd3_*_dcoc* judge the channel in that mode. The bench dcoc judges
the loop on stage 1 alone, with C1 and S2 as its load, pga_bias and
pga_dcoc: the settled offset and settling time from a supply ramp with
+25 mV and -25 mV at settings 0 and 5, the settling time from dcoc rising,
and the phase margin and the amplifier's gain from the loop broken at the
integrator's inputs. The noise bench also takes ibench, and the row
noise_reference judges the noise with pga_reference on the pin.

CI runs every row at every corner of the configuration, except the HD3 rows
with pga_reference, which it draws at ss_cold alone, where the reference
gives its least current and the output stage is least linear. The sign-off
run of fff7f17, before the wider fingers and the drawn path, drew every
corner and gave -44.3 dBc at ss_cold, -48.7 dBc at ff_cold and -50.5 dBc or
better elsewhere; the crossed corners record it at every crossing of today's
design. The hd3 bench reads four whole cycles after two of settling,
recorded on a 200 ps grid from solver steps of up to 500 ps, which read HD3
within 0.02 dB of 200 ps steps at ff_hot_low with dcoc high in both bias
modes (scratch runs of this revision's design). The powerup bench records at
1 ns from solver steps of up to 5 ns, within 0.001 dB of the gain and
0.001 mW of the power that 1 ns steps gave at tt in both bias modes. Eight cycles, as in the run of fff7f17, gave the same HD3
within 0.002 dB at tt and ss_cold in both modes.

`.ci/run` installs what the project uses and runs `make test`. The device table
in doc/ that the stages are sized from is rebuilt by `make device-table`.
`make layout`, which both other jobs call first, draws pga_attenuator, stage
1, pga_stage (S2 and S3), pga_output and pga_coupling into
build/layout/BLOCK.gds and their pictures into doc/BLOCK_layout.png. The drawing steps that the block scripts
share are in layout/primitives.py, and the floorplan of the two gain stages
in layout/gain_stage.py.

Extraction renames every finger of a drawn block, so no bench probes a device
of the signal path by name. The hd3 and bias benches include
benches/fingers.inc, which puts one shadow finger of every pair and tail on
voltage copies of its labelled nets. A shadow finger draws nothing from the
channel, so its Vdsat and current are those of one finger of the drawn block:
the hd3 bench prints the smallest Vds - Vdsat of every pair and tail at both
codes from them, and the bias bench every tail's current.

Two records are made outside CI, each into a generated page in doc/.
`make mismatch-200` draws 200 seeded mismatch samples at tt and at
MISMATCH_WORST (ff_cold by default) and writes the sigma of the gain difference
with its 90% chi-square interval to doc/mismatch_200.rst. `make crossings` runs
the benches of CROSSING_BENCHES (ac and hd3 by default) once at each crossed
corner of benches/crossings.toml. It writes to doc/crossings.rst the locked
rows, the project rows that apply at every corner without samples, and the
smallest Vds - Vdsat margin of every run. A row with an at table (ibench = 0
puts pga_reference on the bias pin) is given in a mode of its own, and
CROSSING_MODES (for example ac:ibench=0) holds a bench to that mode alone. A
crossing whose settings are already a corner of the configuration is not run
again. Earlier runs stay in build/crossings and on the page with the make
command and revision that made each, and a make replaces one only when it runs
every bench of that run again in the same mode. A row whose bench or mode no
recorded run has made at a crossing is given as not run there, and the
revision is followed by any file that the runs read and that had uncommitted
changes. The make variables of both targets are the ?= settings at the top of
mismatch.mk and crossings.mk.
Both pages were made with every drawn block extracted, the attenuator
included, because the extracted couplings move the 10 MHz gain by about
0.4 dB, which the windows with pga_reference feel.

The Verilog-A model is compiled by `make model`, which `make test` calls. It
takes att, and writes the attenuator as its divider of Rs, the shunt and the
bypass. It takes dcoc too, and with dcoc high passes stage 1's output to
stage 2 through a first-order high-pass at the loop's corner, with the loss
at 10 MHz that the loop's pair adds, both fitted at settings 0 and 5 from a
deck of stage 1, C1 and S2, pga_bias and pga_dcoc with the floating mixer
(benches/model/loop.sp). Two command benches of the sign-off fit it at each corner to block
simulations of the attenuator, the three gain stages and the output stage.
The bench model runs it and the transistor channel at code 15 in ac and noise
(row model_agreement), and with att high at codes 0 and 15. The bench
model_hd3 fits the limits of S3 and the output stage from their blocks' HD3
at 20 MHz as well and runs both in a 20 MHz transient (row
model_hd3_agreement). They are apart so that the planted coupling fault,
aimed at model_agreement, reruns no transient. The block fits solve on KLU
except around .noise, step their sources by altering them, run each analysis
only for the blocks whose fit uses it and read the idle currents from a dc
sweep, which halved both benches' time at tt (147 to 72 s and 204 to 98 s of
one core) with every fitted figure within 1e-6 of its earlier value. `make model-sweep` runs the
model bench at the four locked corners, runs the model at every code in both
att and dcoc states, draws 30 mismatch samples of the ac bench at tt and
ff_cold, and writes the gain tables, the loop's fit and the image-rejection
estimate to doc/model_sweep.rst. The mismatch samples are kept until `make
model-clean`, and those behind the page of 40b5676 were drawn on the
schematic of that revision. `make model-hd3` writes the HD3 of the model fitted at
tt against output level (build/model/hd3_sweep.csv) from the model card of
the model_hd3 bench in RUN.

The decoder's testbench runs by `make -s logic` over all 64 states of code,
att and dcoc, and every change between two of them, and prints failures and
unknown_outputs. `flow/run` takes the decoder through the stock OpenROAD
flow in build/flow, with each code pin and att driven by sg13g2_buf_1, each
tap loaded by its switch gate and the two attenuator lines by theirs (0.58 pF
on att_shunt_n and 0.98 pF on att_bypass_n), each with a wire allowance. It prints the slack at the
slow and fast corners, the routing violations and the violations of the
platform's KLayout DRC deck on the final GDS. That deck runs without its
density rules, which belong to the whole chip. The testbench and the flow are
command benches of the sign-off.

The figures of the datasheet (doc/figures/) and its generated tables
(doc/datasheet_tables.rst) are made from one whole sign-off run:

    make plots RUN=build/signoff/pga RUN_NAME="CI run of <commit>"

RUN is the run folder (build/signoff/pga by default). RUN_NAME is the label
that every figure and the tables carry, and by default it is taken from the
run's report.json and folder. The noise figure reads the spectrum that the
noise bench writes from 100 kHz to 1 GHz (noise_spectrum.txt in each corner's
folder), and NOISE_RUN can point it at another run of that bench. MODEL_HD3
names the Verilog-A model's HD3 sweep, a CSV file with the columns code,
out_mvppd and hd3_dbc (build/model/hd3_sweep.csv by default), which the target
makes first with `make model-hd3` from the same run. The target
installs matplotlib with pip. No figure is written unless every input of every
figure reads cleanly.

The bench current and pga_reference on the ibias pin are kept apart. The
tables and figures of the bench current read the run folders named by the
corner alone (spec/ac/tt). Those of pga_reference read the folders of the runs
with ibench = 0 (spec/ac/tt_ibench_0, or tt_ibench_0.0 after `--at
ibench=0`), which must stand at the same corners, and take i_out_ua from the
reference bench's run.log and tail_ref_ma from the startup bench's run.log.
Each table in doc/datasheet_tables.rst follows its own marker comment, so that
the datasheet can include it alone.

## 3 Tools

The project needs the sign-off command `signoff`, which judges the benches
against the locked limits in signoff/pga.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item stands in signoff/pending with its reason.

Table 5 lists the other tools that the build and the benches call.

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| OpenVAF | the Verilog-A model, compiled to OSDI by `make model` |
| Yosys with read_slang | decoder synthesis to sg13g2_stdcell |
| Icarus Verilog 13 | the decoder's testbench on the RTL and the gate-level netlist |
| OpenROAD-flow-scripts under FLOW_HOME, platform ihp-sg13g2 | the decoder's place and route, slack and routing check |
| Python 3.11 with numpy, pytest and the klayout module | measurement code, unit tests and the latch-up check |
| matplotlib, installed by `make plots` | datasheet figures |
| KLayout 0.30 with the kit's PCells (library SG13_dev) | the drawn blocks and their pictures, the decoder's DRC |
| IHP SG13G2 kit under PDK_ROOT | device models, standard cells and PCells |

## 4 Contents

Table 6 gives the folders of the project.

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level pga_channel |
| rtl/, synth/ | the gain decoder in SystemVerilog and its synthesis to a SPICE and a Verilog netlist |
| flow/ | the decoder through the stock OpenROAD flow: script, configuration and SDC |
| model/ | the Verilog-A model of the channel and its make fragment |
| layout/ | the five drawn blocks, one klayout.db script each, with their shared drawing steps, the gain stages' floorplan, the latch-up check and the make fragment |
| benches/ | ngspice decks: ac (also run with att high as the bench attenuation), noise, hd3, bias, mismatch, powerup, reference, startup, the drawn blocks' attenuator, stage1, stage, output and coupling, the shadow fingers (fingers.inc), the operating-point guesses (nodeset.inc), the device sweep and the list of crossed corners; benches/model/ holds the model bench's decks and benches/logic/ the decoder's testbench |
| measure/ | measurement code run by the benches' post scripts, the model fit and the image-rejection estimate |
| plots/ | datasheet figures and tables from a sign-off run |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet with its figures and generated tables, device table, bias network, design review table, crossed-corner, mismatch and model records, block pictures and design notes |
