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
from measure.crossings import (Group, bench_modes, command_benches, configure, make_plan,
                               printed_mode, read_crossings, read_modes, recorded_configurations,
                               row_mode, run_copy_errors, shown, smallest_margin)
from measure.records import read_configuration

CASES   = ROOT / "tests" / "cases" / "crossings"
LIST    = "tests/cases/crossings/crossings.toml"
CONFIG  = "tests/cases/crossings/case.toml"
OTHER   = "tests/cases/crossings/other.toml"
LATER   = "tests/cases/crossings/later/case.toml"
PROJECT = ROOT / "benches" / "crossings.toml"


def plan(names=(), benches=("ac", "hd3"), configs=(CONFIG,), modes=None):
    return make_plan(ROOT / LIST, list(configs), list(benches), list(names), ROOT, modes)


def states(plans):
    return [(plan.stem, entry.crossing.name, entry.state, entry.covered_by)
            for plan in plans for entry in plan.entries]


# ------------------------------------------------------------------------------
# Crossing list
# ------------------------------------------------------------------------------

def test_project_list():
    crossings = read_crossings(PROJECT)
    assert len(crossings) == 43
    assert all(crossing.hbt == crossing.cap for crossing in crossings)
    assert all(("_high_" in crossing.name) == (crossing.vdd == 1.32) for crossing in crossings)
    settings = {(crossing.process, crossing.vdd, crossing.temp, crossing.res, crossing.cap)
                for crossing in crossings}
    assert len(settings) == 43

    # 1.08 V: tt, ss and ff at the ends where they were crossed first
    low = {item[:1] + item[2:] for item in settings if item[1] == 1.08}
    assert ("ss", -40, "wcs", "wcs") not in low
    for process, temp in (("ff", 85), ("tt", -40), ("tt", 85)):
        assert sum(1 for item in low if item[:2] == (process, temp)) == 4

    # Both passive extremes at every process and end of temperature with 1.32 V,
    # and at the skewed processes with 1.08 V
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for temp in (-40, 85):
            for side in ("bcs", "wcs"):
                assert (process, 1.32, temp, side, side) in settings
                if process in ("sf", "fs"):
                    assert (process, 1.08, temp, side, side) in settings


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
    configure(plan(), build, LIST, "make crossings", "1a2b3c4")
    data = tomllib.loads((build / "case" / "crossings.toml").read_text())
    assert data["include"] == CONFIG
    assert [corner["name"] for corner in data["corner"]] == ["ss_cold_rbcb", "tt_hot_rbcw"]
    assert data["corner"][1] == {"name": "tt_hot_rbcw", "process": "tt", "vdd": 1.08, "temp": 85,
                                 "res": "bcs", "cap": "wcs", "hbt": "wcs"}
    assert (build / "runs").read_text().split() == ["case/ss_cold_rbcb", "case/tt_hot_rbcw"]
    assert (build / "case" / "benches").read_text().split() == ["ac", "hd3"]
    assert (build / "case" / "at").read_text() == "\n"
    assert (build / "case" / "tt_hot_rbcw.made").read_text() == "make crossings\n1a2b3c4\n"


# ------------------------------------------------------------------------------
# Benches held to one mode
# ------------------------------------------------------------------------------

def test_modes_read():
    assert read_modes([]) == {}
    assert read_modes(["ac:ibench=0", "hd3:att=1"]) == {"ac": "ibench=0", "hd3": "att=1"}


@pytest.mark.parametrize("words", [["ac"], ["ac:ibench"], ["ac=ibench:0"], ["ac:ibench=0,1"],
                                   ["ac:ibench=0", "ac:att=1"]])
def test_bad_modes_fail(words):
    with pytest.raises(MeasureError):
        read_modes(words)


def test_signoff_prints_a_number_mode_as_a_float():
    assert printed_mode("ibench=0") == "ibench=0.0"
    assert printed_mode("cload=1p") == "cload=1p"


def test_mode_splits_the_benches():
    groups = plan(benches=["ac", "hd3", "reference"], modes={"ac": "ibench=0"})[0].groups
    assert groups == (Group("", ("hd3", "reference")), Group("ibench_0", ("ac",), "ibench=0"))
    assert groups[1].at() == "--at ibench=0"

    # Every bench in one mode leaves no call for the others
    groups = plan(benches=["ac", "hd3"], modes={"ac": "ibench=0", "hd3": "ibench=0"})[0].groups
    assert groups == (Group("ibench_0", ("ac", "hd3"), "ibench=0"),)


