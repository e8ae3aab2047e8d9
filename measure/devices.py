#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure/devices.py    nmos gm/Id sweeps to the device table
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT             = "ihp-sg13g2"
MODEL_LIBRARY   = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT       = "libs.tech/ngspice/.spiceinit"
FIELDS          = ("vgs", "jd", "gmid", "ft", "cgg", "cgd", "cdd", "vdsat", "id")
AC_FREQ_MHZ     = 100
LENGTHS_UM      = (0.13, 0.26)
VDS_MAIN        = 0.25
VDS_SIDE        = (0.20, 0.30)
JD_NODES        = (2, 4, 7, 10, 14, 20, 30)
MAX_JOBS        = 4
RUN_TIMEOUT_S   = 600
VGS_TOLERANCE   = 1e-9
WIDTH_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp_c: int


CORNERS = (Corner("tt", "mos_tt", 27),
           Corner("ss", "mos_ss", 85))


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    vgs: tuple
    finger_um: float
    fingers: int

    @property
    def width_um(self):
        return self.finger_um * self.fingers


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

# Fail on every line that is neither a point nor known chatter, so a new
# warning is read by someone before the table is trusted.
BENIGN = [re.compile(pattern) for pattern in (
    r"^Note: No compatibility mode selected!$",
    r"^Circuit: ",
    r"^Doing analysis at TEMP = ",
    r"^Using SPARSE ",
    r"^No\. of Data Rows : \d+$",
    r"^Reference value : ",
    r"^Note: Simulation executed from \.control section$",
)]
ERROR    = re.compile(r"\berror\b|\bfatal\b|singular matrix|aborted|"
                      r"timestep too small|no convergence", re.IGNORECASE)
VERSION  = re.compile(r"^\*\* (ngspice-\S+) : ")
NUMBER   = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FOREACH  = re.compile(r"^\s*foreach\s+vgs\s+(.+)$", re.MULTILINE)
FINGER   = re.compile(r"^\.param\s.*\bfinger=(\S+)u\b", re.MULTILINE)
FINGERS  = re.compile(r"^\.param\s.*\bfingers=(\d+)\b", re.MULTILINE)


def parse_number(text, where):
    if not NUMBER.match(text):
        raise DeviceError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DeviceError(f"{where}: '{text}' is not finite")
    return value


def parse_point(line, where="point"):
    words = line.split()
    if not words or words[0] != "point":
        raise DeviceError(f"{where}: not a point line: '{line.strip()}'")

    values = {}
    for word in words[1:]:
        name, equals, text = word.partition("=")
        if not equals or name not in FIELDS:
            raise DeviceError(f"{where}: unexpected field '{word}'")
        if name in values:
            raise DeviceError(f"{where}: field {name} given twice")
        values[name] = parse_number(text, f"{where}: {name}")

    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise DeviceError(f"{where}: missing {', '.join(missing)}")
    return values


def parse_run(text, deck, where="ngspice"):
    lines = [raw.strip() for raw in text.splitlines()]

    # stderr follows stdout in the log, so look for errors before the points
    for number, line in enumerate(lines, start=1):
        if ERROR.search(line):
            raise DeviceError(f"{where}:{number}: ngspice reports '{line}'")

    points = []
    for number, line in enumerate(lines, start=1):
        here = f"{where}:{number}"
        if line.startswith("point"):
            points.append(parse_point(line, here))
        elif line and not any(pattern.match(line) for pattern in BENIGN):
            raise DeviceError(f"{here}: unexpected line '{line}'")

    if len(points) != len(deck.vgs):
        raise DeviceError(f"{where}: {len(points)} points, the deck sweeps {len(deck.vgs)}")
    data = {name: np.array([point[name] for point in points]) for name in FIELDS}
    check_points(data, deck, where)
    return data


