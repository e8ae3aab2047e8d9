# ------------------------------------------------------------------------------
# plots/runs.py    sign-off run readers for figures and tables
# ------------------------------------------------------------------------------

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.attenuation import measure_code
from measure.core import CODES, MeasureError, gain_db, read_ac, read_wrdata, upper_corner_hz
from measure.records import (NUMBER, load_toml, read_configuration, read_csv, read_figures,
                             read_text, read_values, sample_folders)

TYPICAL           = "tt"
BENCH_CURRENT     = ()
REFERENCE         = (("ibench", 0.0),)
ATTENUATED        = (("att", 1.0),)
LOOP              = (("dcoc", 1.0),)
MODES             = (BENCH_CURRENT, REFERENCE, ATTENUATED, LOOP)
ATTENUATION_BENCH = "attenuation"
REFERENCE_BENCHES = ("reference", "startup")
LOOP_BENCHES      = ("dcoc",)
REFERENCE_OUTPUT  = ("reference", "i_out_ua")
TAIL_REFERENCE    = ("startup", "tail_ref_ma")
REFERENCE_HZ      = 10e6
STEP_DB           = 2.0
SPECTRUM_FILE     = "noise_spectrum.txt"
SPECTRUM_NAMES    = ["frequency", "vn_nv"]
SPECTRUM_FIGURE   = "vn_in_nv"
SPECTRUM_AGREE    = 1e-3
MISMATCH_BENCH    = "mismatch"
MISMATCH_FIGURE   = "gain_diff_db"
HD3_HEADER        = ["code", "out_mvppd", "hd3_dbc"]
SAMPLE            = re.compile(r"^(\w+?)_sample_(\d+)$")
LISTED            = re.compile(r"^\*\s+(\w+)(?:, extracted by (.+?))?\s*$")
KINDS             = {"model": "model", "model_hd3": "model", "logic": "gate level",
                     "flow": "flow"}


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


def run_corners(config, root="."):
    """Every corner of the configuration, the locked ones first and the others by name."""
    locked = locked_corners(config, root)
    others = sorted(set(read_configuration(config, root).corners) - set(locked))
    return locked + tuple(others)


def ordered(names, locked):
    """Locked corners first, in their own order, then the others by name."""
    first = [name for name in locked if name in names]
    return first + sorted(set(names) - set(first))


# ------------------------------------------------------------------------------
# Bench current, pga_reference and att high
# ------------------------------------------------------------------------------

def settings_where(settings):
    """Deck settings as values.csv prints them after the corner (ibench=0.0)."""
    return " ".join(f"{name}={value}" for name, value in settings)


def setting(text):
    """A deck setting's value: a number where it reads as one, else its text (1p)."""
    try:
        value = float(text)
    except ValueError:
        return text
    if not math.isfinite(value):
        raise MeasureError(f"setting '{text}' is not finite")
    return value


def in_settings(folder_name, corner, settings):
    """Whether a run folder is the one at this corner under these deck settings.

    signoff appends each setting to the corner as it was written, so a row's
    ibench = 0 gives tt_ibench_0 and --at ibench=0 gives tt_ibench_0.0. Numbers
    are compared by value.
    """
    if not (folder_name == corner or folder_name.startswith(corner + "_")):
        return False
    pattern = "".join(rf"_{re.escape(name)}_({NUMBER})" if isinstance(value, float)
                      else rf"_{re.escape(name)}_({re.escape(value)})"
                      for name, value in settings)
    match = re.fullmatch(pattern, folder_name[len(corner):])
    return bool(match) and all(setting(text) == value
                               for text, (_, value) in zip(match.groups(), settings))


def mode_words(settings):
    if settings == BENCH_CURRENT:
        return "with the bench current"
    if settings == REFERENCE:
        return f"with pga_reference ({settings_where(settings)})"
    if settings == ATTENUATED:
        return f"with att high ({settings_where(settings)})"
    if settings == LOOP:
        return f"with dcoc high ({settings_where(settings)})"
    return f"at {settings_where(settings)}"


