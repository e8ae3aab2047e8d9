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
FIELDS          = ("vds", "vgs", "jd", "gmid", "ft", "cgg", "cgd", "cdd", "vdsat",
                   "rgate", "id")
AC_FREQ_MHZ     = 100
GATE_FREQ_GHZ   = 10
WIDTH_UM        = 200
VDS_MAIN        = 0.25
VDS_SIDE        = (0.20, 0.30)
JD_NODES        = (2, 4, 7, 10, 14, 20, 30)
MAX_JOBS        = 4
RUN_TIMEOUT_S   = 600
VGS_TOLERANCE   = 1e-9
WIDTH_TOLERANCE = 1e-3
RGATE_SPREAD    = 0.01

# swept and tabled finger widths per length
FINGERS_UM      = {0.13: (2, 5, 10), 0.26: (10,)}
TABLED_UM       = {0.13: (5, 10), 0.26: (10,)}

# densities of the finger width table
COST_JD         = (8.75, 20)

# outer fringe capacitance per um of finger width, cfrw times ng in
# sg13g2_moslv_parm.lib (sg13g2_lv_nmos_psp)
FRINGE_F        = 2e-16

# Salicided n+ gate poly, from "SG13G2 Process Specification", Rev. 1.2. The
# sheet resistance and temperature coefficients are those of Rsil in section 2.7,
# with T0 from Attachment A (A.af), and the gate contact is RCM1NPLY in section
# 2.14. The model has no lateral gate resistance (RSHG is zero unless rfmode=1),
# so it is computed from these.
POLY_SHEET_OHM  = 7.0
POLY_TC1        = 3100e-6
POLY_TC2        = 0.3e-6
POLY_T0_K       = 300.0
CONTACT_OHM     = 15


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
    vds: tuple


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
FOREACH  = {name: re.compile(rf"^\s*foreach\s+{name}\s+(.+)$", re.MULTILINE)
            for name in ("vgs", "vds")}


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


def parse_run(text, deck, width_um, where="ngspice"):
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

    expected = len(deck.vds) * len(deck.vgs)
    if len(points) != expected:
        raise DeviceError(f"{where}: {len(points)} points, the deck sweeps {expected}")

    # Vds is the outer loop of the deck
    sweeps = {}
    for index, vds in enumerate(deck.vds):
        group = points[index * len(deck.vgs):(index + 1) * len(deck.vgs)]
        data = {name: np.array([point[name] for point in group]) for name in FIELDS}
        here = f"{where}: Vds {vds:.2f} V"
        if np.any(np.abs(data["vds"] - vds) > VGS_TOLERANCE):
            raise DeviceError(f"{here}: points do not follow the deck's Vds sweep")
        check_points(data, deck, width_um, here)
        sweeps[vds] = data
    return sweeps


def check_points(data, deck, width_um, where):
    if np.any(np.abs(data["vgs"] - np.asarray(deck.vgs)) > VGS_TOLERANCE):
        raise DeviceError(f"{where}: Vgs points do not follow the deck sweep")
    for name in FIELDS:
        if name != "vgs" and np.any(data[name] <= 0):
            raise DeviceError(f"{where}: {name} is not positive at every point")
    if np.any(np.diff(data["jd"]) <= 0):
        raise DeviceError(f"{where}: jd does not rise with Vgs")

    # jd is in A/m, so id/jd is the width in m
    measured_um = data["id"] / data["jd"] * 1e6
    if np.any(np.abs(measured_um / width_um - 1) > WIDTH_TOLERANCE):
        raise DeviceError(f"{where}: id/jd gives {measured_um.min():.4g} um, "
                          f"the run has {width_um:g} um")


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
    sweeps = {}
    for name, pattern in FOREACH.items():
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise DeviceError(f"{where}: {len(matches)} 'foreach {name}' settings, expected 1")
        values = tuple(parse_number(word, f"{where}: foreach {name}")
                       for word in matches[0].split())
        if not values or any(b <= a for a, b in zip(values, values[1:])):
            raise DeviceError(f"{where}: {name} sweep is not increasing")
        sweeps[name] = values

    if len(sweeps["vgs"]) < 2:
        raise DeviceError(f"{where}: vgs sweep is not increasing")
    wanted = tuple(sorted(VDS_SIDE + (VDS_MAIN,)))
    if len(sweeps["vds"]) != len(wanted) \
            or not np.allclose(sweeps["vds"], wanted, rtol=0, atol=VGS_TOLERANCE):
        listed = ", ".join(f"{vds:g}" for vds in wanted)
        raise DeviceError(f"{where}: the tables need Vds {listed}")
    return Deck(sweeps["vgs"], sweeps["vds"])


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
# Gate resistance
# ------------------------------------------------------------------------------

