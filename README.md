# ImprovedFlatBandPGA

ImprovedFlatBandPGA is one channel of the I/Q baseband of a 60 GHz receiver on
IHP SG13G2. It amplifies the differential output of a passive mixer by 0 to
30 dB in 2 dB steps, set by a 4-bit static code, and drives an external 50 ohm
load on each side. Gain is stepped only by switching rppd segments between the
sources of each gain stage, whose loads and output nodes stay fixed, so the
bandwidth follows the load poles and not the code.

```
 inp ─┬─►[ S1 ]──►[ C1 ]──►[ S2 ]──►[ C2 ]──►[ S3 ]──►[ C3 ]──►[ OUT ]──► outp
 inn ─┘    ▲                  ▲                  ▲                 │      outn
 code[3:0]─►[ DEC ] t1..t5 ───┘ t6..t10 ─────────┘ t11..t15        │
 ibias ───►[ BIAS ] vbn_gain, vcm_gain (S1..S3)   vbn_out, vcm_out ┘
```

## 1 Results

Table 1 is signoff's results table (spec/table.md) from the whole
`signoff run signoff/pga.toml` that `.ci/run` made in a fresh clone of revision
b62c99a. Every figure comes from the schematics, with estimated wire loads and
no extracted layout, and the Where column gives the corner of the worst value.
The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, passives wcs),
ss_cold (1.08 V, -40 C, passives wcs), ff_cold (1.32 V, -40 C, passives bcs)
and the project's own ss_hot_res_bcs (1.08 V, 85 C, slow transistors, res bcs).
Rows without a figure have no bench yet and stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at code 15 and 10 MHz, stage-1 input to the voltage across the load | at least 28 | 30.041 | dB | ss_hot_res_bcs | 30.041 | 36.975 | met on the schematic |
| smallest of the 15 steps at 10 MHz; positive, so the gain is monotonic | at least 1.5 | 1.783 | dB | ss_hot_res_bcs | 1.783 | 2.064 | met on the schematic |
| largest of the 15 steps at 10 MHz | at most 2.5 | 2.1787 | dB | ss_cold | 1.8345 | 2.1787 | met on the schematic |
| smallest upper -3 dB frequency over the 16 codes, against the 10 MHz gain | at least 450 | 514.55 | MHz | ss_cold | 514.55 | 652.23 | met on the schematic |
| largest over smallest upper -3 dB frequency across the 16 codes | at most 1.5 | 1.187 |  | ss_hot | 1.0952 | 1.187 | met on the schematic |
| largest lower -3 dB frequency over the 16 codes, set by the interstage couplings | at most 2 | 1.0861 | MHz | ss_hot_res_bcs | 0.49306 | 1.0861 | met on the schematic |
| bandwidth_stretch | at least 700 | 514.55 | MHz | ss_cold | 514.55 | 652.23 | missed on the schematic (stretch) |
| input-referred at 10 MHz and code 15, source noise excluded (.noise) | at most 5 | 2.2963 | nV/rtHz | ss_hot_res_bcs | 1.6667 | 2.2963 | met on the schematic |
| noise_stretch | at most 3.5 | 2.2963 | nV/rtHz | ss_hot_res_bcs | 1.6667 | 2.2963 | met on the schematic (stretch) |
| code 0, 20 MHz tone, 200 mVppd across the load | at most -40 | -48.835 | dBc | ss_hot | -56.494 | -48.835 | met on the schematic |
| code 15, 20 MHz tone, 200 mVppd across the load | at most -40 | -49.551 | dBc | ss_hot | -54.759 | -49.551 | met on the schematic |
| standard deviation of the untrimmed gain difference between two channels at code 15 | at most 0.15 | 0.10783 | dB | tt, sigma of 30 samples | 0.10783 | 0.10783 | met on the schematic |
| one channel from vdd, the bench current included | at most 40 | 36.231 | mW | tt | 36.231 | 36.231 | met on the schematic |
| transient from supply ramp, decoder and bias included, code 15, 10 MHz tone | at least 28 | 33.684 | dB | tt | 33.684 | 33.684 | met on the schematic |
| transient from supply ramp, decoder and bias included, code 15, 10 MHz tone | at least 28 | 30.026 | dB | ss_hot_res_bcs | 30.026 | 37.052 | met on the schematic |
| Verilog-A model against the transistors at code 15, parameters from the same corner | at most 0.5 |  | dB |  |  |  | not measured |
| mismatches of the self-checking bench against its reference model, every code and code change | at most 0 |  |  |  |  |  | not measured |
| outputs left unknown after power-up with any code, in Icarus | at most 0 |  |  |  |  |  | not measured |
| logic_slack_slow | at least 0 |  | ns |  |  |  | not measured |
| logic_slack_fast | at least 0 |  | ns |  |  |  | not measured |
| logic_route | at most 0 |  |  |  |  |  | not measured |
| gain at code 15 and 10 MHz with slow MOS, 85 C and res bcs | at least 28 | 30.041 | dB | ss_hot_res_bcs | 30.041 | 30.041 | met on the schematic |

