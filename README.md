# ImprovedFlatBandPGA

ImprovedFlatBandPGA is one channel of the I/Q baseband of a 60 GHz receiver on
IHP SG13G2. It amplifies the differential output of a passive mixer by 0 to
30 dB in 2 dB steps, set by a 4-bit static code, and drives an external 50 ohm
load on each side. Gain is stepped only by switching rppd segments between the
sources of each gain stage, whose loads and output nodes stay fixed, so the
bandwidth follows the load poles and not the code.

The bias pin ibias takes a current drawn out of it. The benches draw an ideal
100 uA, and every locked row is judged with it. pga_reference, a constant-gm
reference on rppd, can draw the pins of the I and Q channels instead, one
output each. It makes the current follow what holds the gain over the
corners, so in that mode the gain at code 15 spans 28.7 to 30.2 dB and at
code 0 spans 0.1 to 1.4 dB over the seven corners of the sign-off, where the
bench current lets code 15 spread from 28.6 to 37.3 dB (sign-off run of
fff7f17, Table 1).

```
 inp ─┬─►[ S1 ]──►[ C1 ]──►[ S2 ]──►[ C2 ]──►[ S3 ]──►[ C3 ]──►[ OUT ]──► outp
 inn ─┘    ▲                  ▲                  ▲                 │      outn
 code[3:0]─►[ DEC ] t1..t5 ───┘ t6..t10 ─────────┘ t11..t15        │
 ibias ───►[ BIAS ] vbn_gain, vcm_gain (S1..S3)   vbn_out, vcm_out ┘
```

## 1 Results

The datasheet, doc/datasheet.rst, gives the channel's characteristics over
the corners, its gain code table, power, matching and image rejection, the
stage-1 layout, the behavioural model, the decoder, the bias reference and
the open items, with its figures in doc/figures/.

