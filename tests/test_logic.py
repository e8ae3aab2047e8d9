# ------------------------------------------------------------------------------
# tests/test_logic.py    reading the gain decoder's Icarus logs
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest
from postrun import ROOT, assert_failed, figure_lines

from measure.core import MeasureError
from measure.logic import measure, read_log

CASES   = ROOT / "tests" / "cases" / "logic"
VECTORS = 8192   # vectors of the full bench, 64 states of 19 outputs


def run_logic(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.logic", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Readable logs
# ------------------------------------------------------------------------------

def test_clean_log():
    assert read_log(CASES / "clean.log") == (0, 0)


def test_misses_and_unknown_bits_are_counted():
    assert read_log(CASES / "misses.log") == (2, 0)
    assert read_log(CASES / "overlap.log") == (2, 0)
    assert read_log(CASES / "loop.log") == (2, 0)
    assert read_log(CASES / "unknown.log") == (1, 1)


def test_levels_are_summed():
    figures = dict(measure([f"rtl={CASES / 'misses.log'}", f"gates={CASES / 'unknown.log'}"]))
    assert figures["failures"] == 3
    assert figures["unknown_outputs"] == 1
    assert figures["failures_rtl"] == 2
    assert figures["unknown_outputs_gates"] == 1


def test_command_prints_figures():
    result = run_logic(f"rtl={CASES / 'clean.log'}", f"gates={CASES / 'misses.log'}")
    figures = dict(figure_lines(result))
    assert figures["failures"] == 2
    assert figures["unknown_outputs"] == 0


# ------------------------------------------------------------------------------
# Logs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, culprit", [
    ("missing.log",   "log missing"),
    ("empty.log",     "did not finish"),
    ("truncated.log", "reset_bits, unknown_outputs not printed"),
    ("short.log",     f"vectors is {VECTORS - 1}"),
    ("stale.log",     "vectors is 2048"),
    ("silent.log",    "disagree"),
    ("garbled.log",   "unreadable line"),
    ("stray.log",     "unreadable line"),
    ("twice.log",     "printed twice"),
])
def test_bad_log_fails(name, culprit):
    with pytest.raises(MeasureError, match=culprit):
        read_log(CASES / name)
    assert_failed(run_logic(f"rtl={CASES / 'clean.log'}", f"gates={CASES / name}"), culprit)


@pytest.mark.parametrize("arguments, culprit", [
    ([],                    "no LEVEL=LOG"),
    (["clean.log"],         "is not LEVEL=LOG"),
    (["rtl=clean.log"] * 2, "given twice"),
])
def test_bad_arguments_fail(arguments, culprit):
    assert_failed(run_logic(*arguments), culprit)
