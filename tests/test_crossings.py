# ------------------------------------------------------------------------------
# tests/test_crossings.py    crossing plan, configurations and record page
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tomllib

import pytest
from postrun import ROOT

from measure.core import MeasureError
from measure.crossings import (bench_modes, configure, make_plan, read_crossings, row_mode,
                               run_copy_errors, shown, smallest_margin)
from measure.records import read_configuration

CASES   = ROOT / "tests" / "cases" / "crossings"
LIST    = "tests/cases/crossings/crossings.toml"
CONFIG  = "tests/cases/crossings/case.toml"
OTHER   = "tests/cases/crossings/other.toml"
PROJECT = ROOT / "benches" / "crossings.toml"


def plan(names=(), benches=("ac", "hd3"), configs=(CONFIG,)):
    return make_plan(ROOT / LIST, list(configs), list(benches), list(names), ROOT)


def states(plans):
    return [(plan.stem, entry.crossing.name, entry.state, entry.covered_by)
            for plan in plans for entry in plan.entries]


# ------------------------------------------------------------------------------
# Crossing list
# ------------------------------------------------------------------------------

def test_project_list():
    crossings = read_crossings(PROJECT)
    assert len(crossings) == 15
    assert all(crossing.vdd == 1.08 and crossing.hbt == crossing.cap for crossing in crossings)
    settings = {(crossing.process, crossing.temp, crossing.res, crossing.cap) for crossing in crossings}
    assert len(settings) == 15
    assert ("ss", -40, "wcs", "wcs") not in settings
    for process, temp in (("ff", 85), ("tt", -40), ("tt", 85)):
        assert sum(1 for item in settings if item[:2] == (process, temp)) == 4


@pytest.mark.parametrize("old, new", [('res     = "bcs"', 'res     = "typ"'),
                                      ('process = "tt"', 'process = "xx"'),
                                      ('vdd     = 1.08', 'vdd     = "1.08"'),
                                      ('name    = "tt_hot_rbcw"', 'name    = "ff_hot_rwcw"'),
                                      ('cap     = "wcs"', 'hbt     = "wcs"')])
def test_bad_list_fails(tmp_path, old, new):
    text = (ROOT / LIST).read_text()
    assert old in text
    path = tmp_path / "crossings.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError):
        read_crossings(path)


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def test_crossing_of_a_standing_corner_is_covered():
    assert states(plan()) == [("case", "ss_cold_rbcb", "run", ""),
                              ("case", "ff_hot_rwcw", "covered", "ff_hot_low"),
                              ("case", "tt_hot_rbcw", "run", "")]


def test_names_narrow_the_runs():
    assert states(plan(names=["tt_hot_rbcw"])) == [("case", "ss_cold_rbcb", "left out", ""),
                                                   ("case", "ff_hot_rwcw", "covered", "ff_hot_low"),
                                                   ("case", "tt_hot_rbcw", "run", "")]


def test_each_configuration_runs_its_own_benches():
    plans = plan(benches=["ac", "bias"], configs=[CONFIG, OTHER])
    assert [(item.stem, item.benches) for item in plans] == [("case", ("ac",)), ("other", ("bias",))]
    assert [entry.state for entry in plans[1].entries] == ["run", "run", "run"]


def test_configuration_without_a_listed_bench_runs_nothing():
    plans = plan(benches=["ac"], configs=[CONFIG, OTHER])
    assert [entry.state for entry in plans[1].entries] == ["no bench"] * 3


@pytest.mark.parametrize("names, benches", [(["nokit_crossing"], ["ac"]),
                                            ([], ["nobench"]),
                                            ([], [])])
def test_unknown_name_or_bench_fails(names, benches):
    with pytest.raises(MeasureError):
        plan(names=names, benches=benches)


def test_corner_name_taken_with_other_settings_fails(tmp_path):
    text = (ROOT / LIST).read_text().replace('"ss_cold_rbcb"', '"ff_hot_low"')
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(MeasureError, match="other settings"):
        make_plan(path, [CONFIG], ["ac"], [], ROOT)


