#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure/crossings.py    crossed-corner configurations and their record
# ------------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from measure.core import MeasureError
from measure.records import (Configuration, heading, load_toml, page_start, plain,
                             read_command, read_configuration, read_figures,
                             read_status, read_text, read_values, read_verdicts,
                             significant, table, write_page)

GENERATOR = "measure/crossings.py"
KEYS      = ("name", "process", "vdd", "temp", "res", "cap")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SIDES     = ("bcs", "wcs")
NAME      = re.compile(r"^[a-z][a-z0-9_]*$")
MARGIN    = "margin_"
COPY_ERROR = "copy_err_pct"
FEED_ERROR = "replica_err_pct"
CODE      = re.compile(r"^(.+)_code(\d+)$")
DEFAULT   = "default"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    @property
    def hbt(self):
        return self.cap

    def settings(self):
        return {"process": self.process, "vdd": self.vdd, "temp": self.temp,
                "res": self.res, "cap": self.cap, "hbt": self.hbt}


@dataclass(frozen=True)
class Entry:
    crossing: Crossing
    state: str
    covered_by: str = ""


@dataclass(frozen=True)
class Plan:
    configuration: Configuration
    stem: str
    benches: tuple
    entries: tuple

    def runs(self):
        return [entry for entry in self.entries if entry.state == "run"]


@dataclass(frozen=True)
class Line:
    bench: str
    mode: str
    figure: str
    value: str
    unit: str
    limit: str
    result: str


# ------------------------------------------------------------------------------
# Crossing list and plan
# ------------------------------------------------------------------------------

def read_crossings(path):
    entries = load_toml(path).get("crossing", [])
    if not entries:
        raise MeasureError(f"{path}: no [[crossing]] entries")

    crossings = []
    for index, entry in enumerate(entries, start=1):
        where = f"{path}: crossing {index}"
        if sorted(entry) != sorted(KEYS):
            raise MeasureError(f"{where}: keys {sorted(entry)}, expected {sorted(KEYS)}")
        if not isinstance(entry["name"], str) or not NAME.match(entry["name"]):
            raise MeasureError(f"{where}: name '{entry['name']}' is not a plain lower-case name")
        if entry["process"] not in PROCESSES:
            raise MeasureError(f"{where}: process '{entry['process']}' is not one of {PROCESSES}")
        for key in ("res", "cap"):
            if entry[key] not in SIDES:
                raise MeasureError(f"{where}: {key} '{entry[key]}' is not one of {SIDES}")
        for key in ("vdd", "temp"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise MeasureError(f"{where}: {key} is not a number")
        crossings.append(Crossing(**entry))

    names = [crossing.name for crossing in crossings]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise MeasureError(f"{path}: crossings named twice: {', '.join(doubled)}")
    return crossings


def same_settings(corner, crossing):
    if corner.get("params"):
        return False
    for key, value in crossing.settings().items():
        found = corner.get(key)
        if isinstance(value, str):
            if found != value:
                return False
        elif isinstance(found, bool) or not isinstance(found, (int, float)) \
                or not math.isclose(found, value, rel_tol=1e-9, abs_tol=1e-9):
            return False
    return True


def make_plan(list_path, config_paths, benches, names, root="."):
    crossings = read_crossings(list_path)
    known = {crossing.name for crossing in crossings}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise MeasureError(f"crossings not in {list_path}: {', '.join(unknown)}")
    if not benches:
        raise MeasureError("no bench given")
    if not config_paths:
        raise MeasureError("no configuration given")

    plans, defined = [], set()
    for path in config_paths:
        configuration = read_configuration(path, root)
        stem = Path(path).stem
        if stem in [plan.stem for plan in plans]:
            raise MeasureError(f"two configurations are named {stem}")
        chosen = tuple(bench for bench in benches if bench in configuration.benches)
        defined.update(chosen)

        entries = []
        for crossing in crossings:
            covered = [name for name, corner in configuration.corners.items()
                       if same_settings(corner, crossing)]
            if not covered and crossing.name in configuration.corners:
                raise MeasureError(f"{path}: corner {crossing.name} has other settings "
                                   f"than the crossing of that name")
            if covered:
                entries.append(Entry(crossing, "covered", covered[0]))
            elif not chosen:
                entries.append(Entry(crossing, "no bench"))
            elif names and crossing.name not in names:
                entries.append(Entry(crossing, "left out"))
            else:
                entries.append(Entry(crossing, "run"))
        plans.append(Plan(configuration, stem, chosen, tuple(entries)))

    undefined = [bench for bench in benches if bench not in defined]
    if undefined:
        raise MeasureError(f"benches defined by no configuration: {', '.join(undefined)}")
    return plans


# ------------------------------------------------------------------------------
# Generated configurations
# ------------------------------------------------------------------------------

def configuration_text(plan, list_path, made_by):
    path = plan.configuration.path
    title = f"# crossings.toml    {path.name} with the crossed corners"
    lines = ["# " + "-" * 78, title, "# " + "-" * 78,
             f"# Generated by {GENERATOR} through '{made_by}' from {list_path}.",
             "",
             f'include = "{path.as_posix()}"',
             ""]
    for entry in plan.entries:
        if entry.state == "covered":
            continue
        crossing = entry.crossing
        lines += ["[[corner]]",
                  f'name    = "{crossing.name}"',
                  f'process = "{crossing.process}"',
                  f"vdd     = {crossing.vdd:g}",
                  f"temp    = {crossing.temp:g}",
                  f'res     = "{crossing.res}"',
                  f'cap     = "{crossing.cap}"',
                  f'hbt     = "{crossing.hbt}"',
                  ""]
    return "\n".join(lines).rstrip() + "\n"


def configure(plans, build, list_path, made_by):
    # Start from an empty folder, so no earlier run is read as this one's
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)

    runs, configs = [], []
    for plan in plans:
        folder = build / plan.stem
        folder.mkdir()
        config = folder / "crossings.toml"
        config.write_text(configuration_text(plan, list_path, made_by))
        (folder / "benches").write_text(" ".join(plan.benches) + "\n")
        configs.append(config.as_posix())
        runs += [f"{plan.stem}/{entry.crossing.name}" for entry in plan.runs()]
    (build / "configs").write_text(" ".join(configs) + "\n")
    (build / "runs").write_text(" ".join(runs) + "\n")


