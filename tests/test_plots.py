# ------------------------------------------------------------------------------
# tests/test_plots.py    run readers and datasheet tables
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
from postrun import ROOT

from measure.core import CODES, MeasureError
from measure.records import read_configuration
from plots.runs import (ATTENUATED, BENCH_CURRENT, LOOP, REFERENCE, attenuator_table, by_row,
                        characteristics, combined_range, figure_data, gain_table, in_settings,
                        place, read_attenuation, read_hd3_sweep, read_reference_currents,
                        read_response, read_responses, read_run_values, read_samples,
                        read_spectra, read_spectrum, run_corners, run_label,
                        spanned_characteristics, spread, table_mode, worst_corner)
from plots.tables import (ATTENUATOR_GAIN_MARK, ATTENUATOR_MARK, CURRENTS_MARK, GAIN_CODE_MARK,
                          LOOP_GAIN_MARK, LOOP_MARK, REFERENCE_GAIN_MARK, REFERENCE_MARK, page)

CASES   = ROOT / "tests" / "cases" / "plots"
CONFIG  = "signoff/pga.toml"
LOCKED  = ("tt", "ss_hot", "ss_cold", "ff_cold")
CORNERS = LOCKED + ("ff_hot_bcs", "ff_hot_low", "ss_hot_res_bcs")
RUN     = LOCKED + ("ff_hot_bcs",)
GRID    = np.logspace(5.05, 9.75, 48)    # 10 MHz falls between two points
ATT     = np.logspace(7, math.log10(3e9), 50)
THROUGH = np.array([10e6, 10.5e6, 11e6])

# Base gain at code 0 (dB) and upper pole (Hz) of each corner of the case run
CURRENT_CORNERS   = [("tt", 3, 600e6), ("ss_hot", 2, 520e6), ("ss_cold", 5, 480e6),
                     ("ff_cold", 4, 640e6), ("ff_hot_bcs", 3.5, 560e6)]
REFERENCE_CORNERS = [("tt", 0.9, 580e6), ("ss_hot", 0.7, 500e6), ("ss_cold", 1.3, 470e6),
                     ("ff_cold", 1.0, 620e6), ("ff_hot_bcs", 0.5, 540e6)]
REFERENCE_STEP_DB = 1.9

# With dcoc high the loop moves the lower corner up to about 1 MHz
LOOP_CORNERS = [("tt", 3.2, 590e6), ("ss_hot", 2.1, 515e6), ("ss_cold", 5.4, 475e6),
                ("ff_cold", 4.1, 630e6), ("ff_hot_bcs", 3.6, 555e6)]
LOOP_LOW_HZ  = 1e6
LOOP_STEP_DB = 2.05

# Loss (dB) and upper pole (Hz) with att high; att low keeps the bench current's corner
ATTENUATED_CORNERS = [("tt", 12.14, 660e6), ("ss_hot", 12.15, 600e6), ("ss_cold", 12.16, 590e6),
                      ("ff_cold", 12.12, 700e6), ("ff_hot_bcs", 12.13, 610e6)]


# ------------------------------------------------------------------------------
# Known responses written as ngspice wrdata files
# ------------------------------------------------------------------------------

def write_ac(path, freq, h):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" frequency         h                 h                "]
    lines += [f" {f:.10e} {value.real:.10e} {value.imag:.10e} " for f, value in zip(freq, h)]
    path.write_text("\n".join(lines) + "\n")


def band_pass(freq, gain_db, high_hz, low_hz=100e3):
    s = 1j * freq
    return 10 ** (gain_db / 20) / (1 + s / high_hz) * (s / low_hz) / (1 + s / low_hz)


def exact_gain_db(gain_db, high_hz, at_hz=10e6, low_hz=100e3):
    return 20 * math.log10(abs(band_pass(np.array([at_hz]), gain_db, high_hz, low_hz)[0]))


def write_corner(run, corner, base_db, high_hz, step_db=2.0, low_hz=100e3):
    for code in range(CODES):
        write_ac(run / "spec" / "ac" / corner / f"ac_code{code:02d}.txt",
                 GRID, band_pass(GRID, base_db + step_db * code, high_hz, low_hz))


def write_attenuation(run, corner, base_db, high_hz, loss_db, attenuated_hz):
    folder = run / "spec" / "attenuation" / f"{corner}_att_1"
    for code in range(CODES):
        gain = base_db + 2.0 * code
        write_ac(folder / f"att_code{code:02d}.txt", ATT,
                 band_pass(ATT, gain - loss_db, attenuated_hz))
        write_ac(folder / f"through_code{code:02d}.txt", THROUGH, band_pass(THROUGH, gain, high_hz))


def exact_loss_db(corner):
    (base, high), = [(base, high) for name, base, high in CURRENT_CORNERS if name == corner]
    (loss, pole), = [(loss, pole) for name, loss, pole in ATTENUATED_CORNERS if name == corner]
    return exact_gain_db(base, high) - exact_gain_db(base - loss, pole)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    for corner, base, high in CURRENT_CORNERS:
        write_corner(folder, corner, base, high)
    for corner, base, high in REFERENCE_CORNERS:
        write_corner(folder, f"{corner}_ibench_0", base, high, REFERENCE_STEP_DB)
    for corner, base, high in LOOP_CORNERS:
        write_corner(folder, f"{corner}_dcoc_1", base, high, LOOP_STEP_DB, LOOP_LOW_HZ)
    for (corner, base, high), (_, loss, attenuated) in zip(CURRENT_CORNERS, ATTENUATED_CORNERS):
        write_attenuation(folder, corner, base, high, loss, attenuated)
    return folder


# ------------------------------------------------------------------------------
# Gain at 10 MHz
# ------------------------------------------------------------------------------

def test_gain_interpolates_in_log_frequency(tmp_path):
    # 10 dB a decade is a straight line in log frequency, so the answer is exact.
    # The step down at 100 MHz gives the response an upper corner.
    path = tmp_path / "ac_code00.txt"
    write_ac(path, GRID, np.where(GRID < 1e8, np.sqrt(GRID / 1e6), 1e-3) + 0j)
    assert read_response(path).gain_db == pytest.approx(10.0, abs=1e-9)

    # Interpolating in linear frequency would miss by more than 0.01 dB here
    below, above = GRID[GRID < 10e6][-1], GRID[GRID > 10e6][0]
    linear = np.interp(10e6, [below, above], 10 * np.log10(np.array([below, above]) / 1e6))
    assert abs(linear - 10.0) > 0.01


def test_gain_of_band_pass(tmp_path):
    path = tmp_path / "ac_code00.txt"
    write_ac(path, GRID, band_pass(GRID, 20.0, 500e6))
    response = read_response(path)
    assert response.gain_db == pytest.approx(exact_gain_db(20.0, 500e6), abs=2e-3)
    assert response.bandwidth_hz == pytest.approx(500e6, rel=0.02)


