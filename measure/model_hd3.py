#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure/model_hd3.py    fitted model HD3 against output level
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from measure.core import MeasureError, read_transient, third_harmonic
from measure.model_bench import model_lines, spice

GENERATOR = "measure/model_hd3.py"
DECK      = "hd3_level.sp"
CODES     = (0, 15)
LEVELS    = (50, 100, 150, 200, 300, 400, 500, 600, 700, 800)
TONE_HZ   = 20e6
CYCLES    = 8


def simulate(folder, header, card, osdi):
    for path in (header, card, osdi):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    spice(folder, DECK, header, None, model_lines(card.read_text(), osdi.resolve()))


def curve(folder):
    rows = []
    for code in CODES:
        for level in LEVELS:
            time, volts = read_transient(folder / f"tran_code{code:02d}_level{level}.txt")
            hd3, amplitude = third_harmonic(time, volts, TONE_HZ, CYCLES)
            rows.append((code, 2e3 * amplitude, hd3))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="HD3 of the fitted behavioural model against output level")
    parser.add_argument("--card", required=True, type=Path, help="model card written by the model bench")
    parser.add_argument("--header", required=True, type=Path)
    parser.add_argument("--osdi", required=True, type=Path)
    parser.add_argument("--folder", required=True, type=Path)
    parser.add_argument("--output", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        simulate(args.folder, args.header, args.card, args.osdi)
        rows = curve(args.folder)
    except MeasureError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    lines = ["code,out_mvppd,hd3_dbc"] + [f"{code},{level:.2f},{hd3:.2f}" for code, level, hd3 in rows]
    args.output.write_text("\n".join(lines) + "\n")
    print(f"{GENERATOR}: wrote {args.output}, the model fitted in {args.card}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