# ------------------------------------------------------------------------------
# Results of one run
# ------------------------------------------------------------------------------

def smallest_margin(figures):
    """The smallest margin_* figure, as (device, code, value); code is '' without one."""
    margins = {name: value for name, value in figures.items() if name.startswith(MARGIN)}
    if not margins:
        return None
    name = min(margins, key=lambda key: (margins[key], key))
    device = name[len(MARGIN):]
    match = CODE.match(device)
    if match:
        return match[1], match[2], margins[name]
    return device, "", margins[name]


def shown(row):
    return row.locked or (not row.corners and row.samples is None)


def row_mode(row, where):
    """The row's at settings as signoff writes them after the crossing's name, '' without any."""
    settings = []
    for key, value in row.at:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{where}: row {row.name} has at {key} = {value!r}, "
                               f"and only a single number is read")
        settings.append(f"{key}={value}")
    return " ".join(settings)


def bench_modes(rows, bench, where):
    """The runs of a bench, as its at settings -> the rows shown from each.

    A bench runs once for every at table of its rows, and in its default mode
    only if one of its rows has none: a bench whose rows all set att = 1 runs
    with att = 1 alone.
    """
    own = [row for row in rows if row.bench == bench]
    modes = {"": []} if not own or any(not row.at for row in own) else {}
    for row in own:
        mode = row_mode(row, where)
        modes.setdefault(mode, [])
        if shown(row):
            modes[mode].append(row)
    return modes


def bench_outcome(log, bench, at, where):
    """signoff's line for a bench's run: (True, '') if it ran, else (False, reason)."""
    prefix = f"{bench} {at}: "
    found = [line[len(prefix):] for line in log.splitlines() if line.startswith(prefix)]
    if len(found) != 1:
        raise MeasureError(f"{where}: {len(found)} lines for bench {bench} at {at}, 1 expected")
    rest = found[0]
    if re.match(r"^\w+=\S", rest):
        return True, ""
    if "; see " in rest:
        return False, rest
    raise MeasureError(f"{where}: unread line '{prefix}{rest}'")