def test_responses_of_every_corner(run):
    responses = read_responses(run, CORNERS)
    assert list(responses) == list(RUN)
    assert responses["ss_cold"][15].gain_db == pytest.approx(exact_gain_db(35, 480e6), abs=2e-3)


@pytest.mark.parametrize("text", ["", " frequency h h\n 1e5 1 0\n 1e6 x 0\n 1e7 1 0\n",
                                  " frequency h h\n 1e5 1 0\n 1e6 1\n"])
def test_garbled_ac_file_fails(run, text):
    path = run / "spec" / "ac" / "ss_hot" / "ac_code07.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="ac_code07.txt"):
        read_responses(run, CORNERS)


def test_missing_ac_file_fails(run):
    (run / "spec" / "ac" / "tt" / "ac_code03.txt").unlink()
    with pytest.raises(MeasureError, match=r"tt/ac_code03.txt: cannot read"):
        read_responses(run, CORNERS)


# ------------------------------------------------------------------------------
# Worst corner and the gain code table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [[("tt", 565e6), ("ss_cold", 500e6), ("ff_cold", 587e6)],
                                   [("ff_cold", 587e6), ("ss_cold", 500e6), ("tt", 565e6)],
                                   [("ss_cold", 500e6), ("tt", 565e6), ("ff_cold", 587e6)]])
def test_worst_corner_is_the_lowest(pairs):
    assert worst_corner(dict(pairs)) == "ss_cold"


@pytest.mark.parametrize("slow, fast", [("ss_cold", "tt"), ("tt", "ss_cold")])
def test_worst_corner_from_data_in_both_orders(tmp_path, slow, fast):
    write_corner(tmp_path, slow, 3, 450e6)
    write_corner(tmp_path, fast, 3, 600e6)
    responses = read_responses(tmp_path, LOCKED)
    smallest = {corner: min(code.bandwidth_hz for code in codes)
                for corner, codes in responses.items()}
    assert worst_corner(smallest) == slow


def test_worst_corner_rejects_nan():
    with pytest.raises(MeasureError):
        worst_corner({"tt": math.nan, "ss_cold": 500e6})


def test_gain_table_least_most_and_steps():
    gains = {"ff_cold": [4 + 2 * code for code in range(CODES)],
             "tt":      [3 + 2.1 * code for code in range(CODES)],
             "ss_cold": [1 + 2 * code for code in range(CODES)]}
    rows = gain_table(gains)
    code, typical, least, most, step = rows[2]
    assert (code, typical, least, most) == (2, pytest.approx(7.2), 5, 8)
    assert step == pytest.approx(2.1)
    assert rows[-1][4] is None


def test_gain_table_needs_every_code():
    with pytest.raises(MeasureError):
        gain_table({"tt": [1.0] * (CODES - 1)})


# ------------------------------------------------------------------------------
# Minimum, typical and maximum
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [LOCKED, tuple(reversed(LOCKED)),
                                   ("ss_cold", "tt", "ff_cold", "ss_hot")])
def test_spread_in_any_order(order):
    known = {"tt": 2.0, "ss_hot": 1.0, "ss_cold": 3.5, "ff_cold": 2.5, "ff_hot_bcs": 0.1}
    values = {corner: known[corner] for corner in order + ("ff_hot_bcs",)}
    assert spread(values, LOCKED) == (1.0, 2.0, 3.5)


def test_spread_at_typical_alone():
    assert spread({"tt": 37.5}, LOCKED) == (None, 37.5, None)


def test_spread_over_the_narrower_corners():
    values = {"tt": 2.0, "ss_hot": 1.0, "ss_cold": 3.5, "ff_cold": 2.5}
    assert spread(values, CORNERS, narrower=LOCKED) == (1.0, 2.0, 3.5)
    with pytest.raises(MeasureError, match="neither"):
        spread(values, CORNERS)
    del values["ss_hot"]
    with pytest.raises(MeasureError, match="neither"):
        spread(values, CORNERS, narrower=LOCKED)


@pytest.mark.parametrize("declared", [("ss_cold", "ff_cold"), ("ff_cold", "ss_cold")])
def test_spread_over_the_declared_corners(declared):
    values = {"ss_cold": -44.3, "ff_cold": -48.7}
    assert spread(values, CORNERS, narrower=LOCKED, declared=declared) == (-48.7, None, -44.3)
    with pytest.raises(MeasureError, match="neither"):
        spread(values, CORNERS, narrower=LOCKED)
    with pytest.raises(MeasureError, match="neither"):
        spread({"ss_cold": -44.3}, CORNERS, declared=declared)


def test_spread_at_one_declared_corner():
    assert spread({"ss_cold": -43.7}, CORNERS, declared=("ss_cold",)) == (-43.7, None, -43.7)
    with pytest.raises(MeasureError, match="neither"):
        spread({"ss_cold": -43.7, "tt": -50.1}, CORNERS, declared=("ss_cold",))
    with pytest.raises(MeasureError, match="neither"):
        spread({"ff_cold": -48.7}, CORNERS, declared=("ss_cold",))


def test_declared_row_is_judged_on_every_value():
    value = {"ff_hot_low": -50.7}
    assert spread(value, LOCKED, declared=("ff_hot_low",)) == (-50.7, None, -50.7)
    with pytest.raises(MeasureError, match="neither"):
        spread({"ff_hot_low": -50.7, "ss_cold": -43.2}, LOCKED, declared=("ff_hot_low",))


def test_spread_rejects_partial_corners():
    with pytest.raises(MeasureError, match="neither"):
        spread({"tt": 1.0, "ss_hot": 2.0}, LOCKED)


@pytest.mark.parametrize("reverse", [False, True])
def test_characteristics_in_both_orders(run, reverse):
    values = {("gain_top", corner): (value, "dB") for corner, value in
              [("tt", 33.0), ("ss_hot", 32.0), ("ss_cold", 37.0), ("ff_cold", 34.0)]}
    if reverse:
        values = dict(reversed(list(values.items())))
    lines, extracted = characteristics(run, values, CONFIG, LOCKED)
    line, = lines
    assert (line.minimum, line.typical, line.maximum, line.unit) == (32.0, 33.0, 37.0, "dB")
    assert line.kind == "extracted" and extracted == {"pga_stage1": "Magic"}