def check_points(data, deck, where):
    if np.any(np.abs(data["vgs"] - np.asarray(deck.vgs)) > VGS_TOLERANCE):
        raise DeviceError(f"{where}: Vgs points do not follow the deck sweep")
    for name in FIELDS[1:]:
        if np.any(data[name] <= 0):
            raise DeviceError(f"{where}: {name} is not positive at every point")
    if np.any(np.diff(data["jd"]) <= 0):
        raise DeviceError(f"{where}: jd does not rise with Vgs")

    # jd is in A/m, so id/jd is the width in m
    width_um = data["id"] / data["jd"] * 1e6
    if np.any(np.abs(width_um / deck.width_um - 1) > WIDTH_TOLERANCE):
        raise DeviceError(f"{where}: id/jd gives {width_um.min():.4g} um, "
                          f"the deck has {deck.width_um:g} um")


def ngspice_version(text, where="ngspice"):
    for line in text.splitlines():
        match = VERSION.match(line.strip())
        if match:
            return match.group(1)
    raise DeviceError(f"{where}: no version line")


def query_version(ngspice):
    try:
        result = subprocess.run([ngspice, "-v"], capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise DeviceError(f"{ngspice}: not found") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"{ngspice} -v: no answer in {RUN_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise DeviceError(f"{ngspice} -v: exited with {result.returncode}")
    return ngspice_version(result.stdout + result.stderr, f"{ngspice} -v")


def read_deck(text, where="deck"):
    found = {}
    for name, pattern in (("foreach vgs", FOREACH), ("finger", FINGER), ("fingers", FINGERS)):
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise DeviceError(f"{where}: {len(matches)} '{name}' settings, expected 1")
        found[name] = matches[0]

    vgs = tuple(parse_number(word, f"{where}: foreach") for word in found["foreach vgs"].split())
    if len(vgs) < 2 or any(b <= a for a, b in zip(vgs, vgs[1:])):
        raise DeviceError(f"{where}: Vgs sweep is not increasing")
    finger_um = parse_number(found["finger"], f"{where}: finger")
    fingers = int(found["fingers"])
    if finger_um <= 0 or fingers < 1:
        raise DeviceError(f"{where}: finger {finger_um:g} um, fingers {fingers}")
    return Deck(vgs, finger_um, fingers)


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def interpolate_log(jd, values, nodes):
    jd = np.asarray(jd, dtype=float)
    values = np.asarray(values, dtype=float)
    nodes = np.asarray(nodes, dtype=float)
    if jd.shape != values.shape or jd.size < 2:
        raise DeviceError("jd and values differ in length or hold fewer than 2 points")
    if np.any(jd <= 0) or np.any(np.diff(jd) <= 0):
        raise DeviceError("jd must be positive and increasing")
    outside = nodes[(nodes < jd[0]) | (nodes > jd[-1])]
    if outside.size:
        raise DeviceError(f"{outside[0]:g} uA/um is outside the swept "
                          f"{jd[0]:.4g} to {jd[-1]:.4g} uA/um")
    return np.interp(np.log(nodes), np.log(jd), values)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    corner: Corner
    length_um: float
    vds: float

    @property
    def folder_name(self):
        return (f"{self.corner.name}_l{round(self.length_um * 1000)}n"
                f"_vds{round(self.vds * 1000)}m")


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    paths = (kit / MODEL_LIBRARY, kit / SPICEINIT)
    for path in paths:
        if not path.is_file():
            raise DeviceError(f"{path} is missing")
    return paths


def simulate(run, kit, deck_path, deck, build, ngspice):
    library, spiceinit = kit
    folder = build / run.folder_name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    shutil.copy(deck_path, folder / deck_path.name)
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "header.spice").write_text(
        f"* header.spice    {run.corner.name} {run.corner.temp_c} C, "
        f"L {run.length_um:g} um, Vds {run.vds:.2f} V\n"
        f".lib {library} {run.corner.section}\n"
        f".temp {run.corner.temp_c}\n"
        f".param lch={run.length_um:g}u vds={run.vds:.2f}\n")

    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder,
                                env=environment, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise DeviceError(f"{ngspice}: not found") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"{folder}: ngspice ran over {RUN_TIMEOUT_S} s") from None

    text = result.stdout + result.stderr
    log = folder / "ngspice.log"
    log.write_text(text)
    if result.returncode != 0:
        raise DeviceError(f"{log}: ngspice exited with {result.returncode}")
    return parse_run(text, deck, str(log))