@pytest.mark.parametrize("benches, modes", [(["ac"], {"ac": "ibench=1"}),
                                            (["reference"], {"reference": "ibench=0"}),
                                            (["ac"], {"hd3": "ibench=0"})])
def test_mode_without_rows_or_run_fails(benches, modes):
    with pytest.raises(MeasureError):
        plan(benches=benches, modes=modes)


def test_configuration_of_a_mode(tmp_path):
    build = tmp_path / "crossings"
    configure(plan(benches=["ac", "reference"], modes={"ac": "ibench=0"}), build, LIST,
              "make crossings", "1a2b3c4")
    assert (build / "runs").read_text().split() == ["case/ss_cold_rbcb", "case/tt_hot_rbcw",
                                                    "case/ibench_0/ss_cold_rbcb",
                                                    "case/ibench_0/tt_hot_rbcw"]
    assert (build / "case" / "benches").read_text().split() == ["reference"]
    assert (build / "case" / "ibench_0" / "benches").read_text().split() == ["ac"]
    assert (build / "case" / "ibench_0" / "at").read_text() == "--at ibench=0\n"
    assert (build / "case" / "ibench_0" / "tt_hot_rbcw.made").exists()


@pytest.mark.skipif(shutil.which("git") is None, reason="needs git")
def test_revision_names_the_changed_sources(tmp_path):
    def run(*command):
        return subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, check=True,
                              timeout=60).stdout.strip()

    def revision():
        return run("make", "-s", "-f", "crossings.mk", "DECODER_MK=none", "--eval",
                   'revision: ; @echo "$(CROSSING_REVISION)"', "revision")

    shutil.copy(ROOT / "crossings.mk", tmp_path)
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "block.spice").write_text("* block\n")
    (tmp_path / "notes.txt").write_text("notes\n")
    run("git", "init", "-q")
    run("git", "add", ".")
    run("git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-q",
        "-m", "start")
    head = run("git", "rev-parse", "--short", "HEAD")
    assert revision() == head

    # Files outside the sources do not count, and untracked ones inside do
    (tmp_path / "notes.txt").write_text("more notes\n")
    assert revision() == head
    (tmp_path / "design" / "block.spice").write_text("* block, edited\n")
    (tmp_path / "design" / "new.spice").write_text("* new\n")
    assert revision() == f"{head} with uncommitted changes in design/block.spice design/new.spice"


