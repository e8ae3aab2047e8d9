#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure/mismatch200.py    gain mismatch sigma over seeded samples
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.core import MeasureError
from measure.records import (heading, page_start, plain, read_command, read_configuration,
                             read_figures, read_status, read_text, read_values,
                             read_verdicts, sample_folders, significant, table, write_page)
from measure.stats import sample_sigma, sigma_interval

GENERATOR   = "measure/mismatch200.py"
LEVEL       = 0.90
SIGMA_AGREE = 1e-6
SEED        = re.compile(r"^\.option\s.*\bseed=(\d+)\b", re.MULTILINE)


@dataclass(frozen=True)
class Corner:
    name: str
    command: str
    values: tuple
    seeds: tuple
    mean: float
    sigma: float
    low: float
    high: float


# ------------------------------------------------------------------------------
# One corner's samples
# ------------------------------------------------------------------------------

def sample_value(folder, figure):
    figures = read_figures(folder / "run.log", lambda name: name == figure)
    if figure not in figures:
        raise MeasureError(f"{folder / 'run.log'}: no {figure}")
    seeds = SEED.findall(read_text(folder / "run.sp"))
    if len(seeds) != 1:
        raise MeasureError(f"{folder / 'run.sp'}: {len(seeds)} seed options, 1 expected")
    return figures[figure], int(seeds[0])


def check_exit(folder, row):
    status = read_status(folder.with_name(folder.name + ".status"))
    log = folder.with_name(folder.name + ".log")
    if status == 0:
        return

    # signoff exits 1 when a row is missed: that is a result, not a failure
    verdicts = read_verdicts(read_text(log), str(log))
    verdict = verdicts.get(row, ("no verdict", ""))[0]
    if status != 1 or verdict != "missed":
        raise MeasureError(f"signoff exited with {status} and row {row} is {verdict}; see {log}")


def read_corner(folder, row, samples):
    folder = Path(folder)
    corner = folder.name
    check_exit(folder, row.name)
    command = read_command(folder.with_name(folder.name + ".cmd"))

    problems, values, seeds = [], [], []
    for run in sample_folders(folder, row.bench, corner, samples):
        try:
            value, seed = sample_value(run, row.figure)
        except MeasureError as error:
            problems.append(str(error))
            continue
        values.append(value)
        seeds.append(seed)
    if problems:
        raise MeasureError("\n".join(problems))
    if len(set(seeds)) != len(seeds):
        raise MeasureError(f"{folder}: samples share a seed")

    sigma = sample_sigma(values)
    low, high = sigma_interval(sigma, len(values), LEVEL)

    # signoff's own sigma of the same samples must agree with ours
    where = f"{corner}, sigma of {samples} samples"
    values_csv = folder / "spec" / "values.csv"
    judged = read_values(values_csv).get((row.name, where))
    if judged is None:
        raise MeasureError(f"{values_csv}: no row {row.name} at '{where}'")
    if not math.isclose(judged[0], sigma, rel_tol=SIGMA_AGREE, abs_tol=1e-12):
        raise MeasureError(f"{values_csv}: signoff's sigma {judged[0]:.6g} differs "
                           f"from {sigma:.6g} read from the run logs")

    return Corner(corner, command, tuple(values), tuple(seeds), float(np.mean(values)),
                  sigma, low, high)


def locked_row(config, name):
    rows = [row for row in read_configuration(config).rows if row.name == name]
    if len(rows) != 1 or not rows[0].locked:
        raise MeasureError(f"{config}: no locked row {name}")
    if rows[0].maximum is None:
        raise MeasureError(f"{config}: row {name} has no max")
    return rows[0]


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def page(row, corners, made_by):
    lines = page_start(GENERATOR, made_by, "Gain Mismatch over Seeded Samples")

    lines += heading("1 Method", "=")
    lines += [f"The locked row {plain(row.name)} is the {plain(row.about)}. Each sample is "
              f"one run of the bench {plain(row.bench)} with its own mismatch seed, and the "
              f"figure {plain(row.figure)} is read from every sample's run log. A missing or "
              "failed sample stops the generator, and the sigma read from the logs must agree "
              "with the one that signoff reports for the same samples.",
              "",
              "Sigma is the sample standard deviation (n - 1). Its two-sided "
              f"{LEVEL:.0%} interval is ``s * sqrt((n - 1) / q)``, with q the "
              f"{(1 + LEVEL) / 2:.0%} and {(1 - LEVEL) / 2:.0%} quantiles of the chi-square "
              "distribution with n - 1 degrees of freedom.",
              ""]

    lines += heading("2 Results", "=")
    unit = row.unit or "-"
    header = ["Corner", "Samples", "Seeds", f"Mean ({unit})", f"Sigma ({unit})",
              f"{LEVEL:.0%} interval ({unit})", f"Limit ({unit})", "Command"]
    body = [[corner.name, str(len(corner.values)),
             f"{min(corner.seeds)} to {max(corner.seeds)}",
             significant(corner.mean), significant(corner.sigma),
             f"{significant(corner.low)} to {significant(corner.high)}",
             row.limit(), plain(corner.command)]
            for corner in corners]
    lines += [f"Table 1 gives the sigma of {plain(row.figure)} at each corner against "
              f"the locked row {plain(row.name)}, with the signoff command that made the samples.",
              ""]
    lines += table("Table 1. Gain mismatch sigma", header, body)
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Tabulate the sigma of a sampled figure.")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--row", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--made-by", required=True)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("runs", type=Path, nargs="+", help="signoff out folders, one a corner")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        if options.samples < 2:
            raise MeasureError(f"--samples {options.samples}: at least 2 are needed")
        names = [run.name for run in options.runs]
        if len(set(names)) != len(names):
            raise MeasureError(f"a corner is given twice: {' '.join(names)}")
        row = locked_row(options.config, options.row)
        corners = [read_corner(run, row, options.samples) for run in options.runs]
        write_page(options.output, page(row, corners, options.made_by))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
