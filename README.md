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

RESULTS_TABLE

## 2 Use

The main job runs every bench at the typical corner and prints the results
table:

    make typical

The tests run the unit tests of the measurement code and the decoder netlist,
then the whole sign-off over every corner, mismatch and planted fault:

    make test

`.ci/run` installs what the project uses and runs `make test`.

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
| IHP SG13G2 kit under PDK_ROOT | device models and standard cells |

## 4 Contents

Table 3 gives the folders of the project.

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level pga_channel |
| rtl/, synth/ | the gain decoder in SystemVerilog and its synthesis to a SPICE netlist |
| benches/ | ngspice decks: ac, noise, hd3, mismatch, powerup, and the device sweep |
| measure/ | measurement code run by the benches' post scripts |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | device table, design review table and design notes |