def run_margins(folder):
    figures = {}
    logs = [folder / "run.log"] + ([folder / "post.log"] if (folder / "post.log").exists() else [])
    for log in logs:
        for name, value in read_figures(log, lambda name: name.startswith(MARGIN)).items():
            if name in figures:
                raise MeasureError(f"{log}: {name} printed in two logs")
            figures[name] = value
    return smallest_margin(figures)


def run_copy_errors(folder):
    """The bias bench's largest copy and replica-feed errors in percent, or None without them."""
    log = folder / "run.log"
    if not log.exists():
        return None
    figures = read_figures(log, lambda name: name in (COPY_ERROR, FEED_ERROR))
    if not figures:
        return None
    missing = {COPY_ERROR, FEED_ERROR} - set(figures)
    if missing:
        raise MeasureError(f"{log}: no {', '.join(sorted(missing))}")
    return figures[COPY_ERROR], figures[FEED_ERROR]


def whole_run_failed(plan, status, log):
    last = [line for line in log.splitlines() if line.strip()]
    reason = f"signoff exited with {status}: {last[-1] if last else 'no output'}"
    return [Line(bench, "all", "every row", "", "", "", f"failed: {reason}")
            for bench in plan.benches]


def read_run(folder, crossing, plan):
    """Table lines of one run, and whether it failed."""
    folder = Path(folder)
    log_path = folder.with_name(folder.name + ".log")
    status = read_status(folder.with_name(folder.name + ".status"))
    log = read_text(log_path)
    where = str(log_path)

    if status not in (0, 1):
        return whole_run_failed(plan, status, log), True

    verdicts = read_verdicts(log, where)
    modes = {bench: bench_modes(plan.configuration.rows, bench, plan.configuration.path)
             for bench in plan.benches}
    ran = {(bench, suffix): bench_outcome(log, bench, f"{crossing} {suffix}".strip(), where)
           for bench in plan.benches for suffix in modes[bench]}
    values = read_values(folder / "spec" / "values.csv") if any(ok for ok, _ in ran.values()) else {}

    lines, failed = [], False
    for bench in plan.benches:
        for suffix, rows in modes[bench].items():
            mode = suffix or DEFAULT
            at = f"{crossing} {suffix}".strip()
            ok, reason = ran[(bench, suffix)]
            if not ok:
                lines.append(Line(bench, mode, "every row", "", "", "", f"failed: {reason}"))
                failed = True
                continue

            for row in rows:
                if row.name not in verdicts:
                    raise MeasureError(f"{where}: no verdict on row {row.name}")
                verdict, detail = verdicts[row.name]
                if verdict == "not measured":
                    lines.append(Line(bench, mode, row.figure, "", row.unit, row.limit(),
                                      f"failed: {detail}"))
                    failed = True
                    continue
                value = values.get((row.name, at))
                if value is None:
                    raise MeasureError(f"{folder / 'spec' / 'values.csv'}: "
                                       f"no row {row.name} at '{at}'")
                lines.append(Line(bench, mode, row.figure, significant(value[0], 5), row.unit,
                                  row.limit(), f"{verdict} (stretch)" if row.stretch else verdict))

            run = folder / "spec" / bench / at.replace(" ", "_").replace("=", "_")
            errors = run_copy_errors(run) if not suffix else None
            if errors is not None:
                copy, feed = errors
                # A row on the copy error already gives it at this crossing
                if not any(row.figure == COPY_ERROR for row in rows):
                    lines.append(Line(bench, mode, "largest copy error", significant(copy, 3), "%",
                                      "at most 3", "met" if copy <= 3 else "missed"))
                lines.append(Line(bench, mode, "largest replica-feed error", significant(feed, 3),
                                  "%", "none", "listed open"))

            margin = run_margins(run)
            if margin:
                device, code, value = margin
                place = f"{device}, code {code}" if code else device
                lines.append(Line(bench, mode, "smallest margin", significant(value * 1e3, 4), "mV",
                                  "none", f"at {place}"))

    # An exit of 1 must come from a missed row or a failed run somewhere in the log
    if status == 1 and not failed and all(verdict == "met" for verdict, _ in verdicts.values()):
        return whole_run_failed(plan, status, log), True
    return lines, failed


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