def test_generated_configuration(tmp_path):
    build = tmp_path / "crossings"
    configure(plan(), build, LIST, "make crossings")
    data = tomllib.loads((build / "case" / "crossings.toml").read_text())
    assert data["include"] == CONFIG
    assert [corner["name"] for corner in data["corner"]] == ["ss_cold_rbcb", "tt_hot_rbcw"]
    assert data["corner"][1] == {"name": "tt_hot_rbcw", "process": "tt", "vdd": 1.08, "temp": 85,
                                 "res": "bcs", "cap": "wcs", "hbt": "wcs"}
    assert (build / "runs").read_text().split() == ["case/ss_cold_rbcb", "case/tt_hot_rbcw"]
    assert (build / "case" / "benches").read_text().split() == ["ac", "hd3"]


# ------------------------------------------------------------------------------
# Smallest margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [{"margin_s1_tailp_code00": 0.065, "margin_s3_tailn_code15": 0.021},
                                     {"margin_s3_tailn_code15": 0.021, "margin_s1_tailp_code00": 0.065}])
def test_smallest_margin_in_either_order(figures):
    assert smallest_margin(figures) == ("s3_tailn", "15", 0.021)


@pytest.mark.parametrize("figures", [{"margin_out_pairp": -0.004, "margin_s2_pairn_code00": 0.1},
                                     {"margin_s2_pairn_code00": 0.1, "margin_out_pairp": -0.004}])
def test_negative_margin_without_code(figures):
    assert smallest_margin(figures) == ("out_pairp", "", -0.004)


def test_no_margin_figures():
    assert smallest_margin({"hd3_top_dbc": -50.0}) is None


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(CASES / "runs", folder)
    return folder