That run took 6 minutes of wall time on 8 cores (324 s for the benches over
every corner and mismatch sample, 34 s for the planted fault), and the whole
`.ci/run` took 392 s. Its verdict was SIGNOFF OPEN.

## 2 Use

The main job runs every bench at the typical corner and prints the results
table:

    make typical

The tests run the unit tests of the measurement code and the decoder netlist,
build the stage-1 layout, then run the whole sign-off of the channel
(signoff/pga.toml) and of the drawn stage 1 (signoff/pga_stage1.toml) over
every corner, mismatch and planted fault:

    make test

`.ci/run` installs what the project uses and runs `make test`. The device table
in doc/ that the stages are sized from is rebuilt by `make device-table`. The
stage-1 layout (build/layout/pga_stage1.gds) and its picture
(doc/pga_stage1_layout.png) are made by `make layout`, which both other jobs
call first.

Two records are made outside CI, each into a generated page in doc/.
`make mismatch-200` draws 200 seeded mismatch samples at tt and at
MISMATCH_WORST (ff_cold by default) and writes the sigma of the gain difference
with its 90% chi-square interval to doc/mismatch_200.rst. `make crossings` runs
the benches of CROSSING_BENCHES (ac and hd3 by default) once at each crossed
corner of benches/crossings.toml and writes the locked rows and the smallest
Vds - Vdsat margin of every run to doc/crossings.rst. A crossing whose settings
are already a corner of the configuration is not run again. The make variables
of both targets are the ?= settings at the top of mismatch.mk and crossings.mk.
The committed pages were made with `--schematic` (MISMATCH_FLAGS and
CROSSING_FLAGS), because stage 1's extraction adds only capacitance, which
moves neither the 10 MHz gain nor the operating points, and an extracted hd3
run takes four times as long.

## 3 Tools

The project needs the sign-off command `signoff`, which judges the benches
against the locked limits in signoff/pga.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item stands in signoff/pending with its reason.

Table 2 lists the other tools that the build and the benches call.

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| Yosys with read_slang | decoder synthesis to sg13g2_stdcell |
| Python 3.11 with numpy and pytest | measurement code and unit tests |
| KLayout 0.30 with the kit's PCells (library SG13_dev) | stage 1 layout and its picture |
| IHP SG13G2 kit under PDK_ROOT | device models, standard cells and PCells |

## 4 Contents

Table 3 gives the folders of the project.

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level pga_channel |
| rtl/, synth/ | the gain decoder in SystemVerilog and its synthesis to a SPICE netlist |
| layout/ | stage 1 drawn by a klayout.db script, and its make fragment |
| benches/ | ngspice decks: ac, noise, hd3, bias, mismatch, powerup, stage1, the device sweep and the list of crossed corners |
| measure/ | measurement code run by the benches' post scripts |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | device table, bias network, design review table, crossed-corner and mismatch records, stage-1 picture and design notes |