def poly_sheet(temp_c):
    rise = temp_c + 273.15 - POLY_T0_K
    return POLY_SHEET_OHM * (1 + POLY_TC1 * rise + POLY_TC2 * rise ** 2)


def finger_poly_resistance(sheet, finger_um, length_um):
    # distributed along a finger fed from one end
    return sheet * finger_um / (3 * length_um)


def model_gate_resistance(rgate, where="rgate"):
    rgate = np.asarray(rgate, dtype=float)
    middle = float(np.median(rgate))
    if middle <= 0 or np.any(np.abs(rgate / middle - 1) > RGATE_SPREAD):
        raise DeviceError(f"{where}: gate resistance runs from {rgate.min():.4g} to "
                          f"{rgate.max():.4g} Ohm over the sweep, not one series value")
    return middle


def gate_resistance(temp_c, length_um, finger_um, model_ohm):
    # model_ohm is for the whole device, whose fingers are in parallel
    fingers = finger_count(WIDTH_UM, finger_um)
    finger_ohm = finger_poly_resistance(poly_sheet(temp_c), finger_um, length_um)
    return finger_ohm + model_ohm * fingers, finger_ohm / fingers + model_ohm


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def finger_count(width_um, finger_um):
    fingers = round(width_um / finger_um)
    if fingers < 1 or abs(fingers * finger_um / width_um - 1) > WIDTH_TOLERANCE:
        raise DeviceError(f"{width_um:g} um is no whole number of {finger_um:g} um fingers")
    return fingers


@dataclass(frozen=True)
class Run:
    corner: Corner
    length_um: float
    finger_um: float

    @property
    def fingers(self):
        return finger_count(WIDTH_UM, self.finger_um)

    @property
    def folder_name(self):
        return (f"{self.corner.name}_l{round(self.length_um * 1000)}n"
                f"_f{round(self.finger_um * 1000)}n")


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
        f"L {run.length_um:g} um, {run.fingers} fingers of {run.finger_um:g} um\n"
        f".lib {library} {run.corner.section}\n"
        f".temp {run.corner.temp_c}\n"
        f".param lch={run.length_um:g}u finger={run.finger_um:g}u fingers={run.fingers}\n")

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
    return parse_run(text, deck, WIDTH_UM, str(log))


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


def main_table(data):
    header = ["jd (uA/um)", "gm/Id (1/V)", "fT (GHz)", "Cgg (fF/um)",
              "Cgd (fF/um)", "Cdd (fF/um)", "Vdsat (V)"]
    femto_per_um = 1e15 / WIDTH_UM
    columns = [data["gmid"], data["ft"] / 1e9, data["cgg"] * femto_per_um,
               data["cgd"] * femto_per_um, data["cdd"] * femto_per_um, data["vdsat"]]
    interpolated = [interpolate_log(data["jd"], column, JD_NODES) for column in columns]
    body = [[f"{node:g}"] + [significant(column[index]) for column in interpolated]
            for index, node in enumerate(JD_NODES)]

    widths = column_widths([header] + body)
    return [rule(widths), row(header, widths), rule(widths),
            *(row(cells, widths) for cells in body), rule(widths)]


def spanned_table(spans, units, body):
    # widen spanned columns to fit their titles
    widths = column_widths([units] + body)
    groups = []
    first = 0
    for title, count in spans:
        columns = range(first, first + count)
        while sum(widths[column] for column in columns) + 2 * (count - 1) < len(title):
            for column in columns:
                widths[column] += 1
        groups.append(sum(widths[column] for column in columns) + 2 * (count - 1))
        first += count
    if first != len(widths):
        raise DeviceError(f"spans cover {first} of {len(widths)} columns")

    titles = row([title for title, _ in spans], groups, numeric=False)
    return [rule(widths), titles, rule(groups, "-"), row(units, widths), rule(widths),
            *(row(cells, widths) for cells in body), rule(widths)]


def side_table(low, high):
    spans = [("jd", 1), ("gm/Id (1/V)", 2), ("fT (GHz)", 2)]
    units = ["uA/um"] + [f"{vds:.2f} V" for vds in VDS_SIDE] * 2
    columns = [low["gmid"], high["gmid"], low["ft"] / 1e9, high["ft"] / 1e9]
    jds = [low["jd"], high["jd"], low["jd"], high["jd"]]
    interpolated = [interpolate_log(jd, column, JD_NODES) for jd, column in zip(jds, columns)]
    body = [[f"{node:g}"] + [significant(column[index]) for column in interpolated]
            for index, node in enumerate(JD_NODES)]
    return spanned_table(spans, units, body)