def test_characteristics_of_the_case_run(run):
    lines, _ = characteristics(run, read_run_values(run), CONFIG, LOCKED)
    found = {line.row: line for line in lines}

    # Stretch rows and the tt-only twin of a row share its figure and are left out
    assert list(found) == ["gain_top", "noise", "gain_mismatch", "power", "function",
                           "model_agreement", "logic_bench", "logic_slack_slow"]
    assert found["gain_top"].maximum == 37.2869
    assert found["gain_mismatch"].minimum == 0.0516
    assert (found["power"].minimum, found["power"].maximum) == (None, None)

    # values.csv says schematic everywhere, so the kind comes from the bench and its runs
    kinds = {name: line.kind for name, line in found.items()}
    assert kinds["gain_top"] == kinds["noise"] == kinds["power"] == "extracted"
    assert kinds["model_agreement"] == "model"
    assert kinds["logic_bench"] == "gate level"
    assert kinds["logic_slack_slow"] == "flow"


def test_schematic_runs_are_called_schematic(run):
    for cells in (run / "spec" / "ac").glob("*/cells.spice"):
        cells.write_text("* The cells of bench ac\n* pga_stage1\n")
    values = {("gain_top", corner): (1.0, "dB") for corner in LOCKED}
    lines, extracted = characteristics(run, values, CONFIG, LOCKED)
    assert lines[0].kind == "schematic" and extracted == {}


def test_missing_cells_listing_fails(run):
    (run / "spec" / "ac" / "ss_hot" / "cells.spice").unlink()
    values = {("gain_top", corner): (1.0, "dB") for corner in LOCKED}
    with pytest.raises(MeasureError, match="cells.spice: cannot read"):
        characteristics(run, values, CONFIG, LOCKED)


def test_unknown_row_fails(run):
    with pytest.raises(MeasureError, match="not in"):
        characteristics(run, {("no_such_row", "tt"): (1.0, "dB")}, CONFIG, LOCKED)


def test_row_in_two_units_fails():
    rows = {row.name: row for row in read_configuration(CONFIG).rows}
    with pytest.raises(MeasureError, match="'dB' and 'mV'"):
        by_row({("gain_top", "tt"): (1.0, "dB"), ("gain_top", "ss_hot"): (1.0, "mV")}, LOCKED, rows)


def test_garbled_values_csv_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("33.1632", "33.16x"))
    with pytest.raises(MeasureError, match="values.csv:2: value"):
        page(run, "label", "make plots", CONFIG)


# ------------------------------------------------------------------------------
# Noise spectrum
# ------------------------------------------------------------------------------

def test_spectrum_reads_the_printed_figure(run):
    freq, density = read_spectrum(run / "spec" / "noise" / "tt")
    assert freq[0] == 1e5 and freq[-1] == 1e9
    assert density[2] == pytest.approx(1.9800635525)


def test_missing_spectrum_fails(run):
    (run / "spec" / "noise" / "tt" / "noise_spectrum.txt").unlink()
    with pytest.raises(MeasureError, match="noise_spectrum.txt: cannot read"):
        read_spectra(run, CORNERS)


def test_spectrum_against_another_figure_fails(run):
    log = run / "spec" / "noise" / "tt" / "run.log"
    log.write_text(log.read_text().replace("1.9800635525e+00", "2.5e+00"))
    with pytest.raises(MeasureError, match="prints vn_in_nv = 2.5"):
        read_spectra(run, CORNERS)


def test_spectrum_of_wrong_columns_fails(run):
    path = run / "spec" / "noise" / "tt" / "noise_spectrum.txt"
    path.write_text(path.read_text().replace("vn_nv", "onoise"))
    with pytest.raises(MeasureError, match="columns"):
        read_spectra(run, CORNERS)


def test_spectra_need_the_typical_corner(run):
    shutil.move(run / "spec" / "noise" / "tt", run / "spec" / "noise" / "ss_hot")
    with pytest.raises(MeasureError, match="no tt run"):
        read_spectra(run, CORNERS)


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

def test_samples_in_order(run):
    samples = read_samples(run, ["tt", "ff_cold"])
    assert samples["tt"] == pytest.approx([0.090657367099, 0.057002023474, -0.01273618807])
    assert len(samples["ff_cold"]) == 3


def test_samples_of_a_missing_corner_fail(run):
    with pytest.raises(MeasureError, match="no samples at ss_hot"):
        read_samples(run, ["tt", "ss_hot"])


def test_gap_in_samples_fails(run):
    shutil.rmtree(run / "spec" / "mismatch" / "tt_sample_2")
    with pytest.raises(MeasureError, match="not numbered"):
        read_samples(run, ["tt"])


@pytest.mark.parametrize("text, message", [("gain_diff_db = abc\n", "garbled"),
                                           ("vn_in_nv = 1.0\n", "no gain_diff_db"),
                                           ("gain_diff_db = 0.1\ngain_diff_db = 0.2\n", "twice")])
def test_bad_sample_log_fails(run, text, message):
    (run / "spec" / "mismatch" / "ff_cold_sample_3" / "run.log").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_samples(run, ["tt", "ff_cold"])


# ------------------------------------------------------------------------------
# Model HD3 sweep
# ------------------------------------------------------------------------------

def test_hd3_sweep_by_code_and_level(tmp_path):
    path = tmp_path / "hd3.csv"
    path.write_text("code,out_mvppd,hd3_dbc\n15,200,-52\n0,400,-43\n15,100,-64\n0,100,-67\n")
    sweep = read_hd3_sweep(path)
    assert list(sweep) == [0, 15]
    assert list(sweep[15][0]) == [100, 200] and list(sweep[15][1]) == [-64, -52]


def test_hd3_case_file():
    sweep = read_hd3_sweep(CASES / "model_hd3.csv")
    assert list(sweep) == [0, 15] and all(len(levels) == 5 for levels, _ in sweep.values())


@pytest.mark.parametrize("text, message", [
    ("", "header None"),
    ("code,level,hd3\n0,100,-60\n0,200,-50\n", "header"),
    ("code,out_mvppd,hd3_dbc\n", "no data lines"),
    ("code,out_mvppd,hd3_dbc\n0,100,-60\n0,200\n", ":3: 2 fields"),
    ("code,out_mvppd,hd3_dbc\n0,100,-60\n0,2OO,-50\n", ":3: unread line"),
    ("code,out_mvppd,hd3_dbc\n0,100,-60\n0,200,nan\n", ":3: level must be positive"),
    ("code,out_mvppd,hd3_dbc\n16,100,-60\n16,200,-50\n", "outside"),
    ("code,out_mvppd,hd3_dbc\n0,100,-60\n0,100,-61\n", "given twice"),
    ("code,out_mvppd,hd3_dbc\n0,100,-60\n", "at least 2")])
def test_bad_hd3_sweep_fails(tmp_path, text, message):
    path = tmp_path / "hd3.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_hd3_sweep(path)


def test_missing_hd3_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_hd3_sweep(tmp_path / "hd3_sweep.csv")