STATES = {"left out": "not run, left out by CROSSING_NAMES",
          "no bench": "not run, no bench of CROSSING_BENCHES in this configuration"}


def page(plans, crossings, build, made_by):
    lines = page_start(GENERATOR, made_by, "Crossed Corners")

    lines += heading("1 Crossings", "=")
    lines += ["The crossings combine process, temperature and the passive corners in ways "
              "that no locked corner names. They are run once, outside CI, each by its own "
              "signoff sim call on one core, and hbt follows cap. Table 1 lists them.",
              ""]
    header = ["Crossing", "Process", "Vdd (V)", "Temp (C)", "res", "cap", "hbt"]
    body = [[crossing.name, crossing.process, f"{crossing.vdd:g}", f"{crossing.temp:g}",
             crossing.res, crossing.cap, crossing.hbt] for crossing in crossings]
    lines += table("Table 1. Crossed corners", header, body)

    lines += heading("2 Runs", "=")
    lines += ["Table 2 gives the command of every run. A crossing whose settings are "
              "already a corner of the configuration is not run again, because that "
              "corner's CI run covers it.",
              ""]
    header = ["Configuration", "Crossing", "Benches", "Run"]
    body, results, failures = [], [], []
    for plan in plans:
        for entry in plan.entries:
            name = entry.crossing.name
            benches = " ".join(plan.benches) or "none"
            if entry.state == "covered":
                run = f"covered by the CI run of corner {entry.covered_by}"
            elif entry.state in STATES:
                run = STATES[entry.state]
            else:
                folder = build / plan.stem / name
                run = read_command(folder.with_name(name + ".cmd"))
                found, failed = read_run(folder, name, plan)
                results += [[plan.stem, name, line.bench, plain(line.mode), plain(line.figure),
                             line.value or "-", line.unit or "-", line.limit or "-",
                             plain(line.result)]
                            for line in found]
                if failed:
                    failures.append(f"{plan.stem}/{name}")
            body.append([plan.stem, name, benches, plain(run)])
    lines += table("Table 2. Runs", header, body)

    lines += heading("3 Results", "=")
    lines += ["Table 3 gives, for each run and bench, every locked row that the bench "
              "prints and every project row that applies at any corner without mismatch "
              "samples, as judged by signoff at the crossing. A stretch row gates nothing. "
              "A row with an at table is judged in a run of its own at those settings, "
              "which the Mode column names, beside the bench's default run. Where a run "
              "prints margin figures (Vds - Vdsat of each pair, tail or reference device), "
              "the smallest is given with the device that has it and its code. The bias "
              "bench adds its largest replica-feed error, and its largest copy error where "
              "no row reads it. A run that failed is listed with the reason that signoff gave.",
              ""]
    if results:
        header = ["Configuration", "Crossing", "Bench", "Mode", "Figure", "Value", "Unit", "Limit",
                  "Result"]
        lines += table("Table 3. Results at the crossings", header, results)
    else:
        lines += ["No crossing was run.", ""]
    return "\n".join(lines).rstrip() + "\n", failures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Plan and record the crossed-corner runs.")
    parser.add_argument("step", choices=("configure", "page"))
    parser.add_argument("--list", type=Path, required=True)
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--benches", required=True, help="bench names, spaces between")
    parser.add_argument("--names", default="", help="crossings to run, spaces between; all if empty")
    parser.add_argument("--made-by", required=True)
    parser.add_argument("-o", "--output", type=Path)
    parser.add_argument("configs", type=Path, nargs="+")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        plans = make_plan(options.list, options.configs, options.benches.split(),
                          options.names.split())
        if options.step == "configure":
            configure(plans, options.build, options.list, options.made_by)
            return
        if options.output is None:
            raise MeasureError("the page step needs -o")
        text, failures = page(plans, read_crossings(options.list), options.build, options.made_by)
        write_page(options.output, text)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    if failures:
        print(f"error: {options.output} is written, and these runs failed: {', '.join(failures)}",
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