def generate(build, output, names="", benches="ac hd3 reference", configs=(CONFIG,)):
    return subprocess.run([sys.executable, "-m", "measure.crossings", "page", "--list", LIST,
                           "--build", str(build), "--benches", benches, "--names", names,
                           "--made-by", "make crossings", "-o", str(output), *configs],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def table_rows(text, number):
    lines = text.split(f".. table:: Table {number}.")[1].splitlines()
    rules = [index for index, line in enumerate(lines) if line.strip().startswith("===")]
    return [line.split() for line in lines[rules[1] + 1:rules[2]]]


EXPECTED = [
    "case ss_cold_rbcb ac default gain_top_db 27.500 dB at least 28 missed",
    "case ss_cold_rbcb ac default bw_min_mhz 512.20 MHz at least 450 met",
    "case ss_cold_rbcb ac default bw_min_mhz 512.20 MHz at least 700 missed (stretch)",
    "case ss_cold_rbcb ac ibench=0 gain_top_db 29.042 dB at least 28.5 and at most 30.5 met",
    "case ss_cold_rbcb hd3 default every row - - - failed: ngspice: doAnalyses: TRAN: "
    "Timestep too small; see build/crossings/case/ss_cold_rbcb/spec/hd3/ss_cold_rbcb/run.log",
    "case ss_cold_rbcb hd3 ibench=0 every row - - - failed: ngspice: doAnalyses: TRAN: "
    "Timestep too small; see build/crossings/case/ss_cold_rbcb/spec/hd3/ss_cold_rbcb_ibench_0/run.log",
    "case ss_cold_rbcb reference default pin_dev_pct 1.2316 % at most 1 missed",
    "case ss_cold_rbcb reference default smallest margin 20.42 mV none at sink",
    "case tt_hot_rbcw ac default gain_top_db 29.300 dB at least 28 met",
    "case tt_hot_rbcw ac default bw_min_mhz 645.93 MHz at least 450 met",
    "case tt_hot_rbcw ac default bw_min_mhz 645.93 MHz at least 700 missed (stretch)",
    "case tt_hot_rbcw ac ibench=0 gain_top_db 29.612 dB at least 28.5 and at most 30.5 met",
    "case tt_hot_rbcw hd3 default hd3_top_dbc -50.250 dBc at most -40 met",
    "case tt_hot_rbcw hd3 default smallest margin -9.000 mV none at s3_tailn, code 00",
    "case tt_hot_rbcw hd3 ibench=0 hd3_top_dbc -46.022 dBc at most -40 met",
    "case tt_hot_rbcw hd3 ibench=0 smallest margin 48.81 mV none at s3_tailn, code 00",
    "case tt_hot_rbcw reference default pin_dev_pct 0.61204 % at most 1 met",
    "case tt_hot_rbcw reference default smallest margin 12.21 mV none at sink",
]


def test_known_page(build, tmp_path):
    output = tmp_path / "crossings.rst"
    result = generate(build, output)

    # The failed hd3 run is written on the page, then reported
    assert result.returncode == 1
    assert "case/ss_cold_rbcb" in result.stderr and "written" in result.stderr
    text = output.read_text()
    assert text.splitlines()[0] == ".. Generated by measure/crossings.py through 'make crossings'."
    assert [" ".join(cells) for cells in table_rows(text, 3)] == EXPECTED

    runs = [" ".join(cells) for cells in table_rows(text, 2)]
    assert runs[1] == "case ff_hot_rwcw ac hd3 reference covered by the CI run of corner ff_hot_low"
    assert runs[2].endswith("--corner tt_hot_rbcw -j 1 --out build/crossings/case/tt_hot_rbcw")


def test_clean_run_exits_zero(build, tmp_path):
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw")
    assert result.returncode == 0, result.stderr
    rows = [" ".join(cells) for cells in table_rows(output.read_text(), 3)]
    assert rows == EXPECTED[8:]
    assert " ".join(table_rows(output.read_text(), 2)[0]) == \
        "case ss_cold_rbcb ac hd3 reference not run, left out by CROSSING_NAMES"


def test_margin_pick_follows_the_values(build, tmp_path):
    log = build / "case/tt_hot_rbcw/spec/hd3/tt_hot_rbcw/run.log"
    text = log.read_text()
    log.write_text(text.replace("-9.000000e-03", " 9.000000e-03"))
    output = tmp_path / "crossings.rst"
    assert generate(build, output, names="tt_hot_rbcw").returncode == 0
    assert " ".join(table_rows(output.read_text(), 3)[5]) == \
        "case tt_hot_rbcw hd3 default smallest margin -4.000 mV none at out_tailp, code 15"


@pytest.mark.parametrize("missing", ["case/tt_hot_rbcw.status",
                                     "case/tt_hot_rbcw.log",
                                     "case/tt_hot_rbcw.cmd",
                                     "case/tt_hot_rbcw/spec/values.csv",
                                     "case/tt_hot_rbcw/spec/hd3/tt_hot_rbcw/run.log",
                                     "case/tt_hot_rbcw/spec/hd3/tt_hot_rbcw_ibench_0/run.log",
                                     "case/tt_hot_rbcw/spec/reference/tt_hot_rbcw/run.log"])
def test_missing_run_file_fails(build, tmp_path, missing):
    (build / missing).unlink()
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not output.exists()


def test_missing_run_folder_fails(build, tmp_path):
    shutil.rmtree(build / "case")
    result = generate(build, tmp_path / "crossings.rst")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("path, old, new", [
    ("case/tt_hot_rbcw/spec/hd3/tt_hot_rbcw/run.log", "margin_s1_tailp_code00=  6.494748e-02",
     "margin_s1_tailp_code00=  6.494x48e-02"),
    ("case/tt_hot_rbcw/spec/hd3/tt_hot_rbcw/run.log", "margin_s1_tailp_code00=  6.494748e-02",
     "margin_s1_tailp_code00 failed"),
    ("case/tt_hot_rbcw/spec/values.csv", "hd3_top,tt_hot_rbcw,-50.25", "hd3_top,tt_hot_rbcw,-50.2.5"),
    ("case/tt_hot_rbcw.log", "row gain_top, met on the schematic:", "row gain_top met on the schematic"),
    ("case/tt_hot_rbcw.log", "row gain_top, met on", "row gain_top, pending on"),
    ("case/tt_hot_rbcw.log", "hd3 tt_hot_rbcw: margin", "hd3 tt_hot_rbcw: (margin"),
    ("case/tt_hot_rbcw.log", "ac tt_hot_rbcw ibench=0:", "ac tt_hot_rbcw ibench=0.0:"),
    ("case/tt_hot_rbcw/spec/values.csv", "tt_hot_rbcw ibench=0,-46", "tt_hot_rbcw ibench=0,-4x6"),
    ("case/tt_hot_rbcw.status", "0", "zero"),
])
def test_garbled_line_fails(build, tmp_path, path, old, new):
    text = (build / path).read_text()
    assert old in text
    (build / path).write_text(text.replace(old, new))
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw")
    assert result.returncode == 1
    assert result.stderr.startswith("error:") and "written" not in result.stderr
    assert not output.exists()


def test_row_without_verdict_fails(build, tmp_path):
    log = build / "case/tt_hot_rbcw.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("row hd3_top,")))
    result = generate(build, tmp_path / "crossings.rst", names="tt_hot_rbcw")
    assert result.returncode == 1
    assert "no verdict on row hd3_top" in result.stderr


def test_signoff_error_is_a_failed_run(build, tmp_path):
    (build / "case/tt_hot_rbcw.status").write_text("2\n")
    (build / "case/tt_hot_rbcw.log").write_text("SIGNOFF ERROR: no corner tt_hot_rbcw\n")
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw")
    assert result.returncode == 1
    rows = [" ".join(cells) for cells in table_rows(output.read_text(), 3)]
    assert rows == [f"case tt_hot_rbcw {bench} all every row - - - failed: signoff exited "
                    f"with 2: SIGNOFF ERROR: no corner tt_hot_rbcw"
                    for bench in ("ac", "hd3", "reference")]


# ------------------------------------------------------------------------------
# Project rows and their modes
# ------------------------------------------------------------------------------

def test_rows_on_the_page():
    rows = {row.name: row for row in read_configuration(CONFIG, ROOT).rows}
    assert [name for name, row in rows.items() if shown(row)] == \
        ["gain_top", "bandwidth", "bandwidth_stretch", "hd3_top", "noise",
         "gain_top_reference", "hd3_top_reference", "reference_pin"]
    assert row_mode(rows["gain_top_reference"], CONFIG) == "ibench=0"
    assert row_mode(rows["reference_pin"], CONFIG) == ""


def test_bench_runs_by_the_at_tables_of_its_rows():
    rows = read_configuration(CONFIG, ROOT).rows
    names = lambda modes: {mode: [row.name for row in shown_rows] for mode, shown_rows in modes.items()}
    assert names(bench_modes(rows, "ac", CONFIG)) == \
        {"": ["gain_top", "bandwidth", "bandwidth_stretch"], "ibench=0": ["gain_top_reference"]}
    assert names(bench_modes(rows, "reference", CONFIG)) == {"": ["reference_pin"]}
    assert bench_modes(rows, "bias", CONFIG) == {"": []}

    # A bench whose rows all carry an at table never runs in its default mode
    attenuated = [row for row in rows if row.bench == "hd3" and row.at]
    assert names(bench_modes(attenuated, "hd3", CONFIG)) == {"ibench=0": ["hd3_top_reference"]}


@pytest.mark.parametrize("at", ["{ibench = [0, 1]}", '{ibench = "0"}', "{ibench = true}"])
def test_unread_at_table_fails(tmp_path, at):
    text = (ROOT / CONFIG).read_text()
    path = tmp_path / "case.toml"
    path.write_text(text.replace("at     = {ibench = 0}", f"at     = {at}", 1))
    rows = read_configuration(path, ROOT).rows
    row = next(row for row in rows if row.name == "gain_top_reference")
    with pytest.raises(MeasureError):
        row_mode(row, path)


@pytest.mark.parametrize("row, where", [("gain_top_reference", "tt_hot_rbcw ibench=0"),
                                        ("hd3_top_reference", "tt_hot_rbcw ibench=0"),
                                        ("reference_pin", "tt_hot_rbcw")])
def test_missing_project_value_fails(build, tmp_path, row, where):
    values = build / "case/tt_hot_rbcw/spec/values.csv"
    lines = values.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f"{row},{where},")]
    assert len(kept) == len(lines) - 1
    values.write_text("".join(kept))
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw")
    assert result.returncode == 1
    assert f"no row {row} at '{where}'" in result.stderr
    assert not output.exists()