# ------------------------------------------------------------------------------
# Run label and the data of every figure
# ------------------------------------------------------------------------------

def test_run_label(run):
    assert run_label(run, "CI run of abc1234") == "CI run of abc1234"
    assert run_label(run) == f"signoff run of pga (OPEN) in {run}"
    (run / "report.json").unlink()
    assert run_label(run) == f"signoff runs in {run}"


def test_garbled_report_fails(run):
    (run / "report.json").write_text("{\"name\": \"pga\",")
    with pytest.raises(MeasureError, match="report.json: not JSON"):
        run_label(run)


def test_figure_data_reports_every_failure(run):
    (run / "spec" / "noise" / "tt" / "noise_spectrum.txt").unlink()
    with pytest.raises(MeasureError) as failure:
        figure_data(CONFIG, run, "", run, run / "hd3_sweep.csv")
    text = str(failure.value)
    assert "noise_spectrum.txt: cannot read" in text
    assert "hd3_sweep.csv: cannot read" in text
    assert "no samples at ss_hot" in text


# ------------------------------------------------------------------------------
# Bench current and pga_reference
# ------------------------------------------------------------------------------

def test_place_of_a_value():
    assert place("tt") == ("tt", BENCH_CURRENT)
    assert place("ss_hot ibench=0") == ("ss_hot", REFERENCE)
    assert place("ss_hot ibench=0.0") == ("ss_hot", REFERENCE)
    assert place("ff_cold, sigma of 30 samples") == ("ff_cold", BENCH_CURRENT)
    assert place("tt vdd=1.08 ibench=1e-4") == ("tt", (("ibench", 1e-4), ("vdd", 1.08)))
    assert place("tt cload=1p") == ("tt", (("cload", "1p"),))
    assert place("ff_hot_low dcoc=1") == ("ff_hot_low", LOOP)
    assert place("ss_cold dcoc=1.0 ibench=0.0") == ("ss_cold", LOOP + REFERENCE)


@pytest.mark.parametrize("where", ["", "tt ibench", "tt ibench=", "tt =0", "tt ibench=nan"])
def test_garbled_place_fails(where):
    with pytest.raises(MeasureError, match="place"):
        place(where)


CLOAD = (("cload", "1p"),)


@pytest.mark.parametrize("name, corner, settings, expected", [
    ("tt",                      "tt",             BENCH_CURRENT,    True),
    ("tt_ibench_0",             "tt",             BENCH_CURRENT,    False),
    ("tt_ibench_0",             "tt",             REFERENCE,        True),
    ("tt_ibench_0.0",           "tt",             REFERENCE,        True),
    ("tt_ibench_1e-4",          "tt",             REFERENCE,        False),
    ("tt",                      "tt",             REFERENCE,        False),
    ("ss_hot_res_bcs_ibench_0", "ss_hot",         REFERENCE,        False),
    ("ss_hot_res_bcs_ibench_0", "ss_hot_res_bcs", REFERENCE,        True),
    ("tt_dcoc_1",               "tt",             LOOP,             True),
    ("tt_dcoc_1.0",             "tt",             LOOP,             True),
    ("tt_dcoc_1_ibench_0",      "tt",             LOOP,             False),
    ("tt_dcoc_1_ibench_0",      "tt",             LOOP + REFERENCE, True),
    ("tt_cload_1p",             "tt",             CLOAD,            True),
    ("tt_cload_4p",             "tt",             CLOAD,            False)])
def test_run_folder_settings(name, corner, settings, expected):
    assert in_settings(name, corner, settings) is expected


def test_modes_of_the_rows():
    rows = {row.name: row for row in read_configuration(CONFIG).rows}
    assert table_mode(rows["gain_top"]) == BENCH_CURRENT
    assert table_mode(rows["power"]) == BENCH_CURRENT
    assert table_mode(rows["gain_top_reference"]) == REFERENCE
    assert table_mode(rows["power_reference"]) == REFERENCE
    assert table_mode(rows["reference_pin"]) == REFERENCE
    assert table_mode(rows["startup"]) == REFERENCE
    assert table_mode(rows["hd3_attenuated"]) == ATTENUATED
    assert table_mode(rows["attenuation_loss_low"]) == ATTENUATED
    assert table_mode(rows["noise_reference"]) == REFERENCE
    assert table_mode(rows["dcoc_gain_top"]) == LOOP
    assert table_mode(rows["dcoc_noise"]) == LOOP
    assert table_mode(rows["hd3_top_dcoc"]) == LOOP
    assert table_mode(rows["hd3_top_dcoc_reference"]) == LOOP
    assert table_mode(rows["dcoc_offset"]) == LOOP


def test_both_modes_from_one_run(run):
    current = read_responses(run, CORNERS)
    reference = read_responses(run, CORNERS, REFERENCE)
    assert list(current) == list(reference) == list(RUN)
    assert current["ss_cold"][15].gain_db == pytest.approx(exact_gain_db(35, 480e6), abs=2e-3)
    assert reference["ss_cold"][15].gain_db == pytest.approx(exact_gain_db(29.8, 470e6), abs=2e-3)
    assert reference["ff_hot_bcs"][0].gain_db == pytest.approx(exact_gain_db(0.5, 540e6), abs=2e-3)


def test_other_settings_are_passed_over(run):
    shutil.copytree(run / "spec" / "ac" / "tt", run / "spec" / "ac" / "tt_vdd_1.0")
    assert list(read_responses(run, CORNERS)) == list(RUN)
    assert list(read_responses(run, CORNERS, REFERENCE)) == list(RUN)


def test_one_run_in_two_spellings_fails(run):
    shutil.copytree(run / "spec" / "ac" / "tt_ibench_0", run / "spec" / "ac" / "tt_ibench_0.0")
    with pytest.raises(MeasureError, match="two runs at tt with pga_reference"):
        read_responses(run, CORNERS, REFERENCE)


def test_run_at_an_unknown_corner_fails(run):
    shutil.copytree(run / "spec" / "ac" / "tt", run / "spec" / "ac" / "typical")
    with pytest.raises(MeasureError, match="typical: not a run at a corner"):
        read_responses(run, CORNERS)