def row_settings(row):
    """A row's at table as deck settings, or None for a sweep, which has no single setting."""
    settings = []
    for name, value in row.at:
        if isinstance(value, tuple):
            return None
        try:
            settings.append((name, setting(str(value))))
        except MeasureError as error:
            raise MeasureError(f"row {row.name}: {error}") from None
    return tuple(settings)


def table_mode(row):
    """The mode whose tables show a row.

    The reference's own benches go with pga_reference, and the loop's own bench
    and every row with dcoc high, pga_reference or not, go with dcoc high.
    """
    settings = row_settings(row)
    if row.bench in REFERENCE_BENCHES and settings == BENCH_CURRENT:
        return REFERENCE
    if row.bench in LOOP_BENCHES and settings == BENCH_CURRENT:
        return LOOP
    if settings and LOOP[0] in settings:
        return LOOP
    return settings


def place(where):
    """Corner and deck settings of a values.csv place such as 'tt ibench=0.0, sigma of 3 samples'."""
    words = where.split(",")[0].split()
    if not words:
        raise MeasureError(f"place '{where}' names no corner")
    settings = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not (name and equals and value):
            raise MeasureError(f"place '{where}': unread setting '{word}'")
        try:
            settings.append((name, setting(value)))
        except MeasureError as error:
            raise MeasureError(f"place '{where}': {error}") from None
    return words[0], tuple(sorted(settings))


# ------------------------------------------------------------------------------
# Run folders of one mode
# ------------------------------------------------------------------------------

def folder_corner(name, corners):
    """The longest corner that a run folder's name starts with, or None."""
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    return max(matches, key=len) if matches else None


def corner_folders(run, bench, corners, settings=BENCH_CURRENT):
    """The run folder of a bench at each corner under these deck settings, samples left out.

    A folder under other settings belongs to another mode and is passed over.
    """
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"{base}: no runs of bench {bench}")
    found = {}
    for entry in base.iterdir():
        if not entry.is_dir() or SAMPLE.match(entry.name):
            continue
        corner = folder_corner(entry.name, corners)
        if corner is None:
            raise MeasureError(f"{entry}: not a run at a corner of the configuration")
        if in_settings(entry.name, corner, settings):
            if corner in found:
                raise MeasureError(f"{base}: two runs at {corner} {mode_words(settings)}")
            found[corner] = entry
    if not found:
        raise MeasureError(f"{base}: no runs {mode_words(settings)}")
    return {name: found[name] for name in ordered(found, corners)}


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


def read_responses(run, corners, settings=BENCH_CURRENT):
    """Responses of the 16 codes at every corner of the ac bench in one mode, as corner -> list."""
    responses, problems = {}, []
    for corner, folder in corner_folders(run, "ac", corners, settings).items():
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


def same_corners(run, *kinds):
    """Runs of each kind, as (bench, settings, corner -> data), must stand at the same corners."""
    every = list(dict.fromkeys(corner for _, _, found in kinds for corner in found))
    problems = []
    for bench, settings, found in kinds:
        missing = [corner for corner in every if corner not in found]
        if missing:
            problems.append(f"{Path(run) / 'spec' / bench}: no run {mode_words(settings)} "
                            f"at {', '.join(missing)}")
    if problems:
        raise MeasureError("\n".join(problems))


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
# Gain with att high and loss against att low
# ------------------------------------------------------------------------------

def read_attenuation(run, corners):
    """Responses with att high and losses of the 16 codes at every corner, as two corner -> list.

    The loss is recomputed from through_codeNN.txt and att_codeNN.txt by the
    attenuation post's own measure_code, not read from its log.
    """
    folders = corner_folders(run, ATTENUATION_BENCH, corners, ATTENUATED)
    if TYPICAL not in folders:
        raise MeasureError(f"{Path(run) / 'spec' / ATTENUATION_BENCH}: no {TYPICAL} run")
    responses, losses, problems = {}, {}, []
    for corner, folder in folders.items():
        responses[corner], losses[corner] = [], []
        for code in range(CODES):
            try:
                response = read_response(folder / f"att_code{code:02d}.txt")
                _, _, loss = measure_code(folder, code)
            except MeasureError as error:
                problems.append(str(error))
                continue
            responses[corner].append(response)
            losses[corner].append(loss)
    if problems:
        raise MeasureError("\n".join(problems))
    return responses, losses