Table 1 is signoff's results table (spec/table.md) from the whole
`signoff run signoff/pga.toml` of revision fff7f17 on this machine, run with
`-j 5` while other simulations shared the cores. Stage 1 is simulated as
extracted from its drawn layout (capacitance only, 855 fF of wiring) in every
row at every corner, and the other blocks, pga_reference among them, are
schematics, which is why signoff's status column says "on the schematic". The
Where column gives the corner of the worst value, and ibench=0 marks a run
with pga_reference on the bias pin. The corners are tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C, passives wcs), ss_cold (1.08 V, -40 C, passives wcs) and
ff_cold (1.32 V, -40 C, passives bcs) from the specification, and three of
the project's own at 1.08 V and 85 C: ss_hot_res_bcs (slow MOS, res bcs),
ff_hot_low (fast MOS, passives wcs) and ff_hot_bcs (fast MOS, passives bcs).
The model rows compare the Verilog-A model with the transistor channel at
code 15, and the logic rows come from the decoder's Icarus testbench and its
OpenROAD flow. In that run the two HD3 rows with pga_reference were drawn at
every corner. CI now draws them at ss_cold alone, where they are worst
(section 2).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at code 15 and 10 MHz, stage-1 input to the voltage across the load | at least 28 | 28.555 | dB | ff_hot_bcs | 28.555 | 37.287 | met on the schematic |
| smallest of the 15 steps at 10 MHz; positive, so the gain is monotonic | at least 1.5 | 1.7987 | dB | ff_hot_bcs | 1.7987 | 2.0092 | met on the schematic |
| largest of the 15 steps at 10 MHz | at most 2.5 | 2.2858 | dB | ss_cold | 1.8914 | 2.2858 | met on the schematic |
| smallest upper -3 dB frequency over the 16 codes, against the 10 MHz gain | at least 450 | 499.94 | MHz | ss_cold | 499.94 | 631.25 | met on the schematic |
| largest over smallest upper -3 dB frequency across the 16 codes | at most 1.5 | 1.3275 |  | ff_cold | 1.1652 | 1.3275 | met on the schematic |
| largest lower -3 dB frequency over the 16 codes, set by the interstage couplings | at most 2 | 1.3002 | MHz | ff_hot_bcs | 0.49307 | 1.3002 | met on the schematic |
| bandwidth_stretch | at least 700 | 499.94 | MHz | ss_cold | 499.94 | 631.25 | missed on the schematic (stretch) |
| input-referred at 10 MHz and code 15, source noise excluded (.noise) | at most 5 | 2.3587 | nV/rtHz | ff_hot_bcs | 1.6673 | 2.3587 | met on the schematic |
| noise_stretch | at most 3.5 | 2.3587 | nV/rtHz | ff_hot_bcs | 1.6673 | 2.3587 | met on the schematic (stretch) |
| code 0, 20 MHz tone, 200 mVppd across the load | at most -40 | -48.418 | dBc | ff_hot_low | -55.745 | -48.418 | met on the schematic |
| code 15, 20 MHz tone, 200 mVppd across the load | at most -40 | -50.02 | dBc | ff_hot_low | -54.211 | -50.02 | met on the schematic |
| standard deviation of the untrimmed gain difference between two channels at code 15 | at most 0.15 | 0.11776 | dB | ff_cold, sigma of 30 samples | 0.061577 | 0.11776 | met on the schematic |
| one channel from vdd, the bench current included | at most 40 | 37.538 | mW | tt | 37.538 | 37.538 | met on the schematic |
| transient from supply ramp, decoder and bias included, code 15, 10 MHz tone | at least 28 | 33.147 | dB | tt | 33.147 | 33.147 | met on the schematic |
| transient from supply ramp, decoder and bias included, code 15, 10 MHz tone | at least 28 | 28.542 | dB | ff_hot_bcs | 28.542 | 37.307 | met on the schematic |
| Verilog-A model against the transistors at code 15, parameters from the same corner | at most 0.5 | 0.057968 | dB | ff_hot_bcs | 0.0086901 | 0.057968 | met on the schematic |
| mismatches of the self-checking bench against its reference model, every code and code change | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs left unknown after power-up with any code, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_slack_slow | at least 0 | 1.6441 | ns | tt | 1.6441 | 1.6441 | met |
| logic_slack_fast | at least 0 | 2.4497 | ns | tt | 2.4497 | 2.4497 | met |
| logic_route | at most 0 | 0 |  | tt | 0 | 0 | met |
| gain at code 15 and 10 MHz with slow MOS, 85 C and res bcs | at least 28 | 29.969 | dB | ss_hot_res_bcs | 29.969 | 29.969 | met on the schematic |
| gain at code 15 and 10 MHz with fast MOS, 85 C, 1.08 V and passives bcs | at least 28 | 28.555 | dB | ff_hot_bcs | 28.555 | 28.555 | met on the schematic |
| largest error of the tail reference and the tails against their design values, from an idle transient | at most 3 | 2.3667 | % | ff_cold | 0.32049 | 2.3667 | met on the schematic |
| code 0, 20 MHz tone, 200 mVppd across the load, ff at 85 C and 1.08 V | at most -40 | -48.418 | dBc | ff_hot_low | -48.418 | -48.418 | met on the schematic |
| code 15, 20 MHz tone, 200 mVppd across the load, ff at 85 C and 1.08 V | at most -40 | -50.02 | dBc | ff_hot_low | -50.02 | -50.02 | met on the schematic |
| Verilog-A model against the transistors, HD3 at code 15, 20 MHz and 200 mVppd across the load, compression fitted at the same corner | at most 2 | 0.18095 | dB | ff_cold | 0.0049871 | 0.18095 | met on the schematic |
| violations of the platform's KLayout DRC deck in the decoder's final GDS, density rules left to the chip | at most 0 | 0 |  | tt | 0 | 0 | met |
| gain at code 15 and 10 MHz with pga_reference, one 2 dB window over every corner | at least 28.5, at most 30.5 | 28.702 | dB | ff_hot_bcs ibench=0 | 28.702 | 30.163 | met on the schematic |
| gain at code 0 and 10 MHz with pga_reference, one 2 dB window over every corner | at least -0.25, at most 1.75 | 1.4334 | dB | ss_hot ibench=0 | 0.086796 | 1.4334 | met on the schematic |
| smallest of the 15 steps at 10 MHz with pga_reference | at least 1.5 | 1.8023 | dB | ff_hot_bcs ibench=0 | 1.8023 | 1.9044 | met on the schematic |
| largest of the 15 steps at 10 MHz with pga_reference | at most 2.5 | 2.1777 | dB | ff_cold ibench=0 | 1.8876 | 2.1777 | met on the schematic |
| smallest upper -3 dB frequency over the 16 codes with pga_reference | at least 450 | 501.81 | MHz | ss_cold ibench=0 | 501.81 | 633.5 | met on the schematic |
| code 0, 20 MHz tone, 200 mVppd across the load, with pga_reference | at most -40 | -45.183 | dBc | ss_cold ibench=0 | -55.188 | -45.183 | met on the schematic |
| code 15, 20 MHz tone, 200 mVppd across the load, with pga_reference | at most -40 | -44.286 | dBc | ss_cold ibench=0 | -52.255 | -44.286 | met on the schematic |
| one channel from vdd with the whole of pga_reference | at most 35 | 29.693 | mW | tt ibench=0 | 29.693 | 29.693 | met on the schematic |
| largest departure of the reference's output current over 0.25 to 0.70 V on the pin, against 0.45 V | at most 1 | 0.67184 | % | ss_hot | 0.4593 | 0.67184 | met on the schematic |
| standard deviation of the difference between the reference's I and Q output currents | at most 0.5 | 0.37923 | % | ss_cold, sigma of 30 samples | 0.22841 | 0.37923 | met on the schematic |
| pga_bias's tail reference current settled after a 20 us supply ramp on pga_reference and pga_bias alone | at least 1.5, at most 4.5 | 1.9158 | mA | ss_cold | 1.9158 | 3.6612 | met on the schematic |