def test_reference_characteristics_of_the_case_run(run):
    lines, extracted, span = spanned_characteristics(run, read_run_values(run), CONFIG,
                                                     CORNERS, LOCKED, REFERENCE)
    found = {line.row: line for line in lines}
    assert span == RUN
    assert list(found) == ["gain_top_reference", "gain_bottom_reference", "hd3_top_reference",
                           "power_reference", "noise_reference", "reference_pin", "startup",
                           "reference_iq_mismatch"]
    top = found["gain_top_reference"]
    assert (top.minimum, top.typical, top.maximum) == (29.0412, 30.2593, 30.4184)
    assert found["hd3_top_reference"].minimum == -55.226
    assert found["hd3_top_reference"].maximum == -50.3318
    power = found["power_reference"]
    assert (power.minimum, power.typical, power.maximum) == (None, 33.912, None)
    assert found["startup"].typical == 2.799676 and found["startup"].unit == "mA"
    noise = found["noise_reference"]
    assert (noise.minimum, noise.typical, noise.maximum) == (1.8466, 2.1187, 2.3051)

    # Sampled at the locked corners alone, so its range is over those
    mismatch = found["reference_iq_mismatch"]
    assert (mismatch.minimum, mismatch.typical, mismatch.maximum) == (0.1189, 0.1312, 0.1655)
    assert mismatch.corners == LOCKED and found["startup"].corners == RUN

    assert {name: line.kind for name, line in found.items()} == {
        "gain_top_reference": "extracted", "gain_bottom_reference": "extracted",
        "hd3_top_reference": "extracted", "power_reference": "extracted",
        "noise_reference": "extracted", "reference_pin": "schematic",
        "reference_iq_mismatch": "schematic",
        "startup": "schematic"}
    assert extracted == {"pga_stage1": "Magic"}


def test_bench_current_rows_keep_their_own_values(run):
    lines, _ = characteristics(run, read_run_values(run), CONFIG, LOCKED)
    found = {line.row: line for line in lines}
    assert found["gain_top"].typical == 33.1632
    assert found["power"].typical == 37.5377
    assert "reference_pin" not in found and "startup" not in found
    assert not [name for name in found if "dcoc" in name]


def test_reference_row_missing_a_corner_fails(run):
    values = read_run_values(run)
    del values[("gain_bottom_reference", "ss_cold ibench=0")]
    with pytest.raises(MeasureError, match="row gain_bottom_reference: .*neither every corner"):
        spanned_characteristics(run, values, CONFIG, CORNERS, LOCKED, REFERENCE)


def test_sampled_reference_row_missing_a_corner_fails(run):
    values = read_run_values(run)
    del values[("reference_iq_mismatch", "ss_hot, sigma of 3 samples")]
    with pytest.raises(MeasureError, match="row reference_iq_mismatch: .*neither every corner"):
        spanned_characteristics(run, values, CONFIG, CORNERS, LOCKED, REFERENCE)


def test_reference_rows_lacking_a_locked_corner_fail(run):
    values = {key: value for key, value in read_run_values(run).items()
              if not key[1].startswith("ss_cold")}
    with pytest.raises(MeasureError, match="no row with pga_reference .* at ss_cold"):
        spanned_characteristics(run, values, CONFIG, CORNERS, LOCKED, REFERENCE)


def test_reference_rows_missing_everywhere_fail(run):
    values = {key: value for key, value in read_run_values(run).items()
              if not key[0].endswith("_reference")
              and key[0] not in ("reference_pin", "reference_iq_mismatch", "startup")}
    with pytest.raises(MeasureError, match="no row with pga_reference"):
        spanned_characteristics(run, values, CONFIG, CORNERS, LOCKED, REFERENCE)


def test_missing_reference_ac_run_fails(run):
    shutil.rmtree(run / "spec" / "ac" / "ss_cold_ibench_0")
    with pytest.raises(MeasureError, match=r"ac: no run with pga_reference \(ibench=0.0\) at ss_cold"):
        page(run, "label", "make plots", CONFIG)
    with pytest.raises(MeasureError, match=r"no run with pga_reference \(ibench=0.0\) at ss_cold"):
        figure_data(CONFIG, run, "", run, CASES / "model_hd3.csv")


def test_missing_bench_current_ac_run_fails(run):
    shutil.rmtree(run / "spec" / "ac" / "ff_hot_bcs")
    with pytest.raises(MeasureError, match="ac: no run with the bench current at ff_hot_bcs"):
        page(run, "label", "make plots", CONFIG)


def test_no_reference_ac_runs_fail(run):
    for folder in (run / "spec" / "ac").glob("*_ibench_0"):
        shutil.rmtree(folder)
    with pytest.raises(MeasureError, match="ac: no runs with pga_reference"):
        page(run, "label", "make plots", CONFIG)


# ------------------------------------------------------------------------------
# Reference and tail currents
# ------------------------------------------------------------------------------

def test_reference_currents(run):
    currents = read_reference_currents(run, CORNERS)
    assert list(currents) == list(RUN)

    # The mismatch samples at tt print other currents and are left out
    assert currents["tt"] == (77.53463, 2.799676)
    assert currents["ss_cold"] == (70.41118, 2.950871)
    assert currents["ff_hot_bcs"] == (84.02254, 2.441037)


@pytest.mark.parametrize("old, new, message", [
    ("i_out_ua            =  7.041118e+01", "i_out_ua            =  7.04x118e+01", "garbled"),
    ("i_out_ua            =  7.041118e+01", "i_out_ua            =", "garbled"),
    ("i_out_ua            =  7.041118e+01", "i_outer_ua          =  7.041118e+01", "no i_out_ua"),
    ("i_q_ua", "i_out_ua", "i_out_ua printed twice")])
def test_bad_reference_log_fails(run, old, new, message):
    log = run / "spec" / "reference" / "ss_cold" / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match=f"reference/ss_cold/run.log:?\\d*: {message}"):
        read_reference_currents(run, CORNERS)


@pytest.mark.parametrize("old, new", [(" to=  2.500000e-05", ""), ("from=", "for=")])
def test_bad_tail_window_fails(run, old, new):
    log = run / "spec" / "startup" / "ff_cold" / "run.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(MeasureError, match="startup/ff_cold/run.log:6: garbled figure line"):
        read_reference_currents(run, CORNERS)


@pytest.mark.parametrize("bench", ["startup", "reference"])
def test_missing_corner_of_either_bench_fails(run, bench):
    shutil.rmtree(run / "spec" / bench / "ss_hot")
    with pytest.raises(MeasureError, match=f"spec/{bench}: no run at ss_hot"):
        read_reference_currents(run, CORNERS)


def test_missing_reference_log_fails(run):
    (run / "spec" / "reference" / "tt" / "run.log").unlink()
    with pytest.raises(MeasureError, match="reference/tt/run.log: cannot read"):
        read_reference_currents(run, CORNERS)


def test_reference_currents_need_the_typical_corner(run):
    for bench in ("reference", "startup"):
        shutil.rmtree(run / "spec" / bench / "tt")
    with pytest.raises(MeasureError, match="reference: no tt run"):
        read_reference_currents(run, CORNERS)


# ------------------------------------------------------------------------------
# Gain with att high and loss against att low
# ------------------------------------------------------------------------------

