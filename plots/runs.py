# ------------------------------------------------------------------------------
# plots/runs.py    sign-off run readers for figures and tables
# ------------------------------------------------------------------------------

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.core import CODES, MeasureError, gain_db, read_ac, read_wrdata, upper_corner_hz
from measure.records import (load_toml, read_configuration, read_csv, read_figures, read_text,
                             read_values, sample_folders)

TYPICAL         = "tt"
REFERENCE_HZ    = 10e6
SPECTRUM_FILE   = "noise_spectrum.txt"
SPECTRUM_NAMES  = ["frequency", "vn_nv"]
SPECTRUM_FIGURE = "vn_in_nv"
SPECTRUM_AGREE  = 1e-3
MISMATCH_BENCH  = "mismatch"
MISMATCH_FIGURE = "gain_diff_db"
HD3_HEADER      = ["code", "out_mvppd", "hd3_dbc"]
SAMPLE          = re.compile(r"^(\w+?)_sample_(\d+)$")
EXTRACTED       = re.compile(r"^\*\s+(\w+), extracted by (.+?)\s*$")
KINDS           = {"model": "model", "logic": "gate level", "flow": "flow"}


# ------------------------------------------------------------------------------
# Run folders and corners
# ------------------------------------------------------------------------------

def run_label(folder, name=""):
    """RUN_NAME when given, else the name and verdict in report.json, else the folder."""
    if name.strip():
        return " ".join(name.split())
    folder = Path(folder)
    report = folder / "report.json"
    if not report.exists():
        return f"signoff runs in {folder}"
    try:
        data = json.loads(read_text(report))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{report}: not JSON ({error})") from None
    if not isinstance(data, dict) or not data.get("name") or not data.get("verdict"):
        raise MeasureError(f"{report}: no name or verdict")
    return f"signoff run of {data['name']} ({data['verdict']}) in {folder}"


def locked_corners(config, root="."):
    """Corners of the one locked limits file that the configuration includes, in its order."""
    root = Path(root)
    includes = load_toml(root / config).get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    locked = [path for path in includes if path.endswith(".limits.toml")]
    if len(locked) != 1:
        raise MeasureError(f"{config}: {len(locked)} locked limits files included, 1 expected")
    names = [corner.get("name") for corner in load_toml(root / locked[0]).get("corner", [])]
    if TYPICAL not in names:
        raise MeasureError(f"{locked[0]}: no corner {TYPICAL}")
    return tuple(names)


def ordered(names, locked):
    """Locked corners first, in their own order, then the others by name."""
    first = [name for name in locked if name in names]
    return first + sorted(set(names) - set(first))


