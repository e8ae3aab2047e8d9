# ------------------------------------------------------------------------------
# tests/test_flow.py    reading the decoder's OpenROAD reports
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys

import pytest
from postrun import ROOT, assert_failed, figure_lines

from measure.core import MeasureError
from measure.flow import measure, stage_path

CASES = ROOT / "tests" / "cases" / "flow"
BAD   = CASES / "bad"

METRICS = ("logs", "6_report.json")
ROUTE   = ("logs", "5_2_route.json")
DRC     = ("reports", "5_route_drc.rpt")
SDC     = ("results", "6_final.sdc")
KLAYOUT = ("reports", "6_drc.lyrdb")
KLOG    = ("logs", "6_drc.log")


def run_flow_figures(work):
    return subprocess.run([sys.executable, "-m", "measure.flow", str(work)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def clean_with(tmp_path, place, bad_file):
    # Clean run with one report swapped or removed
    work = tmp_path / "work"
    shutil.copytree(CASES / "clean", work)
    target = stage_path(work, *place)
    target.unlink()
    if bad_file is not None:
        shutil.copy(BAD / bad_file, target)
    return work


# ------------------------------------------------------------------------------
# Readable runs
# ------------------------------------------------------------------------------

def test_clean_run():
    figures = dict(measure(CASES / "clean"))
    assert figures == {"slack_slow_ns": 2.1, "slack_fast_ns": 2.6, "route_violations": 0,
                       "drc_violations": 0, "hold_slack_slow_ns": 2.2,
                       "hold_slack_fast_ns": 2.05}


def test_violations_are_counted():
    figures = dict(measure(CASES / "violations"))
    assert figures["route_violations"] == 2
    assert figures["drc_violations"] == 3


def test_command_prints_figures_in_order():
    names = [name for name, _ in figure_lines(run_flow_figures(CASES / "clean"))]
    assert names[:4] == ["slack_slow_ns", "slack_fast_ns", "route_violations", "drc_violations"]


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("place, bad_file, culprit", [
    (METRICS, None,                   "report missing"),
    (METRICS, "truncated.json",       "not JSON"),
    (METRICS, "no_fast.json",         "finish__timing__setup__ws__corner:fast missing"),
    (METRICS, "text_slack.json",      "is not a number"),
    (ROUTE,   None,                   "report missing"),
    (ROUTE,   "no_count.json",        "drc_errors missing"),
    (ROUTE,   "fraction_count.json",  "is not a count"),
    (DRC,     None,                   "report missing"),
    (DRC,     "unlisted.rpt",         "2 violations listed"),
    (SDC,     None,                   "report missing"),
    (SDC,     "no_derate.sdc",        "early derate is"),
    (SDC,     "other_derate.sdc",     "expected 0.95"),
    (SDC,     "cell_derate.sdc",      "unreadable derate"),
    (SDC,     "no_delays.sdc",        "no port delays"),
    (SDC,     "two_port_delay.sdc",   "unreadable port delay"),
    (SDC,     "no_load.sdc",          "no load on t1"),
    (SDC,     "zero_load.sdc",        "no load on t1"),
    (SDC,     "range_load.sdc",       "unreadable load"),
    (SDC,     "no_driver.sdc",        "no driving cell on code0"),
    (KLAYOUT, None,                   "report missing"),
    (KLAYOUT, "truncated.lyrdb",      "not XML"),
    (KLAYOUT, "other_cell.lyrdb",     "top cell is 'pga_stage1'"),
    (KLAYOUT, "no_rules.lyrdb",       "no rules checked"),
    (KLAYOUT, "deck_as_report.lyrdb", "not a KLayout report database"),
    (KLOG,    None,                   "report missing"),
    (KLOG,    "no_total.log",         "0 DRC totals"),
    (KLOG,    "unlisted.log",         "deck counts 2 violations"),
])
def test_bad_run_fails(tmp_path, place, bad_file, culprit):
    work = clean_with(tmp_path, place, bad_file)
    with pytest.raises(MeasureError, match=culprit):
        measure(work)
    assert_failed(run_flow_figures(work), culprit)


def test_missing_folder_fails(tmp_path):
    assert_failed(run_flow_figures(tmp_path / "none"), "flow folder missing")


def test_command_needs_one_folder():
    result = subprocess.run([sys.executable, "-m", "measure.flow"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and not result.stdout
