# ------------------------------------------------------------------------------
# tests/test_devices.py    point parser and log(jd) interpolation
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure.devices import (FIELDS, Deck, DeviceError, interpolate_log, ngspice_version,
                             parse_point, parse_run, read_deck, significant)

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "device" / "nmos_gmid.sp"
SWEEP = Deck((0.40, 0.45, 0.50), 2.0, 10)

POINTS = [
    "point vgs=0.40 jd=0.550863 gmid=24.3568 ft=2.11934E+09 cgg=2.01518E-14 "
    "cgd=8.10009E-15 cdd=1.27964E-14 vdsat=0.127478 id=1.101726E-05",
    "point vgs=0.45 jd=1.69311 gmid=20.4018 ft=5.0926E+09 cgg=2.15907E-14 "
    "cgd=8.25848E-15 cdd=1.28787E-14 vdsat=0.133287 id=3.38622E-05",
    "point vgs=0.50 jd=4.24344 gmid=16.4719 ft=9.55618E+09 cgg=2.32824E-14 "
    "cgd=8.4618E-15 cdd=1.29923E-14 vdsat=0.145233 id=8.48688E-05",
]

CHATTER = [
    "",
    "Note: No compatibility mode selected!",
    "",
    "Circuit: * nmos_gmid.sp    sg13_lv_nmos gm/id, ft and capacitance sweep",
    "",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "",
    "No. of Data Rows : 1",
    " Reference value :  1.00000e+08",
]


def run_text(points, tail=()):
    lines = list(CHATTER)
    for point in points:
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                  "No. of Data Rows : 1", point]
    lines += ["Note: Simulation executed from .control section", *tail]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Point lines
# ------------------------------------------------------------------------------

def test_point_line_parses_every_field():
    values = parse_point(POINTS[2])
    assert set(values) == set(FIELDS)
    assert values["vgs"] == 0.50
    assert values["jd"] == 4.24344
    assert values["gmid"] == 16.4719
    assert values["ft"] == 9.55618e9
    assert values["cgg"] == 2.32824e-14
    assert values["cgd"] == 8.4618e-15
    assert values["cdd"] == 1.29923e-14
    assert values["vdsat"] == 0.145233
    assert values["id"] == 8.48688e-05


def test_run_gives_one_array_per_field():
    data = parse_run(run_text(POINTS), SWEEP)
    assert np.array_equal(data["vgs"], SWEEP.vgs)
    assert np.array_equal(data["jd"], [0.550863, 1.69311, 4.24344])
    assert data["ft"][1] == 5.0926e9


@pytest.mark.parametrize("field", FIELDS)
def test_missing_field_fails(field):
    line = " ".join(word for word in POINTS[0].split() if not word.startswith(field + "="))
    with pytest.raises(DeviceError, match=f"missing {field}"):
        parse_point(line)


@pytest.mark.parametrize("garbled", ["2.01.5E-14", "2.01518E-", "abc", "", "nan", "inf",
                                     "2.01518E-14x"])
def test_garbled_number_fails(garbled):
    line = POINTS[0].replace("cgg=2.01518E-14", f"cgg={garbled}")
    with pytest.raises(DeviceError, match="cgg"):
        parse_point(line)


def test_unknown_and_repeated_fields_fail():
    with pytest.raises(DeviceError, match="unexpected field"):
        parse_point(POINTS[0] + " gds=1e-4")
    with pytest.raises(DeviceError, match="twice"):
        parse_point(POINTS[0] + " jd=1")


@pytest.mark.parametrize("message", [
    "Error: no such vector op1.vdsat",
    "Error on line 12 :",
    "doAnalyses: TRAN:  Timestep too small",
    "Warning: singular matrix:  check node d",
    "ERROR: (internal)  This can't happen!",
])
def test_ngspice_error_line_fails(message):
    with pytest.raises(DeviceError, match="ngspice reports"):
        parse_run(run_text(POINTS, tail=[message]), SWEEP)


def test_unknown_line_fails():
    with pytest.raises(DeviceError, match="unexpected line"):
        parse_run(run_text(POINTS, tail=["Warning: vd: no DC value, transient time 0 value used"]),
                  SWEEP)


def test_fewer_points_than_the_sweep_fail():
    with pytest.raises(DeviceError, match="2 points, the deck sweeps 3"):
        parse_run(run_text(POINTS[:2]), SWEEP)