def attenuated_gain_db(corner, code):
    (base, _), = [(base, high) for name, base, high in CURRENT_CORNERS if name == corner]
    (loss, pole), = [(loss, pole) for name, loss, pole in ATTENUATED_CORNERS if name == corner]
    return exact_gain_db(base + 2.0 * code - loss, pole)


def test_attenuation_of_every_corner(run):
    responses, losses = read_attenuation(run, CORNERS)
    assert list(responses) == list(losses) == list(RUN)
    assert all(len(codes) == CODES for codes in responses.values())

    # Both files hold 10 MHz as a point, so nothing is interpolated
    code = responses["ss_cold"][15]
    assert code.gain_db == pytest.approx(attenuated_gain_db("ss_cold", 15), abs=1e-6)
    assert code.bandwidth_hz == pytest.approx(590e6, rel=0.02)
    assert losses["ss_cold"][15] == pytest.approx(exact_loss_db("ss_cold"), abs=1e-6)
    assert losses["tt"][0] == pytest.approx(exact_loss_db("tt"), abs=1e-6)


def test_loss_comes_from_the_through_run(run):
    path = run / "spec" / "attenuation" / "tt_att_1" / "through_code04.txt"
    write_ac(path, THROUGH, band_pass(THROUGH, 3.0 + 8.0 + 0.5, 600e6))
    _, losses = read_attenuation(run, CORNERS)
    assert losses["tt"][4] == pytest.approx(exact_loss_db("tt") + 0.5, abs=1e-6)
    assert losses["tt"][5] == pytest.approx(exact_loss_db("tt"), abs=1e-6)


def test_attenuator_table_rows():
    low = {"tt": [4 + 2 * code for code in range(CODES)]}
    high = {"tt":      [-8 + 2 * code for code in range(CODES)],
            "ss_cold": [-5 + 2 * code for code in range(CODES)]}
    losses = {"tt": [12.0] * CODES, "ss_cold": [12.0 + code / 100 for code in range(CODES)]}
    rows = attenuator_table(low, high, losses)
    assert rows[3] == (3, 10, -2, -2, 1, 12.0, 12.0, pytest.approx(12.03))
    with pytest.raises(MeasureError, match="att low at tt"):
        attenuator_table({"ss_cold": low["tt"]}, high, losses)


def test_combined_range_in_steps():
    low = [4.1 + 2 * code for code in range(CODES)]
    high = [-8.0 + 2 * code for code in range(CODES)]
    least, most, steps = combined_range(low, high)
    assert least == (-8.0, 0, 1) and most == (pytest.approx(34.1), 15, 0) and steps == 21
    with pytest.raises(MeasureError, match="32 finite"):
        combined_range(low, high[:-1])


def test_attenuator_characteristics_of_the_case_run(run):
    lines, extracted, span = spanned_characteristics(run, read_run_values(run), CONFIG,
                                                     CORNERS, LOCKED, ATTENUATED)
    found = {line.row: line for line in lines}
    assert span == RUN
    assert list(found) == ["hd3_attenuated", "attenuation_loss_low", "attenuation_loss_high",
                           "attenuation_step_min", "attenuation_step_max", "attenuation_bandwidth"]
    loss = found["attenuation_loss_low"]
    assert (loss.minimum, loss.typical, loss.maximum) == (12.1207, 12.1388, 12.1598)
    assert found["hd3_attenuated"].maximum == -50.8931
    assert {line.kind for line in lines} == {"extracted"}
    assert extracted == {"pga_stage1": "Magic"}


def test_attenuator_row_missing_a_corner_fails(run):
    values = read_run_values(run)
    del values[("hd3_attenuated", "ff_cold att=1")]
    with pytest.raises(MeasureError, match="row hd3_attenuated: .*neither every corner"):
        spanned_characteristics(run, values, CONFIG, CORNERS, LOCKED, ATTENUATED)


def test_attenuator_rows_missing_everywhere_fail(run):
    values = {key: value for key, value in read_run_values(run).items()
              if not key[1].endswith("att=1")}
    with pytest.raises(MeasureError, match=r"no row with att high \(att=1.0\) has a value at tt"):
        spanned_characteristics(run, values, CONFIG, CORNERS, LOCKED, ATTENUATED)


MISSING = [
    ("attenuation",                         r"spec/attenuation: no runs of bench attenuation"),
    ("attenuation/ss_hot_att_1/att_code07.txt", r"ss_hot_att_1/att_code07.txt: cannot read"),
    ("attenuation/tt_att_1/through_code03.txt", r"tt_att_1/through_code03.txt: cannot read"),
    ("attenuation/ff_cold_att_1",
     r"spec/attenuation: no run with att high \(att=1.0\) at ff_cold"),
    ("attenuation/tt_att_1",                r"spec/attenuation: no tt run")]


def remove(run, where):
    path = run / "spec" / where
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()


@pytest.mark.parametrize("where, message", MISSING + [
    ("hd3_att", r"spec/hd3_att: no runs of bench hd3_att"),
    ("hd3_att/ss_cold_att_1/cells.spice", r"ss_cold_att_1/cells.spice: cannot read")])
def test_missing_attenuator_data_fails_the_tables(run, where, message):
    remove(run, where)
    with pytest.raises(MeasureError, match=message):
        page(run, "label", "make plots", CONFIG)


@pytest.mark.parametrize("where, message", MISSING)
def test_missing_attenuator_data_fails_the_figures(run, where, message):
    remove(run, where)
    with pytest.raises(MeasureError, match=message):
        figure_data(CONFIG, run, "", run, CASES / "model_hd3.csv")


# ------------------------------------------------------------------------------
# Rows with dcoc high
# ------------------------------------------------------------------------------

LOOP_ROWS = ["hd3_bottom_dcoc", "hd3_top_dcoc", "hd3_bottom_dcoc_reference",
             "hd3_top_dcoc_reference", "dcoc_lower_corner", "dcoc_bandwidth", "dcoc_step_min",
             "dcoc_step_max", "dcoc_gain_top", "dcoc_noise", "dcoc_offset", "dcoc_settling_ramp",
             "dcoc_settling_enable", "dcoc_phase_margin", "dcoc_amplifier_gain"]


def loop_characteristics(run, values=None):
    values = read_run_values(run) if values is None else values
    return spanned_characteristics(run, values, CONFIG, CORNERS, LOCKED, LOOP)


def write_cells(run, pattern, text):
    for folder in (run / "spec").glob(pattern):
        (folder / "cells.spice").write_text(text)