def test_run_commands_of_make(tmp_path):
    build = tmp_path / "crossings"
    configure(plan(benches=["ac", "reference"], modes={"ac": "ibench=0"}), build, LIST,
              "make crossings", "1a2b3c4")
    result = subprocess.run(["make", "-n", "--no-print-directory", "-f", "crossings.mk",
                             "crossing-runs", f"CROSSINGS_BUILD={build}",
                             "CROSSING_RUNS=case/tt_hot_rbcw case/ibench_0/tt_hot_rbcw"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    commands = [line[len("echo '"):-1] for line in result.stdout.splitlines()
                if line.startswith("echo 'signoff") and line.endswith("'")]
    assert commands == [
        f"signoff sim {build}/case/crossings.toml reference --corner tt_hot_rbcw -j 1 "
        f"--out {build}/case/tt_hot_rbcw",
        f"signoff sim {build}/case/crossings.toml ac --at ibench=0 --corner tt_hot_rbcw -j 1 "
        f"--out {build}/case/ibench_0/tt_hot_rbcw"]


@pytest.mark.parametrize("command, found", [
    ("signoff sim c.toml ac hd3 --corner x -j 1 --out o", (("ac", "hd3"), "")),
    ("signoff sim c.toml ac --at ibench=0 --corner x -j 1 --out o", (("ac",), "ibench=0")),
    ("/opt/signoff/bin/signoff sim c.toml reference --corner x --out o", (("reference",), ""))])
def test_command_benches(command, found):
    assert command_benches(command, "x.cmd") == found


@pytest.mark.parametrize("command", ["signoff run c.toml ac --corner x",
                                     "signoff sim c.toml --corner x",
                                     "signoff sim c.toml ac --at a=1 --at b=2 --corner x",
                                     "signoff sim c.toml ac --at ibench=0,1 --corner x"])
def test_unread_command_fails(command):
    with pytest.raises(MeasureError):
        command_benches(command, "x.cmd")


# ------------------------------------------------------------------------------
# Earlier runs
# ------------------------------------------------------------------------------

def earlier_build(tmp_path):
    """The fixture's runs as an earlier make left them, before .made files."""
    build = tmp_path / "crossings"
    shutil.copytree(CASES / "runs", build)
    for made in build.glob("*/*.made"):
        made.unlink()
    (build / "case" / "crossings.toml").write_text(
        "# Generated by measure/crossings.py through 'make crossings CROSSING_BENCHES=\"ac hd3 "
        "reference\"' from tests/cases/crossings/crossings.toml.\n")
    return build


def test_earlier_runs_are_kept_and_dated(tmp_path):
    build = earlier_build(tmp_path)
    configure(plan(names=["tt_hot_rbcw"], benches=["reference"]), build, LIST, "make crossings", "1a2b3c4")
    assert (build / "case" / "ss_cold_rbcb.made").read_text() == \
        'make crossings CROSSING_BENCHES="ac hd3 reference"\nnot recorded\n'
    assert (build / "case" / "ss_cold_rbcb" / "spec" / "values.csv").exists()

    # The earlier run of tt_hot_rbcw holds ac and hd3 as well, so it stays and
    # the new run goes to a folder of its own
    assert (build / "case" / "tt_hot_rbcw" / "spec" / "values.csv").exists()
    assert (build / "case" / "tt_hot_rbcw.made").read_text().startswith("make crossings CROSSING_")
    assert (build / "runs").read_text().split() == ["case/reference/tt_hot_rbcw"]
    assert (build / "case" / "reference" / "benches").read_text().split() == ["reference"]
    assert (build / "case" / "reference" / "tt_hot_rbcw.made").read_text() == \
        "make crossings\n1a2b3c4\n"


def test_run_of_every_bench_again_replaces_the_earlier_one(tmp_path):
    build = earlier_build(tmp_path)
    configure(plan(names=["tt_hot_rbcw"], benches=["ac", "hd3", "reference"]), build, LIST,
              "make crossings", "1a2b3c4")
    assert not (build / "case" / "tt_hot_rbcw").exists()
    assert not (build / "case" / "tt_hot_rbcw.log").exists()
    assert (build / "case" / "tt_hot_rbcw.made").read_text() == "make crossings\n1a2b3c4\n"
    assert (build / "runs").read_text().split() == ["case/tt_hot_rbcw"]
    assert (build / "case" / "ss_cold_rbcb.status").exists()


def test_run_in_another_mode_keeps_the_earlier_one(tmp_path):
    build = earlier_build(tmp_path)
    shutil.copytree(CASES / "modes" / "case", build / "case", dirs_exist_ok=True)
    mode_run = build / "case" / "ibench_0" / "tt_hot_rbcw"

    # ac held to ibench=0 repeats the mode's run and leaves the default one
    configure(plan(names=["tt_hot_rbcw"], benches=["ac"], modes={"ac": "ibench=0"}), build, LIST,
              "make crossings", "1a2b3c4")
    assert (build / "runs").read_text().split() == ["case/ibench_0/tt_hot_rbcw"]
    assert not mode_run.exists() and (build / "case" / "tt_hot_rbcw").exists()

    # ac in every mode repeats neither, because the default run holds hd3 and reference
    shutil.copytree(CASES / "modes" / "case", build / "case", dirs_exist_ok=True)
    configure(plan(names=["tt_hot_rbcw"], benches=["ac"]), build, LIST, "make crossings", "1a2b3c4")
    assert (build / "runs").read_text().split() == ["case/ac/tt_hot_rbcw"]
    assert (build / "case" / "tt_hot_rbcw").exists()
    assert (build / "case" / "ac" / "at").read_text() == "\n"


def test_spare_folder_named_as_a_crossing_fails(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text((ROOT / LIST).read_text().replace('"tt_hot_rbcw"', '"reference"'))
    with pytest.raises(MeasureError, match="both named reference"):
        make_plan(path, [CONFIG], ["reference"], [], ROOT)


def test_earlier_runs_without_a_make_line_fail(tmp_path):
    build = earlier_build(tmp_path)
    (build / "case" / "crossings.toml").write_text("# written by hand\n")
    with pytest.raises(MeasureError, match="no make line"):
        configure(plan(names=["tt_hot_rbcw"]), build, LIST, "make crossings", "1a2b3c4")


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


def test_margin_printed_in_millivolts():
    assert smallest_margin({"margin_mv": 45.086}) == ("", "", pytest.approx(0.045086))
    assert smallest_margin({"margin_mv": 45.086, "margin_sink": 0.03}) == ("sink", "", 0.03)
    assert smallest_margin({"margin_mv": -2.5, "margin_sink": 0.03}) == ("", "", -0.0025)


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(CASES / "runs", folder)
    return folder


def forget(build, run):
    shutil.rmtree(build / run)
    for suffix in (".cmd", ".log", ".status", ".made"):
        (build / f"{run}{suffix}").unlink()


def generate(build, output, names="", benches="ac hd3 reference", configs=(CONFIG,), modes="",
             crossings=LIST):
    return subprocess.run([sys.executable, "-m", "measure.crossings", "page", "--list", crossings,
                           "--build", str(build), "--benches", benches, "--names", names,
                           "--modes", modes, "--made-by", "make crossings", "-o", str(output),
                           *configs],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def table_rows(text, number):
    lines = text.split(f".. table:: Table {number}.")[1].splitlines()
    rules = [index for index, line in enumerate(lines) if line.strip().startswith("===")]
    return [line.split() for line in lines[rules[1] + 1:rules[2]]]


def results(text):
    """Table 4 without its Make column, one string a line."""
    return [" ".join(cells[:2] + cells[3:]) for cells in table_rows(text, 4)]


def result_makes(text):
    return [cells[2] for cells in table_rows(text, 4)]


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
    assert results(text) == EXPECTED
    assert [" ".join(cells) for cells in table_rows(text, 2)] == \
        ['1 make crossings CROSSING_NAMES="ss_cold_rbcb tt_hot_rbcw" 1a2b3c4']

    runs = [" ".join(cells) for cells in table_rows(text, 3)]
    assert runs[1] == "case ff_hot_rwcw ac hd3 reference - covered by the CI run of corner ff_hot_low"
    assert runs[2].startswith("case tt_hot_rbcw ac hd3 reference 1 signoff sim")
    assert runs[2].endswith("--corner tt_hot_rbcw -j 1 --out build/crossings/case/tt_hot_rbcw")


def test_clean_run_exits_zero(build, tmp_path):
    forget(build, "case/ss_cold_rbcb")
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw")
    assert result.returncode == 0, result.stderr
    rows = results(output.read_text())
    assert rows == EXPECTED[8:]
    assert " ".join(table_rows(output.read_text(), 3)[0]) == \
        "case ss_cold_rbcb ac hd3 reference - not run, left out by CROSSING_NAMES"


def test_earlier_run_is_on_the_page(build, tmp_path):
    (build / "case/tt_hot_rbcw.cmd").write_text(
        "signoff sim build/crossings/case/crossings.toml reference --corner tt_hot_rbcw -j 1 "
        "--out build/crossings/case/tt_hot_rbcw\n")

    # ss_cold_rbcb is left out of this make, so its failed hd3 run stops nothing
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw", benches="reference")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert results(text) == EXPECTED[:8] + EXPECTED[-2:]
    runs = [" ".join(cells) for cells in table_rows(text, 3)]
    assert runs[0].startswith("case ss_cold_rbcb ac hd3 reference 1 signoff sim")
    assert runs[2].startswith("case tt_hot_rbcw reference 1 signoff sim")


def test_run_of_another_plan_fails(build, tmp_path):
    result = generate(build, tmp_path / "crossings.rst", names="tt_hot_rbcw", benches="reference")
    assert result.returncode == 1
    assert "is not the call that this make plans" in result.stderr


def add_mode_run(build):
    """tt_hot_rbcw as a make with CROSSING_MODES="ac:ibench=0" leaves it."""
    shutil.copytree(CASES / "modes" / "case", build / "case", dirs_exist_ok=True)
    shutil.copy(build / "case/ibench_0/tt_hot_rbcw.made", build / "case/tt_hot_rbcw.made")
    (build / "case/tt_hot_rbcw.cmd").write_text(
        "signoff sim build/crossings/case/crossings.toml hd3 reference --corner tt_hot_rbcw "
        "-j 1 --out build/crossings/case/tt_hot_rbcw\n")


def test_record_of_a_mode(build, tmp_path):
    add_mode_run(build)
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw", modes="ac:ibench=0")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    rows = results(text)
    assert rows == EXPECTED[:8] + EXPECTED[12:] + [
        "case tt_hot_rbcw ac ibench=0 gain_top_db 29.612 dB at least 28.5 and at most 30.5 met"]
    runs = [" ".join(cells) for cells in table_rows(text, 3)]
    assert runs[-2].startswith("case tt_hot_rbcw hd3 reference 2 signoff sim")
    assert runs[-1].startswith("case tt_hot_rbcw ac 2 signoff sim build/crossings/case/crossings.toml "
                               "ac --at ibench=0")
    assert [" ".join(cells) for cells in table_rows(text, 2)][1] == \
        '2 make crossings CROSSING_BENCHES="hd3 reference ac" CROSSING_MODES="ac:ibench=0" 9a8b7c6'


def test_mode_record_without_its_printed_mode_fails(build, tmp_path):
    add_mode_run(build)
    log = build / "case" / "ibench_0" / "tt_hot_rbcw.log"
    log.write_text(log.read_text().replace("ibench=0.0", "ibench=0"))
    result = generate(build, tmp_path / "crossings.rst", names="tt_hot_rbcw", modes="ac:ibench=0")
    assert result.returncode == 1
    assert "0 lines for bench ac at tt_hot_rbcw ibench=0.0" in result.stderr


# ------------------------------------------------------------------------------
# Modes and benches that the configuration gained after a run
# ------------------------------------------------------------------------------

def add_later_run(build):
    """The dcoc bench at tt_hot_rbcw, as a later make put it beside the earlier run."""
    shutil.copytree(CASES / "later" / "runs", build, dirs_exist_ok=True)


def test_mode_and_bench_added_later(build, tmp_path):
    add_later_run(build)
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw", benches="dcoc", configs=(LATER,))
    assert result.returncode == 0, result.stderr
    text = output.read_text()

    # The earlier runs never made ac at dcoc=1, and the dcoc call is make 2's own
    rows = results(text)
    added = "ac dcoc=1 gain_top_db - dB at least 28 not run in this call"
    assert rows == EXPECTED[:4] + [f"case ss_cold_rbcb {added}"] + EXPECTED[4:12] + \
        [f"case tt_hot_rbcw {added}"] + EXPECTED[12:] + [
            "case tt_hot_rbcw dcoc default offset_mv 0.61402 mV at most 5 met",
            "case tt_hot_rbcw dcoc default smallest margin 45.09 mV none printed as margin_mv"]
    assert result_makes(text) == ["1"] * (len(rows) - 2) + ["2", "2"]
    assert [" ".join(cells) for cells in table_rows(text, 2)][1] == \
        '2 make crossings CROSSING_BENCHES="dcoc" CROSSING_NAMES="tt_hot_rbcw" 5d6e7f8 with ' \
        'uncommitted changes in crossings.mk'
    assert " ".join(table_rows(text, 3)[-1]).endswith("--out build/crossings/case/dcoc/tt_hot_rbcw")

    # Every row that some crossing lacks is listed with those crossings
    assert [" ".join(cells) for cells in table_rows(text, 5)] == [
        "case ac dcoc=1 gain_top_dcoc every crossing",
        "case noise default noise every crossing",
        "case dcoc default dcoc_offset ss_cold_rbcb"]


def test_this_make_is_numbered_last(build, tmp_path):
    add_later_run(build)
    forget(build, "case/tt_hot_rbcw")
    blocks = (ROOT / LIST).read_text().split("[[crossing]]")
    crossings = tmp_path / "crossings.toml"
    crossings.write_text("[[crossing]]".join([blocks[0]] + blocks[1:][::-1]))
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw", benches="dcoc", configs=(LATER,),
                      crossings=crossings)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert [cells[0] + " " + cells[-1] for cells in table_rows(text, 2)] == \
        ["1 1a2b3c4", "2 crossings.mk"]
    assert result_makes(text)[:2] == ["2", "2"] and result_makes(text)[-1] == "1"


def test_page_without_rows_left_to_run(build, tmp_path):
    blocks = (ROOT / LIST).read_text().split("[[crossing]]")
    crossings = tmp_path / "crossings.toml"
    crossings.write_text("[[crossing]]".join([blocks[0]] + [block for block in blocks[1:]
                                                           if '"tt_hot_rbcw"' in block]))
    config = tmp_path / "case.toml"
    config.write_text('[[spec]]\nname = "reference_pin"\nfigure = "reference.pin_dev_pct"\n'
                      'max = 1\nunit = "%"\n\n[[bench]]\nname = "reference"\n'
                      'deck = "benches/reference.sp"\n')
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw", benches="bias",
                      configs=(config, OTHER), crossings=crossings)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert ".. table:: Table 5." not in text
    assert "Every such row was run at every crossing." in text


def test_mode_missing_from_this_make_fails(build, tmp_path):
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw", configs=(LATER,))
    assert result.returncode == 1
    assert "0 lines for bench ac at tt_hot_rbcw dcoc=1, 1 expected" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("trace", ["folder", "verdict", "value"])
def test_trace_of_a_mode_without_its_line_fails(build, tmp_path, trace):
    add_later_run(build)
    run = build / "case" / "tt_hot_rbcw"
    if trace == "folder":
        (run / "spec" / "ac" / "tt_hot_rbcw_dcoc_1").mkdir()
    elif trace == "verdict":
        log = run.with_name("tt_hot_rbcw.log")
        log.write_text(log.read_text() + "row gain_top_dcoc, met on the schematic: 29.1 dB "
                                          "(at least 28) at tt_hot_rbcw dcoc=1\n")
    else:
        values = run / "spec" / "values.csv"
        values.write_text(values.read_text() +
                          "gain_top_dcoc,tt_hot_rbcw dcoc=1,29.1,dB,schematic\n")
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw", benches="dcoc", configs=(LATER,))
    assert result.returncode == 1
    assert "bench ac at tt_hot_rbcw dcoc=1 has records but no line in the log" in result.stderr
    assert not output.exists()


def test_earlier_run_without_a_verdict_still_fails(build, tmp_path):
    add_later_run(build)
    log = build / "case/tt_hot_rbcw.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("row hd3_top,")))
    result = generate(build, tmp_path / "crossings.rst", names="tt_hot_rbcw", benches="dcoc",
                      configs=(LATER,))
    assert result.returncode == 1
    assert "no verdict on row hd3_top" in result.stderr


def test_configuration_with_runs_is_on_the_page(build, tmp_path):
    (build / "other" / "crossings.toml").write_text(f'include = "{OTHER}"\n')
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw")
    assert result.returncode == 0, result.stderr
    rows = results(output.read_text())
    assert rows[-2:] == ["other tt_hot_rbcw bias default copy_err_pct 1.2350 % at most 3 met",
                         "other tt_hot_rbcw bias default largest replica-feed error 4.85 % none "
                         "listed open"]
    runs = [" ".join(cells) for cells in table_rows(output.read_text(), 3)]
    assert "other ff_hot_rwcw none - not run, no bench of CROSSING_BENCHES in this " \
        "configuration" in runs


def test_configuration_folder_of_another_name_fails(tmp_path):
    (tmp_path / "other").mkdir()
    (tmp_path / "other" / "crossings.toml").write_text(f'include = "{CONFIG}"\n')
    assert recorded_configurations(tmp_path, [OTHER]) == []
    with pytest.raises(MeasureError, match="does not name the configuration other"):
        recorded_configurations(tmp_path, [CONFIG])


def test_margin_pick_follows_the_values(build, tmp_path):
    forget(build, "case/ss_cold_rbcb")
    log = build / "case/tt_hot_rbcw/spec/hd3/tt_hot_rbcw/run.log"
    text = log.read_text()
    log.write_text(text.replace("-9.000000e-03", " 9.000000e-03"))
    output = tmp_path / "crossings.rst"
    assert generate(build, output, names="tt_hot_rbcw").returncode == 0
    assert results(output.read_text())[5] == \
        "case tt_hot_rbcw hd3 default smallest margin -4.000 mV none at out_tailp, code 15"


@pytest.mark.parametrize("missing", ["case/tt_hot_rbcw.status",
                                     "case/tt_hot_rbcw.log",
                                     "case/tt_hot_rbcw.cmd",
                                     "case/tt_hot_rbcw.made",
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
    forget(build, "case/ss_cold_rbcb")
    (build / "case/tt_hot_rbcw.status").write_text("2\n")
    (build / "case/tt_hot_rbcw.log").write_text("SIGNOFF ERROR: no corner tt_hot_rbcw\n")
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw")
    assert result.returncode == 1
    rows = results(output.read_text())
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
    forget(build, "case/ss_cold_rbcb")
    output = tmp_path / "crossings.rst"
    result = generate(build, output, names="tt_hot_rbcw", benches="ac hd3 reference bias",
                      configs=(CONFIG, OTHER))
    assert result.returncode == 0, result.stderr
    rows = results(output.read_text())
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
    assert results(output.read_text()) == \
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
