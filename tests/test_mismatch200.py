# ------------------------------------------------------------------------------
# tests/test_mismatch200.py    chi-square interval and the mismatch page
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys

import pytest
from postrun import ROOT

from measure.core import MeasureError
from measure.mismatch200 import locked_row, read_corner
from measure.stats import (chi_square_cdf, chi_square_quantile, lower_gamma_ratio,
                           sample_sigma, sigma_interval)

CASES  = ROOT / "tests" / "cases" / "mismatch200"
CONFIG = ROOT / "signoff" / "pga.toml"


# ------------------------------------------------------------------------------
# Chi-square quantiles
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("probability, freedom, expected", [(0.05, 29, 17.708),
                                                            (0.95, 29, 42.557),
                                                            (0.05, 10, 3.940),
                                                            (0.95, 10, 18.307)])
def test_chi_square_table_values(probability, freedom, expected):
    assert chi_square_quantile(probability, freedom) == pytest.approx(expected, abs=5e-4)


@pytest.mark.parametrize("x", [0.1, 0.9, 1.9, 2.1, 7.5, 40.0])
def test_gamma_ratio_at_one_is_exponential(x):
    # Both the series (x < 2) and the continued fraction (x > 2) are exercised
    assert lower_gamma_ratio(1.0, x) == pytest.approx(1 - math.exp(-x), rel=1e-12)


@pytest.mark.parametrize("freedom", [1, 3, 10, 29, 199])
@pytest.mark.parametrize("probability", [0.05, 0.5, 0.95])
def test_quantile_inverts_cdf(probability, freedom):
    assert chi_square_cdf(chi_square_quantile(probability, freedom), freedom) == \
        pytest.approx(probability, abs=1e-12)


@pytest.mark.parametrize("probability, freedom", [(0.0, 10), (1.0, 10), (0.5, 0)])
def test_quantile_rejects_bad_arguments(probability, freedom):
    with pytest.raises(MeasureError):
        chi_square_quantile(probability, freedom)


# ------------------------------------------------------------------------------
# Sigma and its interval
# ------------------------------------------------------------------------------

def test_sigma_by_hand():
    # Mean 5, squared deviations add up to 32, over n - 1 = 7
    assert sample_sigma([2, 4, 4, 4, 5, 5, 7, 9]) == pytest.approx(math.sqrt(32 / 7), rel=1e-12)


@pytest.mark.parametrize("values", [[], [0.1], [0.1, float("nan")]])
def test_sigma_rejects_too_few_or_bad(values):
    with pytest.raises(MeasureError):
        sample_sigma(values)


def test_interval_of_thirty_samples():
    low, high = sigma_interval(0.1, 30)
    assert low == pytest.approx(0.1 * math.sqrt(29 / 42.557), rel=1e-4)
    assert high == pytest.approx(0.1 * math.sqrt(29 / 17.708), rel=1e-4)


# ------------------------------------------------------------------------------
# Reading the samples of one corner
# ------------------------------------------------------------------------------

@pytest.fixture
def runs(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


@pytest.fixture
def row():
    return locked_row(CONFIG, "gain_mismatch")


def test_locked_row_is_read_from_the_limits(row):
    assert (row.bench, row.figure, row.maximum, row.unit) == ("mismatch", "gain_diff_db", 0.15, "dB")


def test_known_corner(runs, row):
    corner = read_corner(runs / "tt", row, 4)
    assert corner.values == (0.1, -0.1, 0.2, 0.0)
    assert corner.seeds == (1, 2, 3, 4)
    assert corner.mean == pytest.approx(0.05, abs=1e-12)
    assert corner.sigma == pytest.approx(math.sqrt(0.05 / 3), rel=1e-12)

    # 5% and 95% points of chi-square with 3 degrees of freedom
    assert corner.low == pytest.approx(corner.sigma * math.sqrt(3 / 7.8147), rel=1e-4)
    assert corner.high == pytest.approx(corner.sigma * math.sqrt(3 / 0.35185), rel=1e-4)


def test_missed_row_is_a_result(runs, row):
    corner = read_corner(runs / "ff_cold", row, 4)
    assert corner.sigma == pytest.approx(math.sqrt(0.2 / 3), rel=1e-12)


@pytest.mark.parametrize("samples", [3, 5])
def test_other_sample_count_fails(runs, row, samples):
    with pytest.raises(MeasureError, match=f"{samples} asked for"):
        read_corner(runs / "tt", row, samples)


@pytest.mark.parametrize("missing", ["tt/spec/mismatch/tt_sample_2/run.log",
                                     "tt/spec/mismatch/tt_sample_2/run.sp",
                                     "tt/spec/values.csv",
                                     "tt.status",
                                     "tt.cmd"])
def test_missing_file_fails(runs, row, missing):
    (runs / missing).unlink()
    with pytest.raises(MeasureError, match="cannot read|no row"):
        read_corner(runs / "tt", row, 4)


def test_missing_sample_folder_fails(runs, row):
    shutil.rmtree(runs / "tt/spec/mismatch/tt_sample_4")
    with pytest.raises(MeasureError, match="3 samples at tt found"):
        read_corner(runs / "tt", row, 4)


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new", [("gain_diff_db = 2.0000000000e-01", "gain_diff_db = 2.00000x0000e-01"),
                                      ("gain_diff_db = 2.0000000000e-01", "gain_diff_db = "),
                                      ("gain_diff_db = 2.0000000000e-01", "gain_diff_db 2.0000000000e-01"),
                                      ("gain_diff_db = 2.0000000000e-01", "gain_diff_db = nan")])
