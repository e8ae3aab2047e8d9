# ------------------------------------------------------------------------------
# measure/records.py    signoff run outputs and generated pages
# ------------------------------------------------------------------------------

import csv
import io
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from measure.core import MeasureError

NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRAILER    = rf"\s+at\s*=\s*{NUMBER}|\s+from\s*=\s*{NUMBER}\s+to\s*=\s*{NUMBER}"
FIGURE     = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:{TRAILER})?\s*$")
FIRST_NAME = re.compile(r"^\s*([A-Za-z_]\w*)")
ROW_LINE   = re.compile(r"^row (\w+), ([^:]+): (.*)$")
VALUES_CSV = ["row", "where", "value", "unit", "netlist"]
RST_ESCAPE = re.compile(r"([\\*`|])")


# ------------------------------------------------------------------------------
# Files of one run
# ------------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def read_status(path):
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"{path}: '{text}' is not an exit status")
    return int(text)


def read_command(path):
    lines = read_text(path).strip().splitlines()
    if len(lines) != 1 or not lines[0].strip():
        raise MeasureError(f"{path}: expected one command line, found {len(lines)}")
    return lines[0].strip()


def sample_folders(run, bench, corner, samples=None):
    """Run folders of a bench's mismatch samples at one corner, in sample order.

    With samples given they must be numbered exactly 1 to samples, otherwise
    1 to however many there are, without a gap.
    """
    base = Path(run) / "spec" / bench
    found = {}
    if base.is_dir():
        for entry in base.iterdir():
            match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", entry.name)
            if match:
                found[int(match[1])] = entry

    if samples is None:
        if not found:
            raise MeasureError(f"{base}: no samples at {corner}")
        if sorted(found) != list(range(1, len(found) + 1)):
            raise MeasureError(f"{base}: samples at {corner} are not numbered 1 to {len(found)}")
        samples = len(found)
    elif not base.is_dir():
        raise MeasureError(f"{base}: no run folders")
    elif sorted(found) != list(range(1, samples + 1)):
        raise MeasureError(f"{base}: {len(found)} samples at {corner} found, "
                           f"{samples} asked for (1 to {samples})")
    return [found[index] for index in range(1, samples + 1)]


def read_figures(path, wanted):
    """Figures whose names pass wanted(name), as name -> value, from a run or post log.

    A line that starts with a wanted name but is not 'name = number' is an error,
    and so is a name printed twice.
    """
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        first = FIRST_NAME.match(line)
        if not first or not wanted(first[1]):
            continue
        match = FIGURE.match(line)
        if not match or match[1] != first[1]:
            raise MeasureError(f"{path}:{number}: garbled figure line '{line.strip()}'")
        name, value = match[1], float(match[2])
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def read_csv(path, header):
    """Data lines of a CSV file with this exact header, as (line number, fields)."""
    reader = csv.reader(io.StringIO(read_text(path)))
    found = next(reader, None)
    if found != header:
        raise MeasureError(f"{path}: header {found}, expected {header}")
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        yield number, fields


def read_values(path):
    """Rows of signoff's spec/values.csv, as (row, where) -> (value, unit)."""
    values = {}
    for number, fields in read_csv(path, VALUES_CSV):
        row, where, value, unit, _ = fields
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: value '{value}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value of {row} is not finite")
        if (row, where) in values:
            raise MeasureError(f"{path}:{number}: row {row} at '{where}' given twice")
        values[(row, where)] = (value, unit)
    return values


def read_verdicts(text, where="signoff log"):
    """signoff's 'row NAME, STATUS: DETAIL' lines, as name -> (status, detail)."""
    verdicts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise MeasureError(f"{where}:{number}: unread row line '{line}'")
        name, status, detail = match.groups()
        if status.startswith("met"):
            status = "met"
        elif status.startswith("missed"):
            status = "missed"
        elif status != "not measured":
            raise MeasureError(f"{where}:{number}: unknown status '{status}' of row {name}")
        if name in verdicts:
            raise MeasureError(f"{where}:{number}: row {name} judged twice")
        verdicts[name] = (status, detail)
    return verdicts


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    locked: bool
    about: str
    corners: tuple = ()
    samples: int | None = None
    at: tuple = ()

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts)


@dataclass(frozen=True)
class Configuration:
    path: Path
    corners: dict
    benches: tuple
    rows: tuple


def load_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_configuration(path, root="."):
    """A configuration with its includes: corners, bench names and spec rows.

    Rows from a file named *.limits.toml are the locked ones.
    """
    root = Path(root)
    corners, benches, rows = {}, [], []
    _gather(Path(path), root, corners, benches, rows, seen=[])
    return Configuration(Path(path), corners, tuple(benches), tuple(rows))


def _gather(path, root, corners, benches, rows, seen):
    if path in seen:
        raise MeasureError(f"{path}: included twice")
    seen.append(path)
    data = load_toml(root / path)

    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _gather(Path(include), root, corners, benches, rows, seen)

    for corner in data.get("corner", []):
        name = corner.get("name")
        if not name:
            raise MeasureError(f"{path}: a corner has no name")
        if name in corners:
            raise MeasureError(f"{path}: corner {name} defined twice")
        corners[name] = corner
    for bench in data.get("bench", []):
        benches.append(bench["name"])

    locked = path.name.endswith(".limits.toml")
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), bool(spec.get("stretch", False)), locked,
                        spec.get("about", ""), tuple(spec.get("corners", ())),
                        spec.get("samples"), deck_settings(path, spec)))


def deck_settings(path, spec):
    """A row's at table as sorted (name, value) pairs, a sweep's values as a tuple."""
    at = spec.get("at", {})
    if not isinstance(at, dict):
        raise MeasureError(f"{path}: at of row {spec['name']} is not a table")
    return tuple(sorted((name, tuple(value) if isinstance(value, list) else value)
                        for name, value in at.items()))


# ------------------------------------------------------------------------------
# Generated pages
# ------------------------------------------------------------------------------

def plain(text):
    """Text for a table cell, with reStructuredText's markup characters escaped."""
    text = " ".join(str(text).split())
    text = RST_ESCAPE.sub(r"\\\1", text)
    return re.sub(r"_(?=\s|$)", r"\\_", text)


def significant(value, digits=4):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def heading(text, mark):
    return [text, mark * len(text), ""]


def page_start(generator, made_by, title):
    """The comment that marks a generated page, then its title."""
    return [f".. Generated by {generator} through '{made_by}'.",
            ".. Do not edit by hand. Rerun the make target to update this page.",
            "",
            "=" * len(title), title, "=" * len(title), ""]


def table(title, header, body):
    """A simple table under a '.. table::' directive; no cell may be empty in column 1."""
    for cells in body:
        if not cells[0].strip():
            raise MeasureError(f"table '{title}': empty first cell")
    widths = [max(len(cells[column]) for cells in [header] + body) for column in range(len(header))]
    widths = [max(width, 1) for width in widths]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    lines = [f".. table:: {title}", "", rule, line(header), rule]
    lines += [line(cells) for cells in body]
    lines += [rule]
    return ["   " + text if text and not text.startswith("..") else text for text in lines] + [""]


def write_page(path, text):
    # Write beside the target and rename, so a failure leaves the old page intact
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    temporary.parent.mkdir(parents=True, exist_ok=True)
    temporary.write_text(text)
    os.replace(temporary, path)