def cost_table(results):
    spans = [("Run", 3), ("Rg (Ohm)", 2)] + [(f"At {jd:g} uA/um", 3) for jd in COST_JD]
    units = (["Corner", "L (um)", "Finger (um)", "Finger", "Device"]
             + ["Cgd (fF/um)", "fT (GHz)", "gm/Id (1/V)"] * len(COST_JD))

    body = []
    for corner in CORNERS:
        for length, fingers in FINGERS_UM.items():
            for finger in fingers:
                run = Run(corner, length, finger)
                data = results[run][VDS_MAIN]
                model = model_gate_resistance(data["rgate"], run.folder_name)
                resistances = gate_resistance(corner.temp_c, length, finger, model)

                columns = [data["cgd"] * 1e15 / WIDTH_UM, data["ft"] / 1e9, data["gmid"]]
                interpolated = [interpolate_log(data["jd"], column, COST_JD) for column in columns]
                figures = [column[index] for index in range(len(COST_JD))
                           for column in interpolated]
                body.append([corner.name, f"{length:g}", f"{finger:g}"]
                            + [significant(value) for value in (*resistances, *figures)])
    return spanned_table(spans, units, body)


def heading(text, mark):
    return [text, mark * len(text), ""]


def listed(values):
    words = [f"{value:g}" for value in values]
    if len(words) < 3:
        return " and ".join(words)
    return ", ".join(words[:-1]) + " or " + words[-1]