def test_loop_characteristics_of_the_case_run(run):
    lines, extracted, span = loop_characteristics(run)
    found = {line.row: line for line in lines}
    assert span == RUN
    assert list(found) == LOOP_ROWS
    assert {line.kind for line in lines} == {"extracted"}
    assert extracted == {"pga_stage1": "Magic"}

    corner = found["dcoc_lower_corner"]
    assert (corner.minimum, corner.typical, corner.maximum) == (0.479627, 0.733558, 1.18122)
    offset = found["dcoc_offset"]
    assert (offset.minimum, offset.typical, offset.maximum) == (0.438656, 0.688655, 1.01566)
    assert offset.unit == "mV" and offset.corners == RUN

    # Each hd3 row stands at its one declared corner, outside the span or in it
    hd3 = found["hd3_top_dcoc"]
    assert (hd3.minimum, hd3.typical, hd3.maximum) == (-50.3791, None, -50.3791)
    assert hd3.corners == ("ff_hot_low",)
    assert found["hd3_bottom_dcoc_reference"].corners == ("ss_cold",)
    assert found["hd3_bottom_dcoc_reference"].maximum == -43.2405


def test_loop_row_missing_a_corner_fails(run):
    values = read_run_values(run)
    del values[("dcoc_settling_enable", "ss_hot")]
    with pytest.raises(MeasureError, match="row dcoc_settling_enable: .*neither every corner"):
        loop_characteristics(run, values)


def test_loop_row_at_an_undeclared_corner_fails(run):
    values = read_run_values(run)
    values[("hd3_top_dcoc", "ss_cold dcoc=1")] = (-44.0, "dBc")
    with pytest.raises(MeasureError, match="row hd3_top_dcoc: values at ff_hot_low, ss_cold"):
        loop_characteristics(run, values)


def test_loop_rows_missing_everywhere_fail(run):
    values = {key: value for key, value in read_run_values(run).items()
              if "dcoc" not in key[0] and "dcoc" not in key[1]}
    with pytest.raises(MeasureError, match=r"no row with dcoc high \(dcoc=1.0\) has a value"):
        loop_characteristics(run, values)


def test_bench_may_list_fewer_cells(run):
    write_cells(run, "ac/*_dcoc_1", "* The cells of bench ac\n"
                "* pga_stage1, extracted by Magic\n* pga_output, extracted by Magic\n"
                "* pga_bias\n* pga_dcoc\n")
    _, extracted, _ = loop_characteristics(run)
    assert extracted == {"pga_stage1": "Magic", "pga_output": "Magic"}


def test_cell_simulated_two_ways_fails(run):
    write_cells(run, "dcoc/*",
                "* The cells of bench dcoc\n* pga_stage1\n* pga_bias\n* pga_dcoc\n")
    with pytest.raises(MeasureError, match="bench dcoc simulates pga_stage1 as a schematic, "
                                           "bench hd3 as extracted by Magic"):
        loop_characteristics(run)


@pytest.mark.parametrize("where, message", [
    ("dcoc",                               r"spec/dcoc: no runs of bench dcoc"),
    ("hd3/ff_hot_low_dcoc_1",              r"spec/hd3: no runs with dcoc high .* ff_hot_low"),
    ("ac/ss_cold_dcoc_1",                  r"spec/ac: no run with dcoc high .* at ss_cold"),
    ("ac/tt_dcoc_1/ac_code09.txt",         r"tt_dcoc_1/ac_code09.txt: cannot read"),
    ("noise/ff_cold_ibench_0/cells.spice", r"ff_cold_ibench_0/cells.spice: cannot read")])
def test_missing_loop_data_fails_the_tables(run, where, message):
    remove(run, where)
    with pytest.raises(MeasureError, match=message):
        page(run, "label", "make plots", CONFIG)


def test_no_loop_ac_runs_fail(run):
    for folder in (run / "spec" / "ac").glob("*_dcoc_1"):
        shutil.rmtree(folder)
    with pytest.raises(MeasureError, match=r"spec/ac: no runs with dcoc high"):
        page(run, "label", "make plots", CONFIG)


# ------------------------------------------------------------------------------
# Generated tables
# ------------------------------------------------------------------------------

MARKS = (GAIN_CODE_MARK, REFERENCE_MARK, REFERENCE_GAIN_MARK, CURRENTS_MARK, ATTENUATOR_MARK,
         ATTENUATOR_GAIN_MARK, LOOP_MARK, LOOP_GAIN_MARK)


def sections(text):
    """The page cut at its markers, as marker -> lines, the text above the first under ''."""
    found, marker = {"": []}, ""
    for line in text.splitlines():
        if line in MARKS:
            marker = line
            found[marker] = []
        else:
            found[marker].append(line)
    return found


def code_row(lines, code):
    return next(line.split() for line in lines if line.strip().startswith(f"{code} "))


def test_page(run):
    text = page(run, "CI run of abc1234", "make plots RUN=x", CONFIG)
    lines = text.splitlines()
    assert lines[0] == ".. Generated by plots/tables.py through 'make plots RUN=x'."
    assert lines[1] == ".. Run: CI run of abc1234."
    parts = sections(text)
    assert list(parts) == ["", *MARKS]

    first = "\n".join(parts[""])
    assert ".. table:: Table 2. Electrical characteristics over tt, ss_hot, ss_cold, ff_cold" in first
    assert "pga_stage1 (by Magic) is simulated as extracted" in first
    assert "schematic" not in first.replace("as schematics", "")
    assert "pga_reference" not in first and "reference_pin" not in first
    assert "dcoc" not in first

    # Code 15 at tt: 3 + 30 dB, 600 MHz pole, 100 kHz coupling
    row = code_row(parts[GAIN_CODE_MARK], 15)
    assert float(row[1]) == pytest.approx(exact_gain_db(33, 600e6), abs=0.01)
    assert float(row[2]) == pytest.approx(exact_gain_db(32, 520e6), abs=0.01)
    assert float(row[3]) == pytest.approx(exact_gain_db(35, 480e6), abs=0.01)
    assert row[4] == "\\-"


