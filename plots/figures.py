#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots/figures.py    datasheet figures from one sign-off run
# ------------------------------------------------------------------------------

import argparse
import io
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib import cm, colors
from PIL import Image

from measure.core import CODES, MeasureError, magnitude_db
from measure.stats import sample_sigma
from plots.runs import REFERENCE_HZ, TYPICAL, figure_data, worst_corner

GENERATOR    = "plots/figures.py"
SIZE_IN      = (8.0, 5.0)
DPI          = 100
CAPTION      = 7
CAPTION_ROOM = 0.035
PALETTE      = 256
FLOOR_DB     = 30.0
GAIN_ROOM_DB = 2.0


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def new_figure(columns=1, rows=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, squeeze=False,
                                layout="constrained", **options)
    figure.get_layout_engine().set(rect=(0, CAPTION_ROOM, 1, 1 - CAPTION_ROOM))
    return figure, axes.ravel()


def finish(figure, caption, path):
    figure.text(0.01, 0.01, caption, fontsize=CAPTION, color="0.35", ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # A 256-color palette keeps every figure well under 100 KB
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, dither=Image.Dither.NONE)

    # Write beside the target and rename, so a failure leaves the old figure intact
    temporary = path.with_name(path.name + ".tmp")
    image.save(temporary, format="png", optimize=True)
    os.replace(temporary, path)
    return path


def shared_scale(*response_sets):
    """Colors by corner and gain limits common to the gain figures of both modes."""
    corners = dict.fromkeys(corner for responses in response_sets for corner in responses)
    gains = [result.gain_db for responses in response_sets
             for results in responses.values() for result in results]
    limits = (min(gains) - GAIN_ROOM_DB, max(gains) + GAIN_ROOM_DB)
    return {corner: f"C{index % 10}" for index, corner in enumerate(corners)}, limits


