#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure/model_sweep.py    model over codes and corners, image rejection
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

from measure.core import CODES, MeasureError, gain_db, lower_corner_hz, read_ac, upper_corner_hz
from measure.image import difference_sigma, pair_rejection_db, worst
from measure.records import (heading, page_start, read_command, read_figures, sample_folders,
                             significant, table, write_page)

GENERATOR    = "measure/model_sweep.py"
REFERENCE_HZ = 10e6
BAND_EDGE_HZ = 450e6
SPREADS      = (1, 3)
LEVELS       = ("low", "high")
STATES       = [(att, dcoc) for dcoc in LEVELS for att in LEVELS]
FIGURES      = ("gain_top_error_db", "gain_top_model_db", "gain_top_transistors_db",
                "bw_top_model_mhz", "bw_top_transistors_mhz",
                "noise_top_model_nv", "noise_top_transistors_nv")
ATT_FIGURES  = ("att_high_loss_db", "att_low_loss_db",
                "gain_att00_error_db", "gain_att00_model_db", "gain_att00_transistors_db",
                "gain_att15_error_db", "gain_att15_model_db", "gain_att15_transistors_db")
LOOP_FIGURES = ("dcoc_corner0_khz", "dcoc_corner5_khz", "dcoc_loss0_db", "dcoc_loss5_db")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def parse_pairs(text, kind):
    """'tt=0.094,ff_cold=0.117' as a dict; every value a finite number."""
    pairs = {}
    for item in filter(None, (part.strip() for part in text.split(","))):
        match = re.fullmatch(r"(\w+)=(\S+)", item)
        if not match:
            raise MeasureError(f"{kind}: '{item}' is not corner=value")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{kind}: '{match[2]}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{kind}: {match[1]} has {value}")
        pairs[match[1]] = value
    if not pairs:
        raise MeasureError(f"{kind}: no values")
    return pairs


def model_responses(folder, att, dcoc):
    """Model response at each code with att and dcoc each "low" or "high", as a list of (freq, h)."""
    names = [f"model_att{LEVELS.index(att)}_dcoc{LEVELS.index(dcoc)}_code{code:02d}.txt" for code in range(CODES)]
    return [read_ac(folder / "sweep" / name, "h") for name in names]


def bench_figures(folder):
    wanted = FIGURES + ATT_FIGURES + LOOP_FIGURES
    figures = read_figures(folder / "command.log", lambda name: name in wanted)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MeasureError(f"{folder / 'command.log'}: {', '.join(missing)} not printed")
    return figures


def sample_bandwidths(folder, corner):
    """Upper corner of each sample at each code, from the ac bench's mismatch run."""
    found = sample_folders(folder, "ac", corner)
    if len(found) < 3:
        raise MeasureError(f"{folder}: {len(found)} samples at {corner}, at least 3 needed")
    bandwidths = [[] for _ in range(CODES)]
    for entry in found:
        for code in range(CODES):
            freq, h = read_ac(entry / f"ac_code{code:02d}.txt", "h")
            bandwidths[code].append(upper_corner_hz(freq, h, REFERENCE_HZ))
    return bandwidths, len(found)


def fill_corners(names, recorded, size):
    """Each corner's own record, or the largest record where it has none, with its source."""
    if not recorded:
        raise MeasureError("no recorded corner")
    largest = max(recorded, key=lambda name: size(recorded[name]))
    values, sources = {}, {}
    for corner in names:
        own = corner in recorded
        values[corner] = recorded[corner if own else largest]
        sources[corner] = corner if own else f"{largest} (largest)"
    return values, sources


# ------------------------------------------------------------------------------
# Image rejection
# ------------------------------------------------------------------------------