def corner_folders(run, bench, locked):
    """The run folder of a bench at each corner, samples left out."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"{base}: no runs of bench {bench}")
    found = {entry.name: entry for entry in base.iterdir()
             if entry.is_dir() and not SAMPLE.match(entry.name)}
    if not found:
        raise MeasureError(f"{base}: no corner folders")
    return {name: found[name] for name in ordered(found, locked)}


def corner_of(folder_name):
    sample = SAMPLE.match(folder_name)
    return sample[1] if sample else folder_name


# ------------------------------------------------------------------------------
# Gain and bandwidth over codes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Response:
    freq: np.ndarray
    h: np.ndarray
    gain_db: float
    bandwidth_hz: float


def read_response(path):
    freq, h = read_ac(path)
    try:
        return Response(freq, h, gain_db(freq, h, REFERENCE_HZ),
                        upper_corner_hz(freq, h, REFERENCE_HZ))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_responses(run, locked):
    """Responses of the 16 codes at every corner of the ac bench, as corner -> list."""
    responses, problems = {}, []
    for corner, folder in corner_folders(run, "ac", locked).items():
        codes = []
        for code in range(CODES):
            try:
                codes.append(read_response(folder / f"ac_code{code:02d}.txt"))
            except MeasureError as error:
                problems.append(str(error))
        responses[corner] = codes
    if problems:
        raise MeasureError("\n".join(problems))
    return responses


def worst_corner(smallest_bandwidth):
    """The corner whose smallest bandwidth over codes is lowest. A tie keeps the first."""
    if not smallest_bandwidth:
        raise MeasureError("no corners to choose from")
    for corner, value in smallest_bandwidth.items():
        if not math.isfinite(value):
            raise MeasureError(f"bandwidth at {corner} is not finite")
    return min(smallest_bandwidth, key=lambda corner: smallest_bandwidth[corner])


def gain_table(gains, typical=TYPICAL):
    """Per code: gain at the typical corner, least and most over corners, typical step up."""
    if typical not in gains:
        raise MeasureError(f"no gains at {typical}")
    for corner, values in gains.items():
        if len(values) != CODES or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{corner}: {len(values)} gains, {CODES} finite ones expected")
    rows = []
    for code in range(CODES):
        over = [values[code] for values in gains.values()]
        step = gains[typical][code + 1] - gains[typical][code] if code + 1 < CODES else None
        rows.append((code, gains[typical][code], min(over), max(over), step))
    return rows


# ------------------------------------------------------------------------------
# Noise spectrum
# ------------------------------------------------------------------------------

def read_spectrum(folder):
    """Input-referred noise of one noise run, checked against its printed 10 MHz figure."""
    folder = Path(folder)
    path = folder / SPECTRUM_FILE
    names, data = read_wrdata(path)
    if names != SPECTRUM_NAMES:
        raise MeasureError(f"{path}: columns {names}, expected {SPECTRUM_NAMES}")
    freq, density = data[:, 0], data[:, 1]
    if freq[0] <= 0 or np.any(density <= 0):
        raise MeasureError(f"{path}: frequencies and densities must be positive")
    if not freq[0] <= REFERENCE_HZ <= freq[-1]:
        raise MeasureError(f"{path}: {REFERENCE_HZ:g} Hz is outside the sweep")

    # The spectrum and the figure must be referred to the same input
    log = folder / "run.log"
    printed = read_figures(log, lambda name: name == SPECTRUM_FIGURE)
    if SPECTRUM_FIGURE not in printed:
        raise MeasureError(f"{log}: no {SPECTRUM_FIGURE}")
    at_reference = float(np.interp(math.log10(REFERENCE_HZ), np.log10(freq), density))
    if not math.isclose(at_reference, printed[SPECTRUM_FIGURE], rel_tol=SPECTRUM_AGREE):
        raise MeasureError(f"{path}: {at_reference:.6g} nV/rtHz at 10 MHz, but {log} "
                           f"prints {SPECTRUM_FIGURE} = {printed[SPECTRUM_FIGURE]:.6g}")
    return freq, density


def read_spectra(run, locked):
    """Spectra at every corner of the noise bench, which must include the typical one."""
    folders = corner_folders(run, "noise", locked)
    if TYPICAL not in folders:
        raise MeasureError(f"{Path(run) / 'spec' / 'noise'}: no {TYPICAL} run")
    spectra, problems = {}, []
    for corner, folder in folders.items():
        try:
            spectra[corner] = read_spectrum(folder)
        except MeasureError as error:
            problems.append(str(error))
    if problems:
        raise MeasureError("\n".join(problems))
    return spectra


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

def read_samples(run, corners):
    """gain_diff_db of every sample, as corner -> list in sample order."""
    samples, problems = {}, []
    for corner in corners:
        try:
            folders = sample_folders(run, MISMATCH_BENCH, corner)
        except MeasureError as error:
            problems.append(str(error))
            continue
        if len(folders) < 2:
            problems.append(f"{corner}: 1 sample, at least 2 needed")
            continue
        values = []
        for folder in folders:
            log = folder / "run.log"
            try:
                figures = read_figures(log, lambda name: name == MISMATCH_FIGURE)
                if MISMATCH_FIGURE not in figures:
                    raise MeasureError(f"{log}: no {MISMATCH_FIGURE}")
                values.append(figures[MISMATCH_FIGURE])
            except MeasureError as error:
                problems.append(str(error))
        samples[corner] = values
    if problems:
        raise MeasureError("\n".join(problems))
    return samples


# ------------------------------------------------------------------------------
# Model HD3 sweep
# ------------------------------------------------------------------------------

def read_hd3_sweep(path):
    """HD3 of the model against output level, as code -> (levels, hd3), by rising level."""
    points = {}
    for number, fields in read_csv(path, HD3_HEADER):
        try:
            code, level, hd3 = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unread line '{','.join(fields)}'") from None
        if not 0 <= code < CODES:
            raise MeasureError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        if not (math.isfinite(level) and level > 0 and math.isfinite(hd3)):
            raise MeasureError(f"{path}:{number}: level must be positive and both values finite")
        if level in points.setdefault(code, {}):
            raise MeasureError(f"{path}:{number}: code {code} at {level:g} mVppd given twice")
        points[code][level] = hd3

    if not points:
        raise MeasureError(f"{path}: no data lines")
    sweep = {}
    for code in sorted(points):
        if len(points[code]) < 2:
            raise MeasureError(f"{path}: code {code} has {len(points[code])} level, at least 2 needed")
        levels = sorted(points[code])
        sweep[code] = (np.array(levels), np.array([points[code][level] for level in levels]))
    return sweep


def bench_limit(config, bench, root="."):
    """The one max that the locked rows of a bench share."""
    limits = {row.maximum for row in read_configuration(config, root).rows
              if row.bench == bench and row.locked and row.maximum is not None}
    if len(limits) != 1:
        raise MeasureError(f"{config}: locked rows of {bench} hold {len(limits)} "
                           "different max limits, 1 expected")
    return limits.pop()


# ------------------------------------------------------------------------------
# Electrical characteristics
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Characteristic:
    row: str
    about: str
    minimum: float | None
    typical: float | None
    maximum: float | None
    unit: str
    kind: str


def spread(values, locked, typical=TYPICAL):
    """Minimum, typical and maximum over the locked corners.

    A row with values at every locked corner gives all three, and one at the
    typical corner alone gives the typical value only. Anything else is an error.
    """
    present = {corner: value for corner, value in values.items() if corner in locked}
    if set(present) == set(locked):
        return min(present.values()), present[typical], max(present.values())
    if set(present) == {typical}:
        return None, present[typical], None
    raise MeasureError(f"values at {', '.join(sorted(present)) or 'no corner'}: "
                       f"neither every locked corner nor {typical} alone")


def by_row(values, locked):
    """values.csv entries at locked corners, as row -> ({corner: value}, unit), in file order.

    A sampled row's place reads 'corner, sigma of N samples' and counts as its corner.
    """
    rows = {}
    for (row, where), (value, unit) in values.items():
        corner = where.split(",")[0].strip()
        if corner not in locked:
            continue
        entry = rows.setdefault(row, ({}, unit))
        if entry[1] != unit:
            raise MeasureError(f"row {row} is given in '{entry[1]}' and '{unit}'")
        if corner in entry[0]:
            raise MeasureError(f"row {row} has two values at {corner}")
        entry[0][corner] = value
    return rows


def extracted_cells(folder):
    """The cells named as extracted in the header comments of a run's cells.spice."""
    path = Path(folder) / "cells.spice"
    found = {}
    for line in read_text(path).splitlines():
        match = EXTRACTED.match(line)
        if match:
            found[match[1]] = match[2]
    return found