def attenuator_table(low, high, losses, typical=TYPICAL):
    """Per code: gain at the typical corner with att low and att high, least and most of att
    high over corners, and the loss at the typical corner with its least and most."""
    high_rows = gain_table(high, typical)
    loss_rows = gain_table(losses, typical)
    if typical not in low or len(low[typical]) != CODES:
        raise MeasureError(f"no {CODES} gains with att low at {typical}")
    return [(code, low[typical][code], high_typical, high_least, high_most,
             loss_typical, loss_least, loss_most)
            for (code, high_typical, high_least, high_most, _),
                (_, loss_typical, loss_least, loss_most, _) in zip(high_rows, loss_rows)]


def combined_range(low, high, step_db=STEP_DB):
    """Least and most gain over both modes' codes at one corner, as (gain, code, att) each,
    and the whole range in steps of step_db."""
    states = [(gain, code, att) for att, gains in ((0, low), (1, high))
              for code, gain in enumerate(gains)]
    if len(states) != 2 * CODES or not all(math.isfinite(gain) for gain, _, _ in states):
        raise MeasureError(f"{len(states)} gains, {2 * CODES} finite ones expected")
    least, most = min(states), max(states)
    return least, most, round((most[0] - least[0]) / step_db)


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


def read_spectra(run, corners):
    """Spectra at every corner of the noise bench, which must include the typical one."""
    folders = corner_folders(run, "noise", corners)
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
# Figures printed in run logs
# ------------------------------------------------------------------------------

def logged(folder, figure):
    """One figure that a run printed in its run.log."""
    log = Path(folder) / "run.log"
    printed = read_figures(log, lambda name: name == figure)
    if figure not in printed:
        raise MeasureError(f"{log}: no {figure}")
    return printed[figure]


def read_reference_currents(run, corners):
    """Output current of the reference and settled tail reference current, as corner -> (uA, mA).

    Both benches must have run at the same corners, the typical one among them.
    """
    found, problems = {}, []
    for bench, figure in (REFERENCE_OUTPUT, TAIL_REFERENCE):
        found[bench] = {}
        try:
            folders = corner_folders(run, bench, corners)
        except MeasureError as error:
            problems.append(str(error))
            continue
        for corner, folder in folders.items():
            try:
                found[bench][corner] = logged(folder, figure)
            except MeasureError as error:
                problems.append(str(error))
    if problems:
        raise MeasureError("\n".join(problems))

    output, tail = found[REFERENCE_OUTPUT[0]], found[TAIL_REFERENCE[0]]
    for have, lack, name in [(output, tail, TAIL_REFERENCE[0]), (tail, output, REFERENCE_OUTPUT[0])]:
        missing = [corner for corner in have if corner not in lack]
        if missing:
            problems.append(f"{Path(run) / 'spec' / name}: no run at {', '.join(missing)}")
    if TYPICAL not in output:
        problems.append(f"{Path(run) / 'spec' / REFERENCE_OUTPUT[0]}: no {TYPICAL} run")
    if problems:
        raise MeasureError("\n".join(problems))
    return {corner: (output[corner], tail[corner]) for corner in ordered(output, corners)}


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
            try:
                values.append(logged(folder, MISMATCH_FIGURE))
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
    corners: tuple = ()


def spread(values, corners, typical=TYPICAL, narrower=(), declared=()):
    """Minimum, typical and maximum over these corners.

    A row with values at every corner, at every one of the narrower set, or
    at exactly the corners that it declares, gives its range, with the
    typical value where the typical corner is among them. One at the typical
    corner alone gives the typical value only, and one declared at a single
    other corner gives that value as its range. Anything else is an error.
    A row that declares its corners is judged on all its values, including
    those outside these corners.
    """
    present = dict(values) if declared else {corner: value for corner, value in values.items()
                                             if corner in corners}
    for whole in (corners, narrower, declared):
        if whole and set(present) == set(whole) and len(whole) > 1:
            return min(present.values()), present.get(typical), max(present.values())
    if set(present) == {typical}:
        return None, present[typical], None
    if len(declared) == 1 and set(present) == set(declared):
        value = present[declared[0]]
        return value, None, value
    every = f"every corner of {', '.join(corners)}"
    if narrower:
        every += f", nor of {', '.join(narrower)}"
    raise MeasureError(f"values at {', '.join(sorted(present)) or 'no corner'}: "
                       f"neither {every} nor {typical} alone")


