# ------------------------------------------------------------------------------
# measure/flow.py    figures of the decoder's OpenROAD flow
# ------------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path
from xml.etree import ElementTree

from measure.core import MeasureError
from measure.post import run

PLATFORM  = "ihp-sg13g2"
DESIGN    = "pga_decoder"
VARIANT   = "base"
CORNERS   = ("slow", "fast")
DERATES   = {"early": 0.95, "late": 1.05}
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
DERATE    = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\d+(?:\.\d+)?)\s*$")
PORT      = r"\[get_ports \{(\w+)\}\]"
DELAY     = re.compile(rf"^set_(input|output)_delay\s.*{PORT}$")
LOAD      = re.compile(rf"^set_load\s+-pin_load\s+(\d+(?:\.\d+)?)\s+{PORT}$")
DRIVER    = re.compile(rf"^set_driving_cell\s+-lib_cell\s+\S+\s.*{PORT}$")
DRC_TOTAL = re.compile(r"^Number of DRC errors: (\d+)\s*$", re.MULTILINE)


def stage_path(work, kind, name):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT / name


def read_text(path):
    if not path.is_file():
        raise MeasureError(f"{path}: report missing")
    return path.read_text(errors="replace")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, path, name, kind=float):
    if name not in metrics:
        raise MeasureError(f"{path}: {name} missing")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{path}: {name} is not a number ({value!r})")
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite ({value})")
    if kind is int and value != int(value):
        raise MeasureError(f"{path}: {name} is not a count ({value})")
    return kind(value)


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def check_derates(work):
    # SDC of the final report
    path = stage_path(work, "results", "6_final.sdc")
    found = {}
    for line in read_text(path).splitlines():
        if not line.lstrip().startswith("set_timing_derate"):
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: unreadable derate '{line.strip()}'")
        found.setdefault(match[1], set()).add(float(match[2]))
    for side, value in DERATES.items():
        if found.get(side) != {value}:
            raise MeasureError(f"{path}: {side} derate is {sorted(found.get(side, []))}, expected {value}")


def check_port_environment(work):
    # Driver on every timed input, load on every timed output
    path = stage_path(work, "results", "6_final.sdc")
    timed = {"input": set(), "output": set()}
    loaded = set()
    driven = set()
    for line in read_text(path).splitlines():
        line = line.strip()
        if line.startswith(("set_input_delay", "set_output_delay")):
            match = DELAY.match(line)
            if not match:
                raise MeasureError(f"{path}: unreadable port delay '{line}'")
            timed[match[1]].add(match[2])
        elif line.startswith("set_load"):
            match = LOAD.match(line)
            if not match:
                raise MeasureError(f"{path}: unreadable load '{line}'")
            if float(match[1]) > 0:
                loaded.add(match[2])
        elif line.startswith("set_driving_cell"):
            match = DRIVER.match(line)
            if not match:
                raise MeasureError(f"{path}: unreadable driving cell '{line}'")
            driven.add(match[1])
    if not timed["input"] or not timed["output"]:
        raise MeasureError(f"{path}: no port delays")
    unloaded = sorted(timed["output"] - loaded)
    if unloaded:
        raise MeasureError(f"{path}: no load on {', '.join(unloaded)}")
    undriven = sorted(timed["input"] - driven)
    if undriven:
        raise MeasureError(f"{path}: no driving cell on {', '.join(undriven)}")


def slacks(work):
    path = stage_path(work, "logs", "6_report.json")
    metrics = read_metrics(path)
    figures = []
    for corner in CORNERS:
        figures.append((f"slack_{corner}_ns",
                        metric(metrics, path, f"finish__timing__setup__ws__corner:{corner}")))
    for corner in CORNERS:
        figures.append((f"hold_slack_{corner}_ns",
                        metric(metrics, path, f"finish__timing__hold__ws__corner:{corner}")))
    return figures


def route_violations(work):
    path = stage_path(work, "logs", "5_2_route.json")
    count = metric(read_metrics(path), path, "detailedroute__route__drc_errors", int)
    if count < 0:
        raise MeasureError(f"{path}: negative violation count ({count})")

    # Listed violations against the count
    report = stage_path(work, "reports", "5_route_drc.rpt")
    listed = len(VIOLATION.findall(read_text(report)))
    if listed != count:
        raise MeasureError(f"{report}: {listed} violations listed, {path.name} counts {count}")
    return count


def drc_violations(work):
    path = stage_path(work, "reports", "6_drc.lyrdb")
    try:
        report = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: not XML ({error})") from None
    if report.tag != "report-database" or report.find("items") is None:
        raise MeasureError(f"{path}: not a KLayout report database")
    top = report.findtext("top-cell")
    if top != DESIGN:
        raise MeasureError(f"{path}: top cell is {top!r}, expected {DESIGN}")
    if not report.findall("categories/category"):
        raise MeasureError(f"{path}: no rules checked")
    listed = len(report.findall("items/item"))

    # Deck's own total against the listed items
    log = stage_path(work, "logs", "6_drc.log")
    totals = DRC_TOTAL.findall(read_text(log))
    if len(totals) != 1:
        raise MeasureError(f"{log}: {len(totals)} DRC totals, expected one")
    if int(totals[0]) != listed:
        raise MeasureError(f"{log}: deck counts {totals[0]} violations, {path.name} lists {listed}")
    return listed


def measure(work):
    if not Path(work).is_dir():
        raise MeasureError(f"{work}: flow folder missing")
    check_derates(work)
    check_port_environment(work)
    figures = slacks(work)
    checks = [("route_violations", route_violations(work)),
              ("drc_violations", drc_violations(work))]
    return figures[:2] + checks + figures[2:]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m measure.flow WORK_HOME", file=sys.stderr)
        sys.exit(2)
    run(lambda: measure(sys.argv[1]))
