# ------------------------------------------------------------------------------
# measure/model_bench.py    block fits, then model against transistors
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure import model_fit
from measure.core import MeasureError, gain_db, read_ac, read_transient, third_harmonic, upper_corner_hz
from measure.post import run, setting, signoff_dir

ROOT        = Path.cwd()
DECKS       = ROOT / "benches" / "model"
CHANNEL     = ROOT / "design" / "pga_channel.spice"
OSDI        = ROOT / "build" / "model" / "pga_channel.osdi"
MODEL_NAME  = "pga_model"
LOAD_OHM    = 50.0          # the output block's load a side, as in block.sp
SPICE_LIMIT = 1800          # seconds for one ngspice run
TONE_HZ     = 20e6          # tone and record of block_hd3.sp and chain_hd3.sp
CYCLES      = 8
SWING_V     = 0.2           # peak-to-peak across the load for the HD3 figures

# Each block is placed as xs between the deck's pins and loaded by what
# follows it in the channel: the next coupling and stage, or the 50 ohm loads.
# Stage 1 also carries the offset loop, which the decks hold off except in
# loop.sp. The attenuator drives stage 1 at the top setting through the probes
# vgp and vgn.
NEXT_STAGE = ("xc   outp outn nextp nextn 0 pga_coupling\n"
              "xn   nextp nextn lop lon vdd vdd vdd vdd vdd vcm_gain vbn_gain vdd 0 pga_stage\n")
LOOP = "xloop outp outn outp outn dcoc_on dcoc_off vbn_gain vdd 0 pga_dcoc\n"
OUTPUT_LOAD = ("cop  {out}p {load}p 100n\n"
               "con  {out}n {load}n 100n\n"
               "rlp  {load}p 0 {{rload}}\n"
               "rln  {load}n 0 {{rload}}\n")
ATTENUATOR = ("xa   inp inn ap an shunt_n bypass_n vcm_gain 0 pga_attenuator\n"
              "vgp  ap gp 0\n"
              "vgn  an gn 0\n"
              "xs   gp gn outp outn vdd vdd vdd vdd vdd vcm_gain vbn_gain vdd 0 pga_stage1\n"
              + NEXT_STAGE)