def simulate_all(runs, kit, deck_path, deck, build, ngspice, jobs):
    def attempt(run):
        try:
            return simulate(run, kit, deck_path, deck, build, ngspice), None
        except DeviceError as error:
            return None, f"{run.folder_name}: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(attempt, runs))

    problems = [problem for _, problem in outcomes if problem]
    if problems:
        raise DeviceError("\n".join(problems))
    return {run: data for run, (data, _) in zip(runs, outcomes)}


# ------------------------------------------------------------------------------
# Table page
# ------------------------------------------------------------------------------

def significant(value, digits=3):
    if not math.isfinite(value):
        raise DeviceError(f"cannot print {value}")
    if value == 0:
        return "0"
    value = float(f"{value:.{digits}g}")
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def rule(widths, mark="="):
    return "  ".join(mark * width for width in widths)


def row(cells, widths, numeric=True):
    first, *rest = cells
    align = str.rjust if numeric else str.ljust
    line = [first.ljust(widths[0])] + [align(cell, width) for cell, width in zip(rest, widths[1:])]
    return "  ".join(line).rstrip()


def column_widths(rows):
    return [max(len(cells[column]) for cells in rows) for column in range(len(rows[0]))]


def indented(lines):
    return ["   " + line if line else line for line in lines] + [""]


def main_table(data, deck):
    header = ["jd (uA/um)", "gm/Id (1/V)", "fT (GHz)", "Cgg (fF/um)",
              "Cgd (fF/um)", "Cdd (fF/um)", "Vdsat (V)"]
    femto_per_um = 1e15 / deck.width_um
    columns = [data["gmid"], data["ft"] / 1e9, data["cgg"] * femto_per_um,
               data["cgd"] * femto_per_um, data["cdd"] * femto_per_um, data["vdsat"]]
    interpolated = [interpolate_log(data["jd"], column, JD_NODES) for column in columns]
    body = [[f"{node:g}"] + [significant(column[index]) for column in interpolated]
            for index, node in enumerate(JD_NODES)]

    widths = column_widths([header] + body)
    return [rule(widths), row(header, widths), rule(widths),
            *(row(cells, widths) for cells in body), rule(widths)]


def side_table(low, high):
    spans = ["gm/Id (1/V)", "fT (GHz)"]
    units = ["uA/um"] + [f"{vds:.2f} V" for vds in VDS_SIDE] * 2
    columns = [low["gmid"], high["gmid"], low["ft"] / 1e9, high["ft"] / 1e9]
    jds = [low["jd"], high["jd"], low["jd"], high["jd"]]
    interpolated = [interpolate_log(jd, column, JD_NODES) for jd, column in zip(jds, columns)]
    body = [[f"{node:g}"] + [significant(column[index]) for column in interpolated]
            for index, node in enumerate(JD_NODES)]

    # Each span heads two columns, so widen the pair until the heading fits
    widths = column_widths([units] + body)
    widths[0] = max(widths[0], len("jd"))
    for span, first in zip(spans, (1, 3)):
        while widths[first] + widths[first + 1] + 2 < len(span):
            widths[first] += 1
            widths[first + 1] += 1
    pairs = [widths[0], widths[1] + widths[2] + 2, widths[3] + widths[4] + 2]

    titles = row(["jd"] + spans, pairs, numeric=False)
    underline = rule(pairs, "-")
    return [rule(widths), titles, underline, row(units, widths), rule(widths),
            *(row(cells, widths) for cells in body), rule(widths)]


def heading(text, mark):
    return [text, mark * len(text), ""]