Table 2 is the results table of the drawn stage 1 alone from
`signoff run signoff/pga_stage1.toml` of the same revision. DRC is clean,
LVS matches and the planted layout fault is caught by LVS. Stage 1 covers
8385 um2 (101.5 x 74.9 um inside its substrate ring) and its extracted wiring
adds 855 fF.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest upper -3 dB frequency of stage 1 over its six settings, from the mixer model to its output loaded by the coupling and the next stage | at least 450 | 1393.9 | MHz | ss_cold | 1393.9 | 1635.1 | met |

The verdicts were SIGNOFF PASS for the channel and for stage 1. Every row is
met, and the only missed row is the stretch row bandwidth_stretch. The four
planted faults of the channel (step_min, model_agreement, logic_bench and
startup) and the layout fault of stage 1 were each caught.

The last `.ci/run` in a fresh clone with an empty HOME, of revision 2b9d9b9,
ended SIGNOFF PASS for both configurations and took 41.3 minutes on 8 cores:
1.6 minutes to install, build and run the unit tests, 29.7 minutes for the
channel's benches over seven corners and the mismatch samples, 9.0 minutes
for its planted faults, which signoff runs side by side on a share of the
cores each, and 1 minute for stage 1. Its figures equal Table 1's except the
HD3 rows with pga_reference, which it drew at ss_cold alone, and
model_hd3_agreement, whose worst is 0.22 dB at ff_cold with S1 and S2 on
S3's compression limit. Table 3 gives the time of each bench in that run,
summed over its runs, each of which takes one core.

| Bench | Runs | Time (min) | Bench | Runs | Time (min) |
|---|---|---|---|---|---|
| hd3 | 7 | 56.8 | model | 7 | 17.0 |
| hd3 with pga_reference | 1 | 9.1 | ac | 7 | 13.5 |
| powerup | 7 | 51.9 | ac with pga_reference | 7 | 17.4 |
| powerup with pga_reference | 1 | 7.4 | noise, bias, reference, startup | 148 | 7.4 |
| mismatch | 120 | 31.5 | logic, flow | 2 | 1.7 |

The crossed corners, the 200-sample mismatch record and the model's sweep over
codes and corners are pages in doc/ (crossings.rst, mismatch_200.rst and
model_sweep.rst). At three of the twelve crossings the gain with
pga_reference falls up to 0.23 dB outside the windows that the sign-off
corners are judged by, and signoff/pending lists it.

## 2 Use

The main job runs every bench at the typical corner and prints the results
table:

    make typical

The tests run the unit tests of the measurement code and the decoder netlist,
draw the four blocks of the signal path, then run the whole sign-off of the
channel (signoff/pga.toml) and of each drawn block on its own
(signoff/pga_stage1.toml, pga_stage.toml, pga_output.toml and
pga_coupling.toml) over every corner, mismatch and planted fault:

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