def test_no_points_fail():
    with pytest.raises(DeviceError, match="0 points"):
        parse_run("", SWEEP)


def test_points_off_the_sweep_fail():
    with pytest.raises(DeviceError, match="Vgs points"):
        parse_run(run_text(POINTS), Deck((0.40, 0.45, 0.55), 2.0, 10))


def test_falling_current_fails():
    falling = POINTS[1].replace("jd=1.69311", "jd=0.5").replace("id=3.38622E-05", "id=1E-05")
    with pytest.raises(DeviceError, match="does not rise"):
        parse_run(run_text([POINTS[0], falling, POINTS[2]]), SWEEP)


def test_width_mismatch_fails():
    with pytest.raises(DeviceError, match="id/jd"):
        parse_run(run_text(POINTS), Deck(SWEEP.vgs, 2.0, 12))


# ------------------------------------------------------------------------------
# Deck settings and version line
# ------------------------------------------------------------------------------

def test_settings_are_read_from_the_deck():
    deck = read_deck(DECK.read_text(), str(DECK))
    assert len(deck.vgs) >= 10
    assert all(b > a for a, b in zip(deck.vgs, deck.vgs[1:]))
    assert deck.width_um == 20.0


def test_typed_deck_settings():
    deck = read_deck(".param finger=2u fingers=10\n.control\nforeach vgs 0.4 0.5 0.6\n")
    assert deck == Deck((0.4, 0.5, 0.6), 2.0, 10)


@pytest.mark.parametrize("text, missing", [
    (".param finger=2u fingers=10\n.control\nop\n", "foreach vgs"),
    (".param fingers=10\nforeach vgs 0.4 0.5\n", "finger"),
    (".param finger=2u\nforeach vgs 0.4 0.5\n", "fingers"),
])
def test_deck_without_a_setting_fails(text, missing):
    with pytest.raises(DeviceError, match=f"0 '{missing}' settings"):
        read_deck(text)


def test_deck_with_a_falling_sweep_fails():
    with pytest.raises(DeviceError, match="not increasing"):
        read_deck(".param finger=2u fingers=10\nforeach vgs 0.5 0.4\n")


def test_version_line():
    assert ngspice_version("******\n** ngspice-45 : Circuit level simulation program\n") \
        == "ngspice-45"
    with pytest.raises(DeviceError, match="no version line"):
        ngspice_version("******\n")


# ------------------------------------------------------------------------------
# Interpolation in log(jd)
# ------------------------------------------------------------------------------

JD     = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0])
VALUES = 3.0 * np.log2(JD) + 1.0


def test_exact_at_the_nodes():
    assert np.array_equal(interpolate_log(JD, VALUES, JD), VALUES)


def test_linear_in_log_between_nodes():
    nodes = [math.sqrt(2.0), 2.0 ** 2.5, 10.0, 30.0]
    expected = [3.0 * math.log2(node) + 1.0 for node in nodes]
    assert np.allclose(interpolate_log(JD, VALUES, nodes), expected, rtol=1e-12)


def test_midpoint_in_log_is_the_mean():
    result = interpolate_log(JD, JD, [math.sqrt(4.0 * 8.0)])
    assert result[0] == pytest.approx(6.0, rel=1e-12)


@pytest.mark.parametrize("node", [0.999, 32.001, 100.0])
def test_no_extrapolation(node):
    with pytest.raises(DeviceError, match="outside the swept"):
        interpolate_log(JD, VALUES, [4.0, node])


def test_unsorted_or_short_series_fail():
    with pytest.raises(DeviceError, match="increasing"):
        interpolate_log([1.0, 4.0, 2.0], [1.0, 2.0, 3.0], [2.0])
    with pytest.raises(DeviceError):
        interpolate_log([1.0], [1.0], [1.0])


# ------------------------------------------------------------------------------
# Number format
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [(15.3311, "15.3"), (0.16342, "0.163"),
                                         (1.2364, "1.24"), (9.996, "10.0"),
                                         (24.7, "24.7"), (123.4, "123")])
def test_three_significant_figures(value, text):
    assert significant(value) == text


def test_non_finite_value_is_not_printed():
    with pytest.raises(DeviceError):
        significant(float("nan"))