def test_default_value_is_not_taken_for_the_reference_mode(build, tmp_path):
    values = build / "case/tt_hot_rbcw/spec/values.csv"
    text = values.read_text()
    values.write_text(text.replace("gain_top_reference,tt_hot_rbcw ibench=0,",
                                   "gain_top_reference,tt_hot_rbcw,"))
    result = generate(build, tmp_path / "crossings.rst", names="tt_hot_rbcw")
    assert result.returncode == 1
    assert "no row gain_top_reference at 'tt_hot_rbcw ibench=0'" in result.stderr


# ------------------------------------------------------------------------------
# Largest copy error of the bias bench
# ------------------------------------------------------------------------------

def test_copy_row_replaces_the_own_line(build, tmp_path):
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw", benches="ac hd3 reference bias",
                      configs=(CONFIG, OTHER))
    assert result.returncode == 0, result.stderr
    rows = [" ".join(cells) for cells in table_rows(output.read_text(), 3)]
    assert rows[:-2] == EXPECTED[8:]
    assert rows[-2:] == ["other tt_hot_rbcw bias default copy_err_pct 1.2350 % at most 3 met",
                         "other tt_hot_rbcw bias default largest replica-feed error 4.85 % none "
                         "listed open"]


def test_own_copy_line_without_a_row(build, tmp_path):
    config = tmp_path / "other.toml"
    text = (ROOT / OTHER).read_text()
    config.write_text(text[:text.index("[[spec]]")] + text[text.index("[[bench]]"):])
    log = build / "other/tt_hot_rbcw.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("row copy_accuracy,")))
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw", benches="bias", configs=(config,))
    assert result.returncode == 0, result.stderr
    assert [" ".join(cells) for cells in table_rows(output.read_text(), 3)] == \
        ["other tt_hot_rbcw bias default largest copy error 1.24 % at most 3 met",
         "other tt_hot_rbcw bias default largest replica-feed error 4.85 % none listed open"]


def test_copy_errors_read_from_the_run_log(tmp_path):
    (tmp_path / "run.log").write_text("reference_err_pct = 0.24\ncopy_err_pct = 2.8245\n"
                                      "replica_err_pct = 15.1\n")
    assert run_copy_errors(tmp_path) == pytest.approx((2.8245, 15.1))


def test_copy_errors_absent_without_the_figures(tmp_path):
    (tmp_path / "run.log").write_text("margin_s1_pairp_code00 = 0.03\n")
    assert run_copy_errors(tmp_path) is None


def test_one_copy_error_alone_fails(tmp_path):
    (tmp_path / "run.log").write_text("copy_err_pct = 1.2\n")
    with pytest.raises(MeasureError):
        run_copy_errors(tmp_path)


def test_garbled_copy_error_fails(tmp_path):
    (tmp_path / "run.log").write_text("copy_err_pct = many\nreplica_err_pct = 3\n")
    with pytest.raises(MeasureError):
        run_copy_errors(tmp_path)