def by_row(values, corners, rows):
    """values.csv entries at these corners, as row -> ({corner: value}, unit), in file order.

    Each row keeps the entries under its own deck settings, so a row of the
    bench current that signoff also prints beside a run with pga_reference is
    not mixed in. A sampled row's place reads 'corner, sigma of N samples' and
    counts as its corner.
    """
    found = {}
    for (row, where), (value, unit) in values.items():
        corner, settings = place(where)
        if corner not in corners:
            continue
        if row not in rows:
            raise MeasureError(f"row {row} of the run is not in the configuration")
        if settings != row_settings(rows[row]):
            continue
        entry = found.setdefault(row, ({}, unit))
        if entry[1] != unit:
            raise MeasureError(f"row {row} is given in '{entry[1]}' and '{unit}'")
        if corner in entry[0]:
            raise MeasureError(f"row {row} has two values at {corner}")
        entry[0][corner] = value
    return found


def listed_cells(folder):
    """The cells named in the header comments of a run's cells.spice, as cell -> extracting
    tool, or None for a schematic."""
    path = Path(folder) / "cells.spice"
    found = {}
    for line in read_text(path).splitlines():
        match = LISTED.match(line)
        if match:
            found[match[1]] = match[2]
    return found


def bench_netlist(run, bench, corners, settings=BENCH_CURRENT):
    """Cells of every run of a bench at these corners and settings, samples included, as
    cell -> extracting tool or None."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"{base}: no runs of bench {bench}")
    folders = []
    for entry in sorted(base.iterdir()):
        name = corner_of(entry.name)
        corner = folder_corner(name, corners)
        if entry.is_dir() and corner and in_settings(name, corner, settings):
            folders.append(entry)
    if not folders:
        raise MeasureError(f"{base}: no runs {mode_words(settings)} at {', '.join(corners)}")
    kinds = {tuple(sorted(listed_cells(folder).items())) for folder in folders}
    if len(kinds) != 1:
        raise MeasureError(f"{base}: runs differ in their cells or in how they are simulated")
    return dict(kinds.pop())


def rows_of_mode(values, config, corners, mode, root="."):
    """Rows shown in the tables of one mode, as name -> (Row, {corner: value}, unit)."""
    rows = {row.name: row for row in read_configuration(config, root).rows}
    found = {}
    for name, (corner_values, unit) in by_row(values, corners, rows).items():
        shown = table_mode(rows[name])
        if shown not in MODES:
            raise MeasureError(f"row {name}: values {mode_words(shown)} belong to no table")
        if shown == mode:
            found[name] = (rows[name], corner_values, unit)
    return found


def simulated_as(tool):
    return f"extracted by {tool}" if tool else "a schematic"


def characteristics(run, values, config, corners, mode=BENCH_CURRENT, root=".", narrower=(),
                    among=None):
    """One line for each figure of a mode with values at these corners, and the extracted cells.

    Values are read at the corners in among, or at these corners where among
    is not given. Rows that share a figure and deck settings (stretch rows, a
    row at tt alone) are shown once, by the row with the most corners. A row
    may also span the narrower set alone. Benches may instantiate different
    cells, but every cell that two of them list must be simulated alike in both.
    """
    chosen = {}
    for name, (row, corner_values, unit) in rows_of_mode(values, config, among or corners, mode,
                                                         root).items():
        key = (row.bench, row.figure, row_settings(row))
        if key not in chosen or len(corner_values) > len(chosen[key][1]):
            chosen[key] = (row, corner_values, unit)

    lines, netlists = [], {}
    for row, corner_values, unit in chosen.values():
        try:
            minimum, typical, maximum = spread(corner_values, corners, narrower=narrower,
                                               declared=row.corners)
        except MeasureError as error:
            raise MeasureError(f"row {row.name}: {error}") from None
        kind = KINDS.get(row.bench)
        if kind is None:
            drawn = tuple(corners) + tuple(corner for corner in corner_values
                                           if corner not in corners)
            cells = bench_netlist(run, row.bench, drawn, row_settings(row))
            for cell, tool in cells.items():
                bench, other = netlists.setdefault(cell, (row.bench, tool))
                if other != tool:
                    raise MeasureError(f"bench {row.bench} simulates {cell} as "
                                       f"{simulated_as(tool)}, bench {bench} as "
                                       f"{simulated_as(other)}")
            kind = "extracted" if any(cells.values()) else "schematic"
        lines.append(Characteristic(row.name, row.about or row.name, minimum, typical, maximum,
                                    unit, kind, tuple(ordered(corner_values, corners))))
    if not lines:
        raise MeasureError(f"no row {mode_words(mode)} has values at {', '.join(corners)}")
    return lines, {cell: tool for cell, (_, tool) in netlists.items() if tool}


def spanned_characteristics(run, values, config, corners, locked, mode, root="."):
    """Lines of the rows of a mode over the corners where they have values.

    Every locked corner must be among them. Rows drawn at the locked corners
    alone, such as the sampled ones, keep their range over those. A row that
    declares its corners (an hd3 row at its worst corner) is taken where it is
    drawn and widens the span only when every row of the mode declares its own.
    """
    rows = rows_of_mode(values, config, corners, mode, root)
    free = [corner_values for row, corner_values, _ in rows.values() if not row.corners]
    free = free or [corner_values for _, corner_values, _ in rows.values()]
    spanned = {corner for corner_values in free for corner in corner_values}
    missing = [corner for corner in locked if corner not in spanned]
    if missing:
        raise MeasureError(f"no row {mode_words(mode)} has a value at {', '.join(missing)}")
    span = tuple(ordered(spanned, corners))
    lines, extracted = characteristics(run, values, config, span, mode, root, narrower=locked,
                                       among=corners)
    return lines, extracted, span


def read_run_values(run):
    return read_values(Path(run) / "spec" / "values.csv")


# ------------------------------------------------------------------------------
# Data of every figure
# ------------------------------------------------------------------------------

def figure_data(config, run, run_name, noise_run, model_hd3):
    """Everything the figures show, read before any is drawn. Every failure is reported."""
    locked = locked_corners(config)
    corners = run_corners(config)
    label = run_label(run, run_name)
    same = Path(noise_run).resolve() == Path(run).resolve()

    steps = [("noise_label",         lambda: label if same else run_label(noise_run)),
             ("responses",           lambda: read_responses(run, corners)),
             ("reference_responses", lambda: read_responses(run, corners, REFERENCE)),
             ("attenuated",          lambda: read_attenuation(run, corners)[0]),
             ("loop_responses",      lambda: read_responses(run, corners, LOOP)),
             ("spectra",             lambda: read_spectra(noise_run, corners)),
             ("samples",             lambda: read_samples(run, locked)),
             ("hd3",                 lambda: read_hd3_sweep(model_hd3)),
             ("hd3_limit",           lambda: bench_limit(config, "hd3"))]
    data, problems = {"label": label}, []
    for name, step in steps:
        try:
            data[name] = step()
        except MeasureError as error:
            problems.append(str(error))
    kinds = [("ac", BENCH_CURRENT, "responses"), ("ac", REFERENCE, "reference_responses"),
             (ATTENUATION_BENCH, ATTENUATED, "attenuated"), ("ac", LOOP, "loop_responses")]
    if all(name in data for _, _, name in kinds):
        try:
            same_corners(run, *[(bench, settings, data[name]) for bench, settings, name in kinds])
        except MeasureError as error:
            problems.append(str(error))
    if problems:
        raise MeasureError("\n".join(problems))
    return data