CI runs every row at every corner of the configuration, except the HD3 rows
with pga_reference, which it draws at ss_cold alone. An hd3 run takes about
8 minutes of one core, and the other six corners would hold up the whole
run. The reference gives its least current at ss_cold, where the output
stage is least linear: in the sign-off run of fff7f17, which drew every
corner, HD3 with the reference was -44.3 dBc at ss_cold, -48.7 dBc at
ff_cold, and -50.5 dBc or better elsewhere (Table 1). The crossed corners
record it at every crossing. The hd3 bench reads four whole cycles after two
of settling. Eight cycles, as in that run, gave the same HD3 within 0.002 dB
at tt and ss_cold in both modes.

`.ci/run` installs what the project uses and runs `make test`. The device table
in doc/ that the stages are sized from is rebuilt by `make device-table`.
`make layout`, which both other jobs call first, draws stage 1, pga_stage (S2
and S3), pga_output and pga_coupling into build/layout/BLOCK.gds and their
pictures into doc/BLOCK_layout.png. The drawing steps that the block scripts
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
puts pga_reference on the bias pin) is given in a mode of its own. A crossing
whose settings are already a corner of the configuration is not run again. The
make variables of both targets are the ?= settings at the top of mismatch.mk
and crossings.mk.
The committed pages were made with `--schematic` (MISMATCH_FLAGS and
CROSSING_FLAGS), because stage 1's extraction adds only capacitance, which
moves neither the 10 MHz gain nor the operating points, and an extracted hd3
run takes four times as long.

The Verilog-A model is compiled by `make model`, which `make test` calls. The
model bench of the sign-off fits it at each corner to block simulations of the
three gain stages and the output stage, the limits of S3 and the output
stage from their blocks' HD3 at 20 MHz, then runs it and the transistor channel at code 15 in
ac, noise and a 20 MHz transient. `make model-sweep` runs that bench at the
four locked corners, runs the model at every code, draws 30 mismatch samples
of the ac bench at tt and ff_cold, and writes the gain table and the
image-rejection estimate to doc/model_sweep.rst. `make model-hd3` writes the
HD3 of the model fitted at tt against output level (build/model/hd3_sweep.csv)
from the model card of the run in RUN.

The decoder's testbench runs by `make -s logic` and prints failures and
unknown_outputs, and `flow/run` takes the decoder through the stock OpenROAD
flow in build/flow, with each code pin driven by sg13g2_buf_1 and each tap
loaded by its switch gate and a wire allowance. It prints the slack at the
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

Table 4 lists the other tools that the build and the benches call.

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| OpenVAF | the Verilog-A model, compiled to OSDI by `make model` |
| Yosys with read_slang | decoder synthesis to sg13g2_stdcell |
| Icarus Verilog 13 | the decoder's testbench on the RTL and the gate-level netlist |
| OpenROAD-flow-scripts under FLOW_HOME, platform ihp-sg13g2 | the decoder's place and route, slack and routing check |
| Python 3.11 with numpy and pytest | measurement code and unit tests |
| matplotlib, installed by `make plots` | datasheet figures |
| KLayout 0.30 with the kit's PCells (library SG13_dev) | stage 1 layout and its picture, the decoder's DRC |
| IHP SG13G2 kit under PDK_ROOT | device models, standard cells and PCells |

## 4 Contents

Table 5 gives the folders of the project.

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level pga_channel |
| rtl/, synth/ | the gain decoder in SystemVerilog and its synthesis to a SPICE and a Verilog netlist |
| flow/ | the decoder through the stock OpenROAD flow: script, configuration and SDC |
| model/ | the Verilog-A model of the channel and its make fragment |
| layout/ | stage 1 drawn by a klayout.db script, and its make fragment |
| benches/ | ngspice decks: ac, noise, hd3, bias, mismatch, powerup, reference, startup, stage1, the device sweep and the list of crossed corners; benches/model/ holds the model bench's decks and benches/logic/ the decoder's testbench |
| measure/ | measurement code run by the benches' post scripts, the model fit and the image-rejection estimate |
| plots/ | datasheet figures and tables from a sign-off run |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet with its figures and generated tables, device table, bias network, design review table, crossed-corner, mismatch and model records, stage-1 picture and design notes |