BLOCKS = {
    "stage1": "xs   inp inn outp outn g1 g2 g3 g4 g5 vcm_gain vbn_gain vdds 0 pga_stage1\n" + NEXT_STAGE + LOOP,
    "stage2": "xs   inp inn outp outn g1 g2 g3 g4 g5 vcm_gain vbn_gain vdds 0 pga_stage\n" + NEXT_STAGE,
    "stage3": ("xs   inp inn outp outn g1 g2 g3 g4 g5 vcm_gain vbn_gain vdds 0 pga_stage\n"
               "xc   outp outn nextp nextn 0 pga_coupling\n"
               "xn   nextp nextn lop lon vcm_out vbn_out vdd 0 pga_output\n"
               + OUTPUT_LOAD.format(out="lo", load="ln").replace("{rload}", "50")),
    "output": ("xs   inp inn outp outn vcm_out vbn_out vdds 0 pga_output\n"
               + OUTPUT_LOAD.format(out="out", load="next")),
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment():
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise MeasureError(f"{name} does not name a file ({path})")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: run 'make model' first")
    return header, netlist


def spice(folder, deck, header, netlist, dut, params=None):
    """Run one deck in its own folder with the corner's header and the given device lines.

    A deck that places only the model needs no netlist of cells (netlist None).
    params are written to params.spice as .param lines.
    """
    folder.mkdir(parents=True, exist_ok=True)
    cells = f".include {netlist}\n" if netlist is not None else ""
    (folder / "header.spice").write_text(header.read_text() + cells)
    (folder / "dut.spice").write_text(dut)
    if params is not None:
        (folder / "params.spice").write_text("".join(f".param {name}={value:.8g}\n"
                                                     for name, value in params.items()))
    shutil.copy(DECKS / deck, folder / deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=SPICE_LIMIT)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{folder / deck} ran past {SPICE_LIMIT} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "osdi" not in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{folder / deck} failed: {errors[0] if errors else result.returncode}")


def channel_lines():
    """The channel's top level, with its own includes left to the netlist."""
    text = CHANNEL.read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\nxdut inp inn outp outn code0 code1 code2 code3 att dcoc ibias vdd 0 pga_channel\n"


def model_lines(card, osdi=OSDI):
    return (f".control\npre_osdi {osdi}\n.endc\n" + card +
            f"npga inp inn outp outn code0 code1 code2 code3 att dcoc vdd 0 {MODEL_NAME}\n")


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

POINT       = ["vin", "vsrc", "vout", "vnext", "vblock"]
DIVIDER     = ["vin", "vgate", "vdrop", "iin"]
ATT_CODES   = (0, 15)


def fit_block(folder, name, temp_c, vdd):
    settings = [model_fit.read_complex(folder / f"block_setting{index}.txt", POINT)
                for index in range(model_fit.SETTINGS)]
    density = model_fit.read_noise(folder / "block_noise.txt")
    idle = model_fit.read_real(folder / "block_idle.txt", ["idd", "vout", "v(inp)"])
    if name == "output":
        impedance = model_fit.read_complex(folder / "block_zout.txt", ["z"])["z"]
        return model_fit.output_stage(settings[-1], impedance, LOAD_OHM, density, idle), settings, idle
    sweep = read_ac(folder / "block_sweep.txt", "a")
    return model_fit.gain_stage(settings, idle, vdd, sweep, density, temp_c), settings, idle


def fit_loop(folder, settings):
    """Lower corner and 10 MHz transfer of stage 1 with the loop running, against the loop held off."""
    responses = {setting: read_ac(folder / f"loop_setting{setting}.txt", "a")
                 for setting in model_fit.LOOP_SETTINGS}
    return model_fit.offset_loop(responses, settings)


def fit_attenuator(folder, pins):
    low, high = (model_fit.read_point(folder / f"attenuator_att{state}.txt", DIVIDER) for state in (0, 1))
    return model_fit.attenuator(low, high, pins)


def hd3_record(path):
    """HD3 in dBc and peak amplitude of the last whole cycles of a record."""
    time, volts = read_transient(path)
    try:
        return third_harmonic(time, volts, TONE_HZ, CYCLES)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def compression(folder, fits, header, netlist):
    """Limit current of each pair, from its block driven to its swing in the channel.

    The output block carries SWING_V across its loads, and S3 the swing that it
    has in the channel at that level. S1 and S2 run on the same tail line at the
    same current as S3, and at code 15 their swing is 10 dB or more below its
    own, so they take S3's limit instead of a transient of their own.
    """
    output, top = fits["output"][0], fits["output"][1][-1]
    through = abs(top["vout"] / top["vin"]) * fits["stage3"][0]["k"]
    for name in ("stage3", "output"):
        stage = fits[name][0]
        swing = SWING_V if name == "output" else SWING_V / through
        spice(folder / name / "hd3", "block_hd3.sp", header, netlist, BLOCKS[name], {"swing": swing})
        hd3, amplitude = hd3_record(folder / name / "hd3" / "block_hd3.txt")
        try:
            if name == "output":
                output["ilimo"] = model_fit.output_limit(output, LOAD_OHM, amplitude, hd3)
            else:
                stage["ilim"] = model_fit.stage_limit(stage, amplitude, hd3)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    for name in ("stage1", "stage2"):
        fits[name][0]["ilim"] = fits["stage3"][0]["ilim"]


def chain_figures(folder):
    freq, response = read_ac(folder / "chain_ac.txt", "h")
    gain = gain_db(freq, response, model_fit.REFERENCE_HZ)
    corner = upper_corner_hz(freq, response, model_fit.REFERENCE_HZ)
    density = model_fit.read_noise(folder / "chain_noise.txt")
    return gain, corner / 1e6, 1e9 * density / 10.0 ** (gain / 20.0)


def attenuated_gains(folder):
    """Gain in dB at 10 MHz with att high, at each of ATT_CODES."""
    return [-model_fit.loss_db(model_fit.read_point(folder / f"chain_att{code:02d}.txt", ["h"])["h"])
            for code in ATT_CODES]


# Limits a side at the tails' own currents, for a card that only small-signal
# runs use: no ac or noise figure depends on them.
TAIL_LIMITS = {"stage": 1.75e-3, "output": 8e-3}


def fitted_card(folder, header, netlist, temp_c, vdd, limits):
    """Blocks alone, then the attenuator into stage 1, then the model card.

    With limits False the pairs' limits stay at the tails' currents, which
    saves the two block transients that fit them.
    """
    fits = {}
    for name, lines in BLOCKS.items():
        spice(folder / name, "block.sp", header, netlist, lines, {"output_stage": int(name == "output")})
        try:
            fits[name] = fit_block(folder / name, name, temp_c, vdd)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    if limits:
        compression(folder, fits, header, netlist)
    else:
        for name in ("stage1", "stage2", "stage3"):
            fits[name][0]["ilim"] = TAIL_LIMITS["stage"]
        fits["output"][0]["ilimo"] = TAIL_LIMITS["output"]
    stages = [fits[name][0] for name in ("stage1", "stage2", "stage3")]
    pins = model_fit.input_pins(fits["stage1"][1][-1], fits["stage1"][2])

    # stage 1 with its offset loop running
    spice(folder / "loop", "loop.sp", header, netlist, BLOCKS["stage1"])
    try:
        loop = fit_loop(folder / "loop", fits["stage1"][1])
    except MeasureError as error:
        raise MeasureError(f"loop: {error}") from None

    # attenuator alone, into stage 1
    spice(folder / "attenuator", "attenuator.sp", header, netlist, ATTENUATOR)
    try:
        divider = fit_attenuator(folder / "attenuator", pins)
    except MeasureError as error:
        raise MeasureError(f"attenuator: {error}") from None

    card = model_fit.card(MODEL_NAME, divider, pins, stages, fits["output"][0], loop)
    (folder / "model_card.spice").write_text(card)
    return card, divider, loop


def gain_figures(folder, header, netlist, temp_c, vdd):
    card, divider, loop = fitted_card(folder, header, netlist, temp_c, vdd, limits=False)

    # channel on transistors and on the model, att low then high
    spice(folder / "transistors", "chain.sp", header, netlist, channel_lines())
    spice(folder / "model", "chain.sp", header, netlist, model_lines(card))
    spice(folder / "sweep", "sweep.sp", header, netlist, model_lines(card))
    transistors = chain_figures(folder / "transistors")
    model = chain_figures(folder / "model")
    attenuated = [attenuated_gains(folder / run) for run in ("model", "transistors")]

    figures = [
        ("gain_top_error_db", abs(model[0] - transistors[0])),
        ("gain_top_model_db", model[0]),
        ("gain_top_transistors_db", transistors[0]),
        ("bw_top_model_mhz", model[1]),
        ("bw_top_transistors_mhz", transistors[1]),
        ("noise_top_model_nv", model[2]),
        ("noise_top_transistors_nv", transistors[2]),
        ("att_high_loss_db", divider["loss_high_db"]),
        ("att_low_loss_db", divider["loss_low_db"]),
    ]
    for setting in model_fit.LOOP_SETTINGS:
        figures += [
            (f"dcoc_corner{setting}_khz", loop["corner_hz"][setting] / 1e3),
            (f"dcoc_loss{setting}_db", model_fit.loss_db(loop["transfer"][setting])),
        ]
    for code, model_gain, transistor_gain in zip(ATT_CODES, *attenuated):
        figures += [
            (f"gain_att{code:02d}_error_db", abs(model_gain - transistor_gain)),
            (f"gain_att{code:02d}_model_db", model_gain),
            (f"gain_att{code:02d}_transistors_db", transistor_gain),
        ]
    return figures


def hd3_figures(folder, header, netlist, temp_c, vdd):
    card, _, _ = fitted_card(folder, header, netlist, temp_c, vdd, limits=True)

    # channel and model at 20 MHz and 200 mVppd across the load
    level = {"swing": SWING_V}
    spice(folder / "transistors_hd3", "chain_hd3.sp", header, netlist, channel_lines(), level)
    spice(folder / "model_hd3", "chain_hd3.sp", header, netlist, model_lines(card), level)
    hd3_transistors, _ = hd3_record(folder / "transistors_hd3" / "chain_hd3.txt")
    hd3_model, _ = hd3_record(folder / "model_hd3" / "chain_hd3.txt")
    return [
        ("hd3_top_error_db", abs(hd3_model - hd3_transistors)),
        ("hd3_top_model_dbc", hd3_model),
        ("hd3_top_transistors_dbc", hd3_transistors),
    ]


# The gain and the HD3 comparisons are separate commands, so that a fault
# aimed at the gain reruns no transient.
MODES = {"gain": gain_figures, "hd3": hd3_figures}


def measure(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in MODES:
        raise MeasureError(f"usage: model_bench {{{'|'.join(MODES)}}}")
    folder = signoff_dir()
    header, netlist = environment()
    temp_c = setting("SIGNOFF_TEMP", float)
    vdd = setting("SIGNOFF_VDD", float)
    return MODES[arguments[0]](folder, header, netlist, temp_c, vdd)


if __name__ == "__main__":
    run(measure)