def bench_netlist(run, bench, locked):
    """Extracted cells of every run of a bench at the locked corners, samples included."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"{base}: no runs of bench {bench}")
    folders = [entry for entry in sorted(base.iterdir())
               if entry.is_dir() and corner_of(entry.name) in locked]
    if not folders:
        raise MeasureError(f"{base}: no runs at the locked corners")
    kinds = {tuple(sorted(extracted_cells(folder).items())) for folder in folders}
    if len(kinds) != 1:
        raise MeasureError(f"{base}: runs differ in their extracted cells")
    return dict(kinds.pop())


def characteristics(run, values, config, locked, root="."):
    """One line for each figure with values at the locked corners, and the extracted cells.

    Rows that share a figure (stretch rows, a row at tt alone) are shown once,
    by the row with the most corners.
    """
    rows = {row.name: row for row in read_configuration(config, root).rows}
    chosen = {}
    for name, (corner_values, unit) in by_row(values, locked).items():
        if name not in rows:
            raise MeasureError(f"row {name} of the run is not in {config}")
        figure = (rows[name].bench, rows[name].figure)
        if figure not in chosen or len(corner_values) > len(chosen[figure][1]):
            chosen[figure] = (name, corner_values, unit)

    lines, extracted = [], None
    for name, corner_values, unit in chosen.values():
        row = rows[name]
        try:
            minimum, typical, maximum = spread(corner_values, locked)
        except MeasureError as error:
            raise MeasureError(f"row {name}: {error}") from None
        kind = KINDS.get(row.bench)
        if kind is None:
            cells = bench_netlist(run, row.bench, locked)
            if extracted is not None and cells != extracted:
                raise MeasureError(f"bench {row.bench} extracts {sorted(cells)}, "
                                   f"others {sorted(extracted)}")
            extracted = cells
            kind = "extracted" if cells else "schematic"
        lines.append(Characteristic(name, row.about or name, minimum, typical, maximum, unit, kind))
    if not lines:
        raise MeasureError("no row has values at the locked corners")
    return lines, extracted or {}


def read_run_values(run):
    return read_values(Path(run) / "spec" / "values.csv")


# ------------------------------------------------------------------------------
# Data of every figure
# ------------------------------------------------------------------------------

def figure_data(config, run, run_name, noise_run, model_hd3):
    """Everything the figures show, read before any is drawn. Every failure is reported."""
    locked = locked_corners(config)
    label = run_label(run, run_name)
    same = Path(noise_run).resolve() == Path(run).resolve()

    steps = [("noise_label", lambda: label if same else run_label(noise_run)),
             ("responses",   lambda: read_responses(run, locked)),
             ("spectra",     lambda: read_spectra(noise_run, locked)),
             ("samples",     lambda: read_samples(run, locked)),
             ("hd3",         lambda: read_hd3_sweep(model_hd3)),
             ("hd3_limit",   lambda: bench_limit(config, "hd3"))]
    data, problems = {"label": label}, []
    for name, step in steps:
        try:
            data[name] = step()
        except MeasureError as error:
            problems.append(str(error))
    if problems:
        raise MeasureError("\n".join(problems))
    return data