def page(results, deck, version, made_by):
    lines = [f".. Generated by measure/devices.py through '{made_by}'.",
             ".. Do not edit by hand. Rerun the make target to update this page.",
             ""]
    title = "sg13_lv_nmos Device Table"
    lines += ["=" * len(title), title, "=" * len(title), ""]

    widths_um = sorted({finger for fingers in FINGERS_UM.values() for finger in fingers})
    counts = [finger_count(WIDTH_UM, finger) for finger in widths_um]
    lines += heading("1 Device and Method", "=")
    lines += [f"The device is one sg13_lv_nmos of W = {WIDTH_UM:g} um with source and bulk "
              f"grounded, drawn as {listed(counts)} fingers of {listed(widths_um)} um. It is "
              f"swept in Vgs at fixed Vds with {version}, and fT is gm/(2 pi Cgg) with gm "
              f"from the operating point and Cgg from an AC analysis at {AC_FREQ_MHZ} MHz.",
              "",
              "Cgd is read from the gate current with the drain driven and is therefore the "
              "Miller capacitance, overlap included. Cdd is the total capacitance at the drain "
              "in the same analysis and contains Cgd and the drain junction. Capacitances are "
              "given per um of total gate width.",
              "",
              f"The model gives a device an outer fringe capacitance of {FRINGE_F * 1e15:g} fF "
              "per um of finger width on the source side and on the drain side, whatever the "
              "number of fingers, because the kit divides cfrw by ng. Per um of total width "
              f"this is {FRINGE_F * 1e15:g}/n fF for n fingers, from "
              f"{FRINGE_F * 1e15 / max(counts):.3g} to "
              f"{FRINGE_F * 1e15 / min(counts):.3g} fF/um on this page. A device with "
              "fewer fingers than the swept one therefore has more Cgg, Cgd and Cdd per um "
              "than the tables give. The excess is the difference between the two values "
              f"of {FRINGE_F * 1e15:g}/n.",
              "",
              "Every figure is interpolated linearly in log(jd) onto fixed current densities "
              "to line up the rows across corners, lengths and fingers. A density outside the "
              "swept range stops the generator rather than being extrapolated.",
              ""]

    voltages = ", ".join(f"{vds:.2f}" for vds in deck.vds)
    conditions_header = ["Corner", "Models", "Temperature (C)", "L (um)", "Finger (um)",
                         "Vds (V)", "Vgs (V)"]
    conditions = [[corner.name, corner.section, f"{corner.temp_c}", f"{length:g}",
                   ", ".join(f"{finger:g}" for finger in fingers), voltages,
                   f"{deck.vgs[0]:.2f} to {deck.vgs[-1]:.2f}"]
                  for corner in CORNERS for length, fingers in FINGERS_UM.items()]
    widths = column_widths([conditions_header] + conditions)
    lines += ["Every table on this page comes from the make target device-table. It makes "
              "one run per corner, length and finger width, and each run covers the Vds "
              "values listed in Table 1.",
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
        tabled = [(length, finger) for length, fingers in TABLED_UM.items() for finger in fingers]
        for subsection, (length, finger) in enumerate(tabled, start=1):
            lines += heading(f"{section}.{subsection} L = {length:g} um, "
                             f"{finger:g} um Fingers", "-")
            label = f"{corner.name}, {corner.temp_c} C, L = {length:g} um, {finger:g} um fingers"
            sweeps = results[Run(corner, length, finger)]

            lines += [f"Table {table} gives the {corner.name} figures at {corner.temp_c} C "
                      f"for L = {length:g} um, {finger:g} um fingers and "
                      f"Vds = {VDS_MAIN:.2f} V.",
                      "",
                      f".. table:: Table {table}. {label}, Vds = {VDS_MAIN:.2f} V",
                      ""]
            lines += indented(main_table(sweeps[VDS_MAIN]))
            table += 1

            lines += [f"Table {table} shows gm/Id and fT at Vds = {VDS_SIDE[0]:.2f} V and "
                      f"{VDS_SIDE[1]:.2f} V for the same current densities.",
                      "",
                      f".. table:: Table {table}. {label}, Vds sensitivity",
                      ""]
            lines += indented(side_table(*(sweeps[vds] for vds in VDS_SIDE)))
            table += 1

    lines += cost_section(results, len(CORNERS) + 2, table)
    return "\n".join(lines).rstrip() + "\n"


def cost_section(results, section, table):
    # the model's part of Rg, which must not depend on the finger width
    typical = CORNERS[0]
    shares = []
    for length, fingers in FINGERS_UM.items():
        runs = [Run(typical, length, finger) for finger in fingers]
        models = [model_gate_resistance(results[run][VDS_MAIN]["rgate"], run.folder_name)
                  for run in runs]
        if max(models) > min(models) * (1 + RGATE_SPREAD):
            raise DeviceError(f"L = {length:g} um: the model's gate resistance changes with "
                              f"the finger width ({min(models):.4g} to {max(models):.4g} Ohm)")
        shares.append(f"{significant(models[0])} Ohm at L = {length:g} um")
    hot = max(CORNERS, key=lambda corner: corner.temp_c)

    lines = heading(f"{section} Finger Width", "=")
    lines += ["The gate resistance Rg has two parts. The model in the kit contains only the "
              "resistance between the silicide and the gate poly, RINT/(W L) in PSP 103.6, "
              "because its sheet resistance term RSHG is zero unless rfmode=1. The deck reads "
              f"this part as the real part of the gate input impedance at {GATE_FREQ_GHZ} GHz. "
              f"For the {WIDTH_UM:g} um device it is {' and '.join(shares)}, whatever the "
              "finger width.",
              "",
              "The lateral resistance of the fingers is not in the model, so it is computed "
              "from the sheet resistance of salicided n+ gate poly. This is "
              f"{significant(POLY_SHEET_OHM, 2)} Ohm/sq at {POLY_T0_K:g} K with "
              f"TC1 = {POLY_TC1 * 1e6:g} ppm/K and TC2 = {POLY_TC2 * 1e6:g} ppm/K^2, which "
              f"gives {significant(poly_sheet(hot.temp_c))} Ohm/sq at {hot.temp_c} C (SG13G2 "
              "Process Specification, Rev. 1.2, section 2.7, Rsil). The layout "
              "(layout/pga_stage1.py) contacts each finger at one end from a poly strap. A "
              "finger of width Wf therefore has Rsh Wf/(3 L), and a device of n fingers has "
              f"1/n of it. The gate contact of each finger ({CONTACT_OHM} Ohm, section 2.14), "
              "the strap and the specified spread of the sheet resistance are not included.",
              "",
              f"Table {table} gives Rg of one finger and of the whole {WIDTH_UM:g} um device "
              "with both parts included. Cgd, fT and gm/Id are given at "
              f"Vds = {VDS_MAIN:.2f} V and at the densities of the gain pairs and of the "
              "output pair.",
              "",
              f".. table:: Table {table}. Cost of the finger width, W = {WIDTH_UM:g} um, "
              f"Vds = {VDS_MAIN:.2f} V",
              ""]
    lines += indented(cost_table(results))
    return lines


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

        runs = [Run(corner, length, finger) for corner in CORNERS
                for length, fingers in FINGERS_UM.items() for finger in fingers]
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
