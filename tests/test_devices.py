# ------------------------------------------------------------------------------
# tests/test_devices.py    point parser, interpolation and gate resistance
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure.devices import (FIELDS, Deck, DeviceError, finger_count,
                             finger_poly_resistance, gate_resistance, interpolate_log,
                             model_gate_resistance, ngspice_version, parse_point, parse_run,
                             poly_sheet, read_deck, significant, spanned_table)

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "device" / "nmos_gmid.sp"
SWEEP = Deck((0.40, 0.45, 0.50), (0.25, 0.30))
WIDTH = 20.0

POINTS = [
    "point vds=0.25 vgs=0.40 jd=0.550863 gmid=24.3568 ft=2.11934E+09 cgg=2.01518E-14 "
    "cgd=8.10009E-15 cdd=1.27964E-14 vdsat=0.127478 rgate=5.00962 id=1.101726E-05",
    "point vds=0.25 vgs=0.45 jd=1.69311 gmid=20.4018 ft=5.0926E+09 cgg=2.15907E-14 "
    "cgd=8.25848E-15 cdd=1.28787E-14 vdsat=0.133287 rgate=5.00962 id=3.38622E-05",
    "point vds=0.25 vgs=0.50 jd=4.24344 gmid=16.4719 ft=9.55618E+09 cgg=2.32824E-14 "
    "cgd=8.4618E-15 cdd=1.29923E-14 vdsat=0.145233 rgate=5.00963 id=8.48688E-05",
]
HIGHER = [
    "point vds=0.30 vgs=0.40 jd=0.612 gmid=24.1 ft=2.3E+09 cgg=2.01E-14 "
    "cgd=8.05E-15 cdd=1.27E-14 vdsat=0.1275 rgate=5.00962 id=1.224E-05",
    "point vds=0.30 vgs=0.45 jd=1.83 gmid=20.2 ft=5.3E+09 cgg=2.15E-14 "
    "cgd=8.2E-15 cdd=1.28E-14 vdsat=0.1333 rgate=5.00962 id=3.66E-05",
    "point vds=0.30 vgs=0.50 jd=4.51 gmid=16.3 ft=9.9E+09 cgg=2.32E-14 "
    "cgd=8.4E-15 cdd=1.29E-14 vdsat=0.1453 rgate=5.00963 id=9.02E-05",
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


def run_text(points=POINTS + HIGHER, tail=()):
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
    assert values["vds"] == 0.25
    assert values["vgs"] == 0.50
    assert values["jd"] == 4.24344
    assert values["gmid"] == 16.4719
    assert values["ft"] == 9.55618e9
    assert values["cgg"] == 2.32824e-14
    assert values["cgd"] == 8.4618e-15
    assert values["cdd"] == 1.29923e-14
    assert values["vdsat"] == 0.145233
    assert values["rgate"] == 5.00963
    assert values["id"] == 8.48688e-05


def test_run_gives_one_array_per_field_and_vds():
    sweeps = parse_run(run_text(), SWEEP, WIDTH)
    assert list(sweeps) == [0.25, 0.30]
    data = sweeps[0.25]
    assert np.array_equal(data["vgs"], SWEEP.vgs)
    assert np.array_equal(data["jd"], [0.550863, 1.69311, 4.24344])
    assert data["ft"][1] == 5.0926e9
    assert np.array_equal(sweeps[0.30]["jd"], [0.612, 1.83, 4.51])


def test_vds_out_of_order_fails():
    with pytest.raises(DeviceError, match="Vds 0.25 V: points do not follow"):
        parse_run(run_text(HIGHER + POINTS), SWEEP, WIDTH)


@pytest.mark.parametrize("field", FIELDS)
def test_missing_field_fails(field):
    line = " ".join(word for word in POINTS[0].split() if not word.startswith(f"{field}="))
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
        parse_run(run_text(tail=[message]), SWEEP, WIDTH)


def test_unknown_line_fails():
    with pytest.raises(DeviceError, match="unexpected line"):
        parse_run(run_text(tail=["Warning: vd: no DC value, transient time 0 value used"]),
                  SWEEP, WIDTH)


def test_fewer_points_than_the_sweep_fail():
    with pytest.raises(DeviceError, match="5 points, the deck sweeps 6"):
        parse_run(run_text(POINTS + HIGHER[:2]), SWEEP, WIDTH)


def test_no_points_fail():
    with pytest.raises(DeviceError, match="0 points"):
        parse_run("", SWEEP, WIDTH)


def test_points_off_the_sweep_fail():
    with pytest.raises(DeviceError, match="Vgs points"):
        parse_run(run_text(), Deck((0.40, 0.45, 0.55), SWEEP.vds), WIDTH)


def test_falling_current_fails():
    falling = POINTS[1].replace("jd=1.69311", "jd=0.5").replace("id=3.38622E-05", "id=1E-05")
    with pytest.raises(DeviceError, match="does not rise"):
        parse_run(run_text([POINTS[0], falling, POINTS[2]] + HIGHER), SWEEP, WIDTH)


def test_non_positive_gate_resistance_fails():
    negative = POINTS[1].replace("rgate=5.00962", "rgate=-0.1")
    with pytest.raises(DeviceError, match="rgate is not positive"):
        parse_run(run_text([POINTS[0], negative, POINTS[2]] + HIGHER), SWEEP, WIDTH)


def test_width_mismatch_fails():
    with pytest.raises(DeviceError, match="id/jd"):
        parse_run(run_text(), SWEEP, 24.0)


# ------------------------------------------------------------------------------
# Deck settings and version line
# ------------------------------------------------------------------------------

VDS_LOOP = "foreach vds 0.20 0.25 0.30\n"


def test_settings_are_read_from_the_deck():
    deck = read_deck(DECK.read_text(), str(DECK))
    assert len(deck.vgs) >= 10
    assert all(b > a for a, b in zip(deck.vgs, deck.vgs[1:]))
    assert deck.vds == (0.20, 0.25, 0.30)


def test_typed_deck_settings():
    deck = read_deck(".control\n" + VDS_LOOP + "  foreach vgs 0.4 0.5 0.6\n")
    assert deck == Deck((0.4, 0.5, 0.6), (0.20, 0.25, 0.30))


@pytest.mark.parametrize("text, missing", [
    (VDS_LOOP + "op\n", "foreach vgs"),
    ("foreach vgs 0.4 0.5\n", "foreach vds"),
])
def test_deck_without_a_setting_fails(text, missing):
    with pytest.raises(DeviceError, match=f"0 '{missing}' settings"):
        read_deck(text)


def test_deck_with_a_falling_sweep_fails():
    with pytest.raises(DeviceError, match="vgs sweep is not increasing"):
        read_deck(VDS_LOOP + "foreach vgs 0.5 0.4\n")


@pytest.mark.parametrize("loop", ["foreach vds 0.20 0.30\n", "foreach vds 0.20 0.25 0.35\n",
                                  "foreach vds 0.20 0.25 0.30 0.35\n"])
def test_deck_without_the_tables_vds_fails(loop):
    with pytest.raises(DeviceError, match="the tables need Vds 0.2, 0.25, 0.3"):
        read_deck(loop + "foreach vgs 0.4 0.5\n")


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


# ------------------------------------------------------------------------------
# Spanned headings
# ------------------------------------------------------------------------------

def test_span_widens_its_columns_to_fit():
    lines = spanned_table([("x", 1), ("a long title", 2)], ["u", "v", "w"], [["1", "2", "3"]])
    assert lines == ["=  =====  =====",
                     "x  a long title",
                     "-  ------------",
                     "u      v      w",
                     "=  =====  =====",
                     "1      2      3",
                     "=  =====  ====="]


def test_spans_must_cover_every_column():
    with pytest.raises(DeviceError, match="cover 2 of 3"):
        spanned_table([("x", 1), ("y", 1)], ["u", "v", "w"], [["1", "2", "3"]])


# ------------------------------------------------------------------------------
# Gate resistance
# ------------------------------------------------------------------------------

def test_finger_count():
    assert finger_count(200, 5) == 40
    assert finger_count(200, 2) == 100
    with pytest.raises(DeviceError, match="no whole number"):
        finger_count(200, 3)


def test_sheet_resistance_follows_its_temperature_coefficients():
    assert poly_sheet(26.85) == pytest.approx(7.0, rel=1e-12)
    rise = 85 + 273.15 - 300
    assert poly_sheet(85) == pytest.approx(7.0 * (1 + 3100e-6 * rise + 0.3e-6 * rise ** 2),
                                           rel=1e-12)


def test_finger_fed_from_one_end_carries_a_third():
    assert finger_poly_resistance(7.0, 10, 0.13) == pytest.approx(7.0 * 10 / 0.39, rel=1e-12)
    assert finger_poly_resistance(6.0, 3, 0.5) == pytest.approx(12.0, rel=1e-12)


def test_gate_resistance_of_a_finger_and_of_the_device():
    # 20 fingers of 10 um: the model's 0.5 Ohm is 10 Ohm a finger
    finger, device = gate_resistance(26.85, 0.13, 10, 0.5)
    poly = 7.0 * 10 / 0.39
    assert finger == pytest.approx(poly + 10.0, rel=1e-12)
    assert device == pytest.approx(poly / 20 + 0.5, rel=1e-12)


def test_model_gate_resistance_is_one_series_value():
    assert model_gate_resistance([0.5009, 0.5010, 0.5011]) == pytest.approx(0.5010)
    with pytest.raises(DeviceError, match="not one series value"):
        model_gate_resistance([0.50, 0.51, 0.53])
    with pytest.raises(DeviceError):
        model_gate_resistance([0.0, 0.0])