def test_garbled_figure_line_fails(runs, row, old, new):
    replace_in(runs / "tt/spec/mismatch/tt_sample_3/run.log", old, new)
    with pytest.raises(MeasureError, match="tt_sample_3"):
        read_corner(runs / "tt", row, 4)


def test_sample_without_figure_fails(runs, row):
    replace_in(runs / "tt/spec/mismatch/tt_sample_1/run.log", "gain_diff_db = 1.0000000000e-01\n", "")
    with pytest.raises(MeasureError, match="no gain_diff_db"):
        read_corner(runs / "tt", row, 4)


def test_figure_printed_twice_fails(runs, row):
    path = runs / "tt/spec/mismatch/tt_sample_1/run.log"
    path.write_text(path.read_text() + "gain_diff_db = 1.0000000000e-01\n")
    with pytest.raises(MeasureError, match="twice"):
        read_corner(runs / "tt", row, 4)


def test_failed_sample_reported_by_signoff_fails(runs, row):
    (runs / "tt.status").write_text("1\n")
    replace_in(runs / "tt.log", "met on the schematic: 0.12909944487358055 dB (at most 0.15) at tt, sigma of 4 samples",
               "not measured: 1 of 4 runs gave no value: at tt sample 2, ngspice: timestep too small")
    with pytest.raises(MeasureError, match="not measured"):
        read_corner(runs / "tt", row, 4)


def test_sigma_differing_from_signoff_fails(runs, row):
    replace_in(runs / "tt/spec/values.csv", "0.12909944487358055", "0.1291")
    with pytest.raises(MeasureError, match="differs"):
        read_corner(runs / "tt", row, 4)


def test_signoff_error_exit_fails(runs, row):
    (runs / "tt.status").write_text("2\n")
    with pytest.raises(MeasureError, match="exited with 2"):
        read_corner(runs / "tt", row, 4)


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def generate(runs, output, samples=4, corners=("tt", "ff_cold")):
    return subprocess.run([sys.executable, "-m", "measure.mismatch200", "--config", str(CONFIG),
                           "--row", "gain_mismatch", "--samples", str(samples),
                           "--made-by", "make mismatch-200 MISMATCH_SAMPLES=4", "-o", str(output),
                           *(str(runs / corner) for corner in corners)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_page_lines(runs, tmp_path):
    output = tmp_path / "mismatch.rst"
    result = generate(runs, output)
    assert result.returncode == 0, result.stderr

    lines = output.read_text().splitlines()
    assert lines[0] == ".. Generated by measure/mismatch200.py through 'make mismatch-200 MISMATCH_SAMPLES=4'."
    body = [line.split() for line in lines if line.startswith("   tt ") or line.startswith("   ff_cold ")]
    assert body[0][:11] == ["tt", "4", "1", "to", "4", "0.05000", "0.1291", "0.07999", "to", "0.3770", "at"]
    assert body[1][:11] == ["ff_cold", "4", "1", "to", "4", "0", "0.2582", "0.1600", "to", "0.7539", "at"]
    assert " ".join(body[0][11:]) == f"most 0.15 signoff sim signoff/pga.toml mismatch --corner tt " \
                                     f"--samples 4 -j 2 --out tests/cases/mismatch200/tt"


def test_failure_writes_no_page(runs, tmp_path):
    output = tmp_path / "mismatch.rst"
    (runs / "ff_cold/spec/mismatch/ff_cold_sample_2/run.log").unlink()
    result = generate(runs, output)
    assert result.returncode == 1
    assert "ff_cold_sample_2" in result.stderr
    assert not output.exists()


def test_corner_given_twice_fails(runs, tmp_path):
    output = tmp_path / "mismatch.rst"
    result = generate(runs, output, corners=("tt", "tt"))
    assert result.returncode == 1
    assert "twice" in result.stderr
    assert not output.exists()