def gain_against_code(responses, title, scale, caption, path):
    shades, limits = scale
    figure, (axes,) = new_figure()
    codes = np.arange(CODES)
    for corner, results in responses.items():
        width = 2.0 if corner == TYPICAL else 1.0
        axes.plot(codes, [result.gain_db for result in results], marker="o", markersize=3,
                  linewidth=width, color=shades[corner], label=corner)
    axes.set_xticks(codes)
    axes.set_ylim(*limits)
    axes.set_xlabel("Gain code")
    axes.set_ylabel("Gain at 10 MHz (dB)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    return finish(figure, caption, path)


def gain_in_both_modes(low, high, shades, caption, path):
    figure, (axes,) = new_figure()
    codes = np.arange(CODES)
    for corner in low:
        width = 2.0 if corner == TYPICAL else 1.0
        for responses, style, label in ((low, "-", corner), (high, "--", None)):
            axes.plot(codes, [result.gain_db for result in responses[corner]], marker="o",
                      markersize=3, linewidth=width, linestyle=style, color=shades[corner],
                      label=label)

    # Line style key, in grey beside the corners' colors
    for style, mode in (("-", "att low"), ("--", "att high")):
        axes.plot([], [], color="0.4", linewidth=1.0, linestyle=style, label=mode)

    gains = [result.gain_db for responses in (low, high)
             for results in responses.values() for result in results]
    axes.set_ylim(min(gains) - GAIN_ROOM_DB, max(gains) + GAIN_ROOM_DB)
    axes.set_xticks(codes)
    axes.set_xlabel("Gain code")
    axes.set_ylabel("Gain at 10 MHz (dB)")
    axes.set_title("Gain against code at 10 MHz with att low and att high")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    return finish(figure, caption, path)


def frequency_response(responses, caption, path):
    smallest = {corner: min(result.bandwidth_hz for result in results)
                for corner, results in responses.items()}
    worst = worst_corner(smallest)
    shown = [TYPICAL] if worst == TYPICAL else [TYPICAL, worst]

    figure, panels = new_figure(columns=len(shown), sharey=True)
    palette = cm.viridis
    scale = colors.Normalize(0, CODES - 1)
    top = max(result.gain_db for results in responses.values() for result in results)
    for axes, corner in zip(panels, shown):
        for code, result in enumerate(responses[corner]):
            axes.semilogx(result.freq, magnitude_db(result.h), color=palette(scale(code)),
                          linewidth=1.0)
        axes.axvline(REFERENCE_HZ, color="0.6", linewidth=0.8, linestyle=":")
        note = ", lowest of the run" if corner == worst else ""
        axes.set_title(f"{corner}: bandwidth {smallest[corner] / 1e6:.0f} MHz{note}", fontsize=10)
        axes.set_xlabel("Frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("Gain (dB)")
    panels[0].set_ylim(-FLOOR_DB, top + 5.0)
    bar = figure.colorbar(cm.ScalarMappable(norm=scale, cmap=palette), ax=list(panels),
                          ticks=[0, 5, 10, 15])
    bar.set_label("Gain code")
    figure.suptitle("Gain against frequency at every code")
    return finish(figure, caption, path)


def lower_corner(low, high, caption, path):
    # The lower band at tt, where the loop's high-pass adds to the couplings'
    figure, (axes,) = new_figure()
    for code, color in ((0, "tab:blue"), (CODES - 1, "tab:red")):
        for responses, style, mode in ((low, "-", "dcoc low"), (high, "--", "dcoc high")):
            result = responses[TYPICAL][code]
            band = result.freq <= REFERENCE_HZ
            axes.semilogx(result.freq[band], magnitude_db(result.h[band]), color=color,
                          linestyle=style, linewidth=1.2, label=f"code {code}, {mode}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title(f"Lower band at {TYPICAL}, codes 0 and 15, with dcoc low and high")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, caption, path)


def input_noise(spectra, caption, path):
    figure, (axes,) = new_figure()
    for corner, (freq, density) in spectra.items():
        width = 2.0 if corner == TYPICAL else 1.0
        axes.loglog(freq, density, linewidth=width, label=corner)
    axes.axvline(REFERENCE_HZ, color="0.6", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise at code 15, source noise excluded")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    return finish(figure, caption, path)


def gain_mismatch(samples, caption, path):
    figure, panels = new_figure(columns=2, rows=(len(samples) + 1) // 2, sharex=True)
    every = np.concatenate([np.asarray(values) for values in samples.values()])
    edges = np.histogram_bin_edges(every, bins=12)
    for axes, (corner, values) in zip(panels, samples.items()):
        axes.hist(values, bins=edges, color="tab:blue", edgecolor="white")
        axes.set_title(f"{corner}: sigma {sample_sigma(values):.3f} dB, {len(values)} samples",
                       fontsize=10)
        axes.set_ylabel("Samples")
        axes.grid(True, alpha=0.3)
    for axes in panels[len(samples):]:
        axes.set_visible(False)
    for axes in panels[-2:]:
        axes.set_xlabel("Gain difference at code 15 (dB)")
    return finish(figure, caption, path)


def model_hd3(sweep, limit, caption, path):
    figure, (axes,) = new_figure()
    for code, (levels, hd3) in sweep.items():
        axes.plot(levels, hd3, marker="o", markersize=3, label=f"code {code}")
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1.0, label=f"limit {limit:g} dBc")
    axes.set_xlabel("Output level across the load (mVppd)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("Third harmonic of the fitted Verilog-A model against output level")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, caption, path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Draw the datasheet figures of one sign-off run.")
    parser.add_argument("--run", type=Path, required=True, help="signoff run folder")
    parser.add_argument("--run-name", default="", help="label of the run")
    parser.add_argument("--noise-run", type=Path, help="run folder of the noise bench (default --run)")
    parser.add_argument("--model-hd3", type=Path, required=True, help="model HD3 sweep (CSV)")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("-o", "--output", type=Path, required=True, help="folder of the figures")
    options = parser.parse_args()
    options.noise_run = options.noise_run or options.run
    return options


def main():
    options = arguments()
    try:
        data = figure_data(options.config, options.run, options.run_name, options.noise_run,
                           options.model_hd3)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"{GENERATOR}: no figure written", file=sys.stderr)
        sys.exit(1)

    run = f"Run: {data['label']}"
    folder = options.output
    folder.mkdir(parents=True, exist_ok=True)
    scale = shared_scale(data["responses"], data["reference_responses"])
    written = [
        gain_against_code(data["responses"], "Gain against code at 10 MHz with the bench current",
                          scale, run, folder / "gain_vs_code.png"),
        gain_against_code(data["reference_responses"],
                          "Gain against code at 10 MHz with pga_reference on ibias",
                          scale, run, folder / "gain_vs_code_reference.png"),
        gain_in_both_modes(data["responses"], data["attenuated"], scale[0], run,
                           folder / "gain_vs_code_attenuator.png"),
        frequency_response(data["responses"], run, folder / "frequency_response.png"),
        lower_corner(data["responses"], data["loop_responses"], run,
                     folder / "lower_corner_dcoc.png"),
        input_noise(data["spectra"], f"Run: {data['noise_label']}", folder / "input_noise.png"),
        gain_mismatch(data["samples"], run, folder / "gain_mismatch.png"),
        model_hd3(data["hd3"], data["hd3_limit"],
                  f"Model fitted at tt in the run's model bench, swept by make model-hd3 "
                  f"({options.model_hd3}). {run}", folder / "model_hd3.png"),
    ]
    for path in written:
        print(f"{GENERATOR}: wrote {path}")


if __name__ == "__main__":
    main()