def page(results, deck, version, made_by):
    lines = [f".. Generated by measure/devices.py through '{made_by}'.",
             ".. Do not edit by hand. Rerun the make target to update this page.",
             ""]
    title = "sg13_lv_nmos Device Table"
    lines += ["=" * len(title), title, "=" * len(title), ""]

    lines += heading("1 Device and Method", "=")
    lines += [f"The device is one sg13_lv_nmos of {deck.fingers} fingers of "
              f"{deck.finger_um:g} um (W = {deck.width_um:g} um) with source and bulk grounded, swept "
              f"in Vgs at fixed Vds with {version}, and fT is gm/(2 pi Cgg) with gm from "
              f"the operating point and Cgg from an AC analysis at {AC_FREQ_MHZ} MHz.",
              "",
              "Cgd is read from the gate current with the drain driven and is therefore the "
              "Miller capacitance, overlap included. Cdd is the total capacitance at the drain "
              "in the same analysis and contains Cgd and the drain junction. Capacitances are "
              "given per um of total gate width.",
              "",
              "Every figure is interpolated linearly in log(jd) onto fixed current densities "
              "to line up the rows across corners and lengths. A density outside the swept "
              "range stops the generator rather than being extrapolated.",
              ""]

    lengths = ", ".join(f"{length:g}" for length in LENGTHS_UM)
    voltages = ", ".join(f"{vds:.2f}" for vds in sorted(VDS_SIDE + (VDS_MAIN,)))
    conditions_header = ["Corner", "Models", "Temperature (C)", "L (um)", "Vds (V)", "Vgs (V)"]
    conditions = [[corner.name, corner.section, f"{corner.temp_c}", lengths, voltages,
                   f"{deck.vgs[0]:.2f} to {deck.vgs[-1]:.2f}"] for corner in CORNERS]
    widths = column_widths([conditions_header] + conditions)
    lines += ["Every table on this page comes from the make target device-table, which "
              "makes one run per corner, length and Vds as listed in Table 1.",
              "",
              ".. table:: Table 1. Simulation runs",
              ""]
    lines += indented([rule(widths), row(conditions_header, widths, numeric=False),
                       rule(widths),
                       *(row(cells, widths, numeric=False) for cells in conditions),
                       rule(widths)])

    table = 2
    for section, corner in enumerate(CORNERS, start=2):
        lines += heading(f"{section} {corner.name.upper()} Corner, {corner.temp_c} C", "=")
        for subsection, length in enumerate(LENGTHS_UM, start=1):
            lines += heading(f"{section}.{subsection} L = {length:g} um", "-")
            label = f"{corner.name}, {corner.temp_c} C, L = {length:g} um"

            main = results[Run(corner, length, VDS_MAIN)]
            lines += [f"Table {table} gives the {corner.name} figures at {corner.temp_c} C "
                      f"for L = {length:g} um and Vds = {VDS_MAIN:.2f} V.",
                      "",
                      f".. table:: Table {table}. {label}, Vds = {VDS_MAIN:.2f} V",
                      ""]
            lines += indented(main_table(main, deck))
            table += 1

            low, high = (results[Run(corner, length, vds)] for vds in VDS_SIDE)
            lines += [f"Table {table} shows gm/Id and fT at Vds = {VDS_SIDE[0]:.2f} V and "
                      f"{VDS_SIDE[1]:.2f} V for the same current densities.",
                      "",
                      f".. table:: Table {table}. {label}, Vds sensitivity",
                      ""]
            lines += indented(side_table(low, high))
            table += 1

    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Build the sg13_lv_nmos device table.")
    parser.add_argument("--deck", type=Path, required=True)
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--made-by", required=True)
    parser.add_argument("-o", "--output", type=Path, required=True)
    return parser.parse_args()


def main():
    options = arguments()
    try:
        if not 1 <= options.jobs <= MAX_JOBS:
            raise DeviceError(f"--jobs {options.jobs} is outside 1 to {MAX_JOBS}")
        try:
            deck = read_deck(options.deck.read_text(), str(options.deck))
        except OSError as error:
            raise DeviceError(f"{options.deck}: cannot read ({error.strerror})") from None

        runs = [Run(corner, length, vds) for corner in CORNERS for length in LENGTHS_UM
                for vds in sorted(VDS_SIDE + (VDS_MAIN,))]
        kit = kit_paths()
        version = query_version(options.ngspice)
        results = simulate_all(runs, kit, options.deck.resolve(), deck,
                               options.build.resolve(), options.ngspice, options.jobs)
        text = page(results, deck, version, options.made_by)
    except DeviceError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # Write beside the target and rename, so a failure leaves the old page intact
    temporary = options.output.with_name(options.output.name + ".tmp")
    temporary.parent.mkdir(parents=True, exist_ok=True)
    temporary.write_text(text)
    os.replace(temporary, options.output)


if __name__ == "__main__":
    main()