def test_page_with_pga_reference(run):
    parts = sections(page(run, "CI run of abc1234", "make plots RUN=x", CONFIG))
    table = "\n".join(parts[REFERENCE_MARK])
    assert (".. table:: Table 10. Electrical characteristics with pga_reference on ibias, "
            "over tt, ss_hot, ss_cold, ff_cold, ff_hot_bcs") in table
    top = next(line.split() for line in parts[REFERENCE_MARK]
               if line.strip().startswith("gain_top_reference "))
    assert top[-5:] == ["29.04", "30.26", "30.42", "dB", "extracted"]
    startup = next(line.split() for line in parts[REFERENCE_MARK]
                   if line.strip().startswith("startup "))
    assert startup[-5:] == ["2.441", "2.800", "3.125", "mA", "schematic"]
    assert "The rows marked schematic" in table
    assert ("The range of reference_iq_mismatch is taken over tt, ss_hot, ss_cold, ff_cold, "
            "where it is drawn.") in table

    # Code 15 at tt with pga_reference: 0.9 + 15 * 1.9 dB, 580 MHz pole
    gains = parts[REFERENCE_GAIN_MARK]
    assert any("Table 11. Gain at 10 MHz against code with pga_reference on ibias" in line
               for line in gains)
    row = code_row(gains, 15)
    assert float(row[1]) == pytest.approx(exact_gain_db(29.4, 580e6), abs=0.01)
    assert float(row[2]) == pytest.approx(exact_gain_db(29.0, 540e6), abs=0.01)
    assert float(row[3]) == pytest.approx(exact_gain_db(29.8, 470e6), abs=0.01)
    assert float(code_row(gains, 0)[4]) == pytest.approx(1.9, abs=0.002)

    currents = {line.split()[0]: line.split()[1:] for line in parts[CURRENTS_MARK]
                if line.strip() and line.split()[0] in RUN}
    assert list(currents) == list(RUN)
    assert currents["ss_hot"] == ["81.20", "2.612"]
    assert currents["ff_cold"] == ["74.87", "3.125"]


def test_page_with_att_high(run):
    parts = sections(page(run, "CI run of abc1234", "make plots RUN=x", CONFIG))
    table = "\n".join(parts[ATTENUATOR_MARK])
    assert (".. table:: Table 14. Electrical characteristics with att high, "
            "over tt, ss_hot, ss_cold, ff_cold, ff_hot_bcs") in table
    loss = next(line.split() for line in parts[ATTENUATOR_MARK]
                if line.strip().startswith("attenuation_loss_low "))
    assert loss[-5:] == ["12.12", "12.14", "12.16", "dB", "extracted"]
    hd3 = next(line.split() for line in parts[ATTENUATOR_MARK]
               if line.strip().startswith("hd3_attenuated "))
    assert hd3[-5:] == ["-55.10", "-55.10", "-50.89", "dBc", "extracted"]
    assert "pga_reference" not in table and "gain_top" not in table

    # Code 15: att low from the ac bench, att high and the loss from the attenuation bench
    gains = parts[ATTENUATOR_GAIN_MARK]
    assert any("Table 15. Gain at 10 MHz against code in both attenuator modes, least and most "
               "over tt, ss_hot, ss_cold, ff_cold, ff_hot_bcs" in line for line in gains)
    row = [float(cell) for cell in code_row(gains, 15)]
    high = [attenuated_gain_db(corner, 15) for corner in RUN]
    losses = [exact_loss_db(corner) for corner in RUN]
    assert row[1] == pytest.approx(exact_gain_db(33, 600e6), abs=0.01)
    assert row[2:5] == pytest.approx([high[0], min(high), max(high)], abs=0.01)
    assert row[5:8] == pytest.approx([losses[0], min(losses), max(losses)], abs=0.01)

    # One sentence under the table: code 0 with att high to code 15 with att low at tt
    sentence, = [line for line in gains if line.startswith("At tt")]
    match = re.fullmatch(r"At tt the gain over the 32 states of code and att runs from (\S+) dB "
                         r"\(code 0 with att high\) to (\S+) dB \(code 15 with att low\), a range "
                         r"of (\S+) dB or 21 steps of 2 dB\.", sentence)
    assert match, sentence
    least, most, span = (float(text) for text in match.groups())
    assert least == pytest.approx(attenuated_gain_db("tt", 0), abs=0.01)
    assert most == pytest.approx(exact_gain_db(33, 600e6), abs=0.01)
    assert span == pytest.approx(most - least, abs=0.01)


def test_page_with_dcoc_high(run):
    parts = sections(page(run, "CI run of abc1234", "make plots RUN=x", CONFIG))
    table = "\n".join(parts[LOOP_MARK])
    assert (".. table:: Table 16. Electrical characteristics with dcoc high, "
            "over tt, ss_hot, ss_cold, ff_cold, ff_hot_bcs") in table
    shown = [line.split()[0] for line in parts[LOOP_MARK]
             if line.strip().startswith(("hd3", "dcoc"))]
    assert shown == LOOP_ROWS
    offset = next(line.split() for line in parts[LOOP_MARK]
                  if line.strip().startswith("dcoc_offset "))
    assert offset[-5:] == ["0.4387", "0.6887", "1.016", "mV", "extracted"]
    hd3 = next(line.split() for line in parts[LOOP_MARK]
               if line.strip().startswith("hd3_bottom_dcoc "))
    assert hd3[-5:] == ["-50.67", "\\-", "-50.67", "dBc", "extracted"]
    assert ("The ranges of hd3_bottom_dcoc and hd3_top_dcoc are taken over ff_hot_low, "
            "where they are drawn.") in table
    assert ("The ranges of hd3_bottom_dcoc_reference and hd3_top_dcoc_reference are taken over "
            "ss_cold, where they are drawn.") in table
    assert "noise_reference" not in table and "attenuation" not in table

    # Code 15 at tt with dcoc high: 3.2 + 15 * 2.05 dB, 590 MHz pole, 1 MHz lower corner
    gains = parts[LOOP_GAIN_MARK]
    assert any("Table 17. Gain at 10 MHz against code with dcoc high, least and most over "
               "tt, ss_hot, ss_cold, ff_cold, ff_hot_bcs" in line for line in gains)
    row = code_row(gains, 15)
    expected = [exact_gain_db(gain, pole, low_hz=LOOP_LOW_HZ)
                for gain, pole in [(33.95, 590e6), (32.85, 515e6), (36.15, 475e6)]]
    assert [float(cell) for cell in row[1:4]] == pytest.approx(expected, abs=0.01)
    assert float(code_row(gains, 0)[4]) == pytest.approx(LOOP_STEP_DB, abs=0.002)

    # The attenuator's sentence stays with its own table
    assert not [line for line in gains if line.startswith("At tt")]


def test_tables_command(run, tmp_path):
    output = tmp_path / "tables.rst"
    command = [sys.executable, "-m", "plots.tables", "--config", CONFIG, "--run", str(run),
               "--made-by", "make plots", "-o", str(output)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert output.read_text().startswith(".. Generated by plots/tables.py")

    output.unlink()
    (run / "spec" / "ac" / "ff_cold" / "ac_code15.txt").unlink()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "ac_code15.txt: cannot read" in result.stderr
    assert not output.exists()

    write_corner(run, "ff_cold", 4, 640e6)
    shutil.rmtree(run / "spec" / "attenuation")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "no runs of bench attenuation" in result.stderr
    assert not output.exists()


def test_readers_leave_matplotlib_out():
    code = "import sys, plots.runs, plots.tables; sys.exit('matplotlib' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT, timeout=60).returncode == 0