def rejection(responses, gain_sigma_db, bandwidth_sigma, spread, at_hz):
    """Lowest image rejection over codes for a mismatch of spread sigmas."""
    values = {}
    for code, (freq, h) in enumerate(responses):
        values[code] = pair_rejection_db(freq, h, at_hz, spread * gain_sigma_db,
                                         spread * bandwidth_sigma[code])
    return worst(values)


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def page(corners, made_by, revision, sweep_command, mismatch_commands, gain_sigma, gain_source,
         bandwidth_sigma, bandwidth_source, samples):
    lines = page_start(GENERATOR, made_by, "Behavioural Model over Codes and Corners")

    lines += heading("1 Method", "=")
    lines += [
        "The model bench fits the Verilog-A model to block simulations of the input attenuator, "
        "the three gain stages and the output stage at each corner, then runs the model at every "
        "code with att and dcoc each low and high. "
        f"The runs were made on revision {revision} by ``{sweep_command}``. "
        "Gain is read at 10 MHz, and bandwidth is the upper -3 dB frequency against it.",
        "",
        "The offset loop is fitted from stage 1 with its next stage, the bias and pga_dcoc, run "
        "with dcoc high at settings 0 and 5 and driven by a dc-coupled floating mixer. The model "
        "takes the lower -3 dB frequency of that run as the corner of a first-order high-pass on "
        "stage 1's output, and scales the 10 MHz gain by its ratio to the same stage with dcoc "
        "low. Between the two settings both figures follow stage 1's degenerated "
        "transconductance. With dcoc high the model's mixer is dc-coupled, as in the ac bench. "
        "The model holds no high-pass of the interstage couplings, so its lower corner is the "
        "loop's alone and lies below the channel's.",
        "",
        "Image rejection is estimated for two channels in quadrature whose gains differ by the gain "
        "sigma of the 200-sample mismatch record and whose bandwidths differ by the sigma of the "
        "bandwidth difference. The second channel's response is the model's own, scaled in gain and "
        "in frequency, so every pole moves together. The gain sigma is the one recorded at code 15 "
        "and is applied at every code, while the bandwidth sigma is taken at each code. The table "
        "gives the lowest rejection over the 16 codes with att and dcoc low, for one and three "
        "sigma of both mismatches at once. Neither record holds samples with att or dcoc high, so "
        "no rejection is given for them.",
        "",
    ]

    lines += heading("2 Gain against code", "=")
    lines += ["Tables 1 to 4 give the model's gain at 10 MHz at every code and corner in each state "
              "of att and dcoc. The Bandwidth row is the lowest upper -3 dB frequency over the codes, "
              "and with dcoc high the Lower corner row is the highest lower -3 dB frequency.", ""]
    header = ["Code"] + [f"{corner} (dB)" for corner in corners]
    for number, state in enumerate(STATES, start=1):
        body = []
        for code in range(CODES):
            body.append([str(code)] + [significant(corners[corner]["gains"][state][code], 4)
                                       for corner in corners])
        body.append(["Bandwidth"] + [f"{significant(min(corners[corner]['bandwidths'][state]) / 1e6, 4)} MHz"
                                     for corner in corners])
        if state[1] == "high":
            body.append(["Lower corner"] + [f"{significant(max(corners[corner]['lower'][state]) / 1e3, 4)} kHz"
                                            for corner in corners])
        lines += table(f"Table {number}. Model gain at 10 MHz, att {state[0]}, dcoc {state[1]}", header, body)

    lines += heading("3 Model against transistors", "=")
    lines += ["Table 5 compares the model with the transistor channel at code 15 with att and dcoc "
              "low, stage 1 extracted, as printed by the model bench.", ""]
    header = ["Corner", "Gain error (dB)", "Gain model (dB)", "Gain transistors (dB)",
              "BW model (MHz)", "BW transistors (MHz)", "Noise model (nV/rtHz)",
              "Noise transistors (nV/rtHz)"]
    body = []
    for corner, data in corners.items():
        figures = data["figures"]
        body.append([corner] + [significant(figures[name], 4) for name in FIGURES])
    lines += table("Table 5. Model and transistors at code 15, att and dcoc low", header, body)

    lines += ["Table 6 gives the attenuator's loss at 10 MHz in each state, simulated on the block "
              "alone into stage 1, and the model against the transistor channel at 10 MHz with att "
              "high at codes 0 and 15.", ""]
    header = ["Corner", "Loss att high (dB)", "Loss att low (dB)",
              "Code 0 error (dB)", "Code 0 model (dB)", "Code 0 transistors (dB)",
              "Code 15 error (dB)", "Code 15 model (dB)", "Code 15 transistors (dB)"]
    body = []
    for corner, data in corners.items():
        figures = data["figures"]
        body.append([corner] + [significant(figures[name], 4) for name in ATT_FIGURES])
    lines += table("Table 6. Attenuator, and model and transistors with att high", header, body)

    lines += heading("4 Image rejection", "=")
    lines += ["Table 7 gives the mismatch that each corner uses and the lowest image rejection "
              f"over the codes with att and dcoc low at 10 MHz and at the band edge of "
              f"{BAND_EDGE_HZ / 1e6:g} MHz.", ""]
    header = ["Corner", "Gain sigma (dB)", "Gain sigma from", "BW sigma (%)", "BW sigma from"]
    for spread in SPREADS:
        header += [f"{spread} sigma, 10 MHz (dB)", f"{spread} sigma, {BAND_EDGE_HZ / 1e6:g} MHz (dB)"]
    body = []
    for corner, data in corners.items():
        cells = [corner, significant(gain_sigma[corner], 3), gain_source[corner],
                 significant(100 * max(bandwidth_sigma[corner]), 3), bandwidth_source[corner]]
        for spread in SPREADS:
            for at_hz in (REFERENCE_HZ, BAND_EDGE_HZ):
                code, value = data["rejection"][(spread, at_hz)]
                cells.append(f"{value:.1f} (code {code})")
        body.append(cells)
    lines += table("Table 7. Image rejection with att and dcoc low, lowest over codes", header, body)

    lines += heading("5 Offset loop", "=")
    lines += ["Table 8 gives the fitted loop at stage 1's settings 0 and 5. The loss is the drop of "
              "stage 1's 10 MHz gain with dcoc high against dcoc low.", ""]
    header = ["Corner", "Corner, setting 0 (kHz)", "Corner, setting 5 (kHz)",
              "Loss, setting 0 (dB)", "Loss, setting 5 (dB)"]
    body = []
    for corner, data in corners.items():
        figures = data["figures"]
        body.append([corner] + [significant(figures[name], 4) for name in LOOP_FIGURES])
    lines += table("Table 8. Offset loop of stage 1 with dcoc high", header, body)

    lines += heading("6 Inputs", "=")
    lines += [f"The bandwidth sigma is the sigma of one channel's upper corner over {samples} "
              "mismatch samples of the ac bench, times the square root of 2 for the difference "
              "of two channels, at each code. The samples were made by:", ""]
    lines += [f"- ``{command}``" for command in mismatch_commands] + [""]
    lines += ["The gain sigma is the one recorded at that corner in the 200-sample record "
              "(Gain Mismatch over Seeded Samples, table 1). A corner that the record does not "
              "hold takes the largest sigma that it does hold, and the table names it so. "
              "The same rule holds for the bandwidth samples.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", required=True, type=Path, help="out folder of the model bench run")
    parser.add_argument("--mismatch", required=True, type=Path, action="append",
                        help="out folder of an ac mismatch run (one a corner)")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--gain-sigma", required=True, help="corner=dB pairs from the 200-sample record")
    parser.add_argument("--made-by", required=True)
    parser.add_argument("--revision", required=True, help="revision of the project that ran the sweep")
    parser.add_argument("--output", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        names = [name for name in args.corners.split() if name]
        recorded_gain = parse_pairs(args.gain_sigma, "gain sigma")
        sweep_command = read_command(args.sweep / "command.txt")

        # bandwidth samples, one folder a corner
        recorded_bandwidth, mismatch_commands, samples = {}, [], set()
        for folder in args.mismatch:
            corner = folder.name
            bandwidths, count = sample_bandwidths(folder, corner)
            recorded_bandwidth[corner] = [difference_sigma(values) / (sum(values) / len(values))
                                          for values in bandwidths]
            mismatch_commands.append(read_command(folder / "command.txt"))
            samples.add(count)

        gain_sigma, gain_source = fill_corners(names, recorded_gain, lambda value: value)
        bandwidth_sigma, bandwidth_source = fill_corners(names, recorded_bandwidth, max)

        corners = {}
        for corner in names:
            folder = args.sweep / "spec" / "model" / corner
            responses = {state: model_responses(folder, *state) for state in STATES}
            data = {
                "gains": {state: [gain_db(freq, h, REFERENCE_HZ) for freq, h in responses[state]]
                          for state in STATES},
                "bandwidths": {state: [upper_corner_hz(freq, h, REFERENCE_HZ) for freq, h in responses[state]]
                               for state in STATES},
                "lower": {state: [lower_corner_hz(freq, h, REFERENCE_HZ) for freq, h in responses[state]]
                          for state in STATES if state[1] == "high"},
                "figures": bench_figures(folder),
                "rejection": {},
            }
            for spread in SPREADS:
                for at_hz in (REFERENCE_HZ, BAND_EDGE_HZ):
                    data["rejection"][(spread, at_hz)] = rejection(
                        responses[("low", "low")], gain_sigma[corner], bandwidth_sigma[corner], spread, at_hz)
            corners[corner] = data

        if not re.fullmatch(r"[0-9a-f]{7,40}(-modified)?", args.revision):
            raise MeasureError(f"revision '{args.revision}' is not a commit")
        text = page(corners, args.made_by, args.revision, sweep_command, mismatch_commands, gain_sigma,
                    gain_source, bandwidth_sigma, bandwidth_source,
                    " and ".join(str(count) for count in sorted(samples)))
        write_page(args.output, text)
    except MeasureError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(f"{GENERATOR}: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
