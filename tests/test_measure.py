# ------------------------------------------------------------------------------
# tests/test_measure.py    known-answer tests of the measure package
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from postrun import ROOT, assert_failed, figure_lines, run_post

from measure.core import (MeasureError, gain_db, gain_steps, largest,
                          lower_corner_hz, max_over_min, read_ac,
                          read_transient, read_wrdata, smallest,
                          third_harmonic, upper_corner_hz)

CASES     = ROOT / "tests" / "cases" / "measure"
REFERENCE = 10e6
SWEEP     = np.logspace(5, 10, 101)
TONE      = 20e6


# ------------------------------------------------------------------------------
# Known signals
# ------------------------------------------------------------------------------

def band_pass(freq, gain, low_hz, high_hz):
    freq = np.asarray(freq, dtype=float)
    h = 10 ** (gain / 20) / (1 + 1j * freq / high_hz)
    if low_hz is not None:
        h = h * (1j * freq / low_hz) / (1 + 1j * freq / low_hz)
    return h


def exact_gain_db(gain, low_hz, high_hz, at_hz):
    return 20 * math.log10(abs(band_pass([at_hz], gain, low_hz, high_hz)[0]))


def exact_corner_hz(gain, low_hz, high_hz, upward):
    # Bisection in log frequency on the analytic response
    target = exact_gain_db(gain, low_hz, high_hz, REFERENCE) - 10 * math.log10(2)
    inside, outside = math.log10(REFERENCE), math.log10(REFERENCE) + (3 if upward else -3)
    for _ in range(200):
        middle = (inside + outside) / 2
        if exact_gain_db(gain, low_hz, high_hz, 10 ** middle) > target:
            inside = middle
        else:
            outside = middle
    return 10 ** inside


def tone(time, amplitude, hd3_dbc, phase3=0.0, hd2_dbc=-35.0, offset=0.2):
    third = amplitude * 10 ** (hd3_dbc / 20)
    second = amplitude * 10 ** (hd2_dbc / 20)
    omega = 2 * math.pi * TONE
    return (offset + amplitude * np.sin(omega * time + 0.4)
            + second * np.sin(2 * omega * time + 1.0)
            + third * np.sin(3 * omega * time + phase3))


def uniform_time(cycles, points_per_cycle):
    count = int(round(cycles * points_per_cycle)) + 1
    return np.arange(count) / (points_per_cycle * TONE)


def jittered_time(cycles, points_per_cycle, seed=1):
    # Steps vary by +-30 percent like a simulator's own time steps
    rng = np.random.default_rng(seed)
    step = 1 / (points_per_cycle * TONE)
    steps = step * rng.uniform(0.7, 1.3, int(cycles * points_per_cycle * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= cycles / TONE]


def write_wrdata(path, names, columns):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_ac(path, freq, h):
    write_wrdata(path, ["frequency", "h", "h"], [freq, h.real, h.imag])


def write_transient(path, time, volts):
    write_wrdata(path, ["time", "v(out)"], [time, volts])


# ------------------------------------------------------------------------------
# Gain and bandwidth
# ------------------------------------------------------------------------------

def test_one_pole_gain_and_upper_corner():
    h = band_pass(SWEEP, 20.0, None, 500e6)

    for at_hz in (REFERENCE, 13.7e6, 321e6):
        assert gain_db(SWEEP, h, at_hz) == pytest.approx(exact_gain_db(20.0, None, 500e6, at_hz), abs=0.01)

    expected = exact_corner_hz(20.0, None, 500e6, upward=True)
    assert expected == pytest.approx(500e6, rel=0.002)
    assert upper_corner_hz(SWEEP, h, REFERENCE) == pytest.approx(expected, rel=0.01)


def test_gain_on_slope_between_points():
    freq = np.logspace(6, 9, 31)
    h = band_pass(freq, 40.0, None, 1e6)
    at_hz = math.sqrt(freq[14] * freq[15])
    assert gain_db(freq, h, at_hz) == pytest.approx(exact_gain_db(40.0, None, 1e6, at_hz), abs=0.01)


def test_band_pass_corners():
    h = band_pass(SWEEP, 14.0, 1e6, 600e6)

    assert gain_db(SWEEP, h, REFERENCE) == pytest.approx(exact_gain_db(14.0, 1e6, 600e6, REFERENCE), abs=0.01)
    upper = exact_corner_hz(14.0, 1e6, 600e6, upward=True)
    lower = exact_corner_hz(14.0, 1e6, 600e6, upward=False)
    assert upper_corner_hz(SWEEP, h, REFERENCE) == pytest.approx(upper, rel=0.01)
    assert lower_corner_hz(SWEEP, h, REFERENCE) == pytest.approx(lower, rel=0.01)
    assert 0.95e6 < lower < 1.05e6


def test_corner_outside_data_raises():
    freq = np.logspace(5, 9, 81)
    h = band_pass(freq, 10.0, None, 5e9)
    with pytest.raises(MeasureError, match="above"):
        upper_corner_hz(freq, h, REFERENCE)
    with pytest.raises(MeasureError, match="below"):
        lower_corner_hz(freq, h, REFERENCE)


def test_gain_outside_data_raises():
    freq = np.logspace(7.5, 9, 31)
    h = band_pass(freq, 10.0, None, 500e6)
    with pytest.raises(MeasureError):
        gain_db(freq, h, REFERENCE)
    with pytest.raises(MeasureError):
        upper_corner_hz(freq, h, REFERENCE)


# ------------------------------------------------------------------------------
# Steps and worst values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("steps", [[1.6] + [2.0] * 13 + [2.4],
                                   [2.4] + [2.0] * 13 + [1.6]])
def test_gain_steps_at_both_ends(steps):
    gains = np.concatenate(([0.0], np.cumsum(steps)))
    found, step_min, step_max = gain_steps(gains)
    assert found == pytest.approx(steps, abs=1e-12)
    assert step_min == pytest.approx(1.6, abs=1e-12)
    assert step_max == pytest.approx(2.4, abs=1e-12)


def test_gain_steps_non_monotonic():
    steps = [2.0] * 15
    steps[8] = -0.5
    _, step_min, step_max = gain_steps(np.concatenate(([0.0], np.cumsum(steps))))
    assert step_min == pytest.approx(-0.5, abs=1e-12)
    assert step_max == pytest.approx(2.0, abs=1e-12)


def test_gain_steps_wrong_count_raises():
    with pytest.raises(MeasureError):
        gain_steps(np.arange(15) * 2.0)


@pytest.mark.parametrize("values", [[612.0, 455.0, 700.0, 520.0],
                                    [455.0, 520.0, 612.0, 700.0],
                                    [700.0, 612.0, 520.0, 455.0]])
def test_worst_pickers_any_order(values):
    assert smallest(values) == 455.0
    assert largest(values) == 700.0
    assert max_over_min(values) == pytest.approx(700.0 / 455.0, rel=1e-12)


@pytest.mark.parametrize("values", [[], [450.0, float("nan")], [0.0, 450.0]])
def test_ratio_rejects_bad_values(values):
    with pytest.raises(MeasureError):
        max_over_min(values)


# ------------------------------------------------------------------------------
# Third harmonic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("hd3_dbc", [-45.0, -30.0])
@pytest.mark.parametrize("phase3", [0.0, math.pi / 2, 2.2, math.pi])
def test_hd3_known_answer(hd3_dbc, phase3):
    time = uniform_time(12, 500)
    hd3, amplitude = third_harmonic(time, tone(time, 0.1, hd3_dbc, phase3), TONE, 10)
    assert hd3 == pytest.approx(hd3_dbc, abs=0.1)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_hd3_window_not_aligned_to_record_start():
    time = uniform_time(12.37, 500) + 3.1e-9
    hd3, amplitude = third_harmonic(time, tone(time, 0.25, -45.0), TONE, 10)
    assert hd3 == pytest.approx(-45.0, abs=0.1)
    assert amplitude == pytest.approx(0.25, rel=1e-3)


def test_hd3_non_uniform_grid():
    time = jittered_time(12, 500)
    hd3, amplitude = third_harmonic(time, tone(time, 0.1, -45.0, 1.3), TONE, 10)
    assert hd3 == pytest.approx(-45.0, abs=0.1)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_hd3_uses_end_of_record():
    time = uniform_time(12, 500)
    volts = tone(time, 0.1, -45.0)
    settling = time < 2 / TONE
    volts[settling] += 0.05 * np.sin(6 * math.pi * TONE * time[settling])
    hd3, _ = third_harmonic(time, volts, TONE, 10)
    assert hd3 == pytest.approx(-45.0, abs=0.1)


def test_hd3_too_few_cycles_raises():
    time = uniform_time(8, 500)
    with pytest.raises(MeasureError, match="cycles"):
        third_harmonic(time, tone(time, 0.1, -45.0), TONE, 10)


def test_hd3_grid_limit_is_on_third_harmonic():
    time = uniform_time(12, 60)
    hd3, _ = third_harmonic(time, tone(time, 0.1, -45.0), TONE, 10)
    assert hd3 == pytest.approx(-45.0, abs=0.1)

    time = uniform_time(12, 59)
    with pytest.raises(MeasureError, match="coarser"):
        third_harmonic(time, tone(time, 0.1, -45.0), TONE, 10)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

AC_HEADER = " frequency       h               h              \n"
AC_ROWS   = (" 1.00000000e+06  9.99960523e-01 -6.28293727e-03 \n"
             " 1.25892541e+06  9.99937432e-01 -7.90961539e-03 \n"
             " 1.58489319e+06  9.99900835e-01 -9.95737012e-03 \n")

BAD_FILES = {
    "empty":           "",
    "header only":     AC_HEADER,
    "one row":         AC_HEADER + AC_ROWS.splitlines(keepends=True)[0],
    "garbled line":    AC_HEADER + AC_ROWS.replace("9.99937432e-01", "9.99937432x-01"),
    "truncated":       AC_HEADER + AC_ROWS[:-20],
    "extra name":      AC_HEADER.rstrip() + " g\n" + AC_ROWS,
    "missing name":    " frequency       h\n" + AC_ROWS,
    "not increasing":  AC_HEADER + AC_ROWS + AC_ROWS.splitlines(keepends=True)[2],
    "not a number":    AC_HEADER + AC_ROWS.replace("-7.90961539e-03", "nan"),
    "no names":        AC_ROWS,
    "blank line":      AC_HEADER + AC_ROWS.replace("\n", "\n\n", 1),
}


def test_reader_reads_ngspice_layout(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_HEADER + AC_ROWS)
    names, data = read_wrdata(path)
    assert names == ["frequency", "h", "h"]
    assert data.shape == (3, 3)

    freq, h = read_ac(path)
    assert freq[1] == 1.25892541e+06
    assert h[1] == complex(9.99937432e-01, -7.90961539e-03)


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_reader_rejects_bad_file(tmp_path, name):
    path = tmp_path / "ac.txt"
    path.write_text(BAD_FILES[name])
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_reader_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_read_ac_needs_frequency_and_complex_vector(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_HEADER + AC_ROWS)
    with pytest.raises(MeasureError):
        read_ac(path, vector="g")

    path.write_text(AC_HEADER.replace("frequency", "time     ") + AC_ROWS)
    with pytest.raises(MeasureError):
        read_ac(path)


def test_read_transient_needs_two_columns(tmp_path):
    path = tmp_path / "tran.txt"
    write_wrdata(path, ["time", "v(a)", "v(b)"], [[0.0, 1e-9], [0.0, 0.1], [0.0, 0.2]])
    with pytest.raises(MeasureError):
        read_transient(path)

    write_transient(path, [0.0, 1e-9, 2e-9], [0.0, 0.1, 0.2])
    time, volts = read_transient(path)
    assert list(volts) == [0.0, 0.1, 0.2]


# ------------------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------------------

def test_ngspice_band_pass_file():
    freq, h = read_ac(CASES / "ac_bandpass.txt")
    assert gain_db(freq, h, REFERENCE) == pytest.approx(exact_gain_db(20.0, 1e6, 500e6, REFERENCE), abs=0.01)
    assert upper_corner_hz(freq, h, REFERENCE) == pytest.approx(exact_corner_hz(20.0, 1e6, 500e6, True), rel=0.01)
    assert lower_corner_hz(freq, h, REFERENCE) == pytest.approx(exact_corner_hz(20.0, 1e6, 500e6, False), rel=0.01)


def test_ngspice_tone_file():
    time, volts = read_transient(CASES / "tran_tone.txt")
    hd3, amplitude = third_harmonic(time, volts, TONE, 3)
    assert hd3 == pytest.approx(-45.0, abs=0.1)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

def figures_of(result):
    return dict(figure_lines(result))


def ac_corners(code):
    return (1.5e6 - 0.05e6 * code), (900e6 - 20e6 * code)


@pytest.fixture
def ac_folder(tmp_path):
    for code in range(16):
        low, high = ac_corners(code)
        write_ac(tmp_path / f"ac_code{code:02d}.txt", SWEEP, band_pass(SWEEP, 2.0 * code, low, high))
    return tmp_path


def test_ac_script_figures(ac_folder):
    figures = figures_of(run_post("measure.ac", ac_folder))
    assert len(figures) == 16 * 3 + 8

    gains, uppers, lowers = [], [], []
    for code in range(16):
        low, high = ac_corners(code)
        gains.append(exact_gain_db(2.0 * code, low, high, REFERENCE))
        uppers.append(exact_corner_hz(2.0 * code, low, high, True) / 1e6)
        lowers.append(exact_corner_hz(2.0 * code, low, high, False) / 1e6)
        assert figures[f"gain_code{code:02d}_db"] == pytest.approx(gains[-1], abs=0.01)
        assert figures[f"bw_code{code:02d}_mhz"] == pytest.approx(uppers[-1], rel=0.01)
        assert figures[f"flow_code{code:02d}_mhz"] == pytest.approx(lowers[-1], rel=0.01)

    steps = np.diff(gains)
    assert figures["gain_top_db"] == pytest.approx(gains[15], abs=0.01)
    assert figures["gain_bottom_db"] == pytest.approx(gains[0], abs=0.01)
    assert figures["step_min_db"] == pytest.approx(steps.min(), abs=0.01)
    assert figures["step_max_db"] == pytest.approx(steps.max(), abs=0.01)
    assert figures["bw_min_mhz"] == pytest.approx(uppers[15], rel=0.01)
    assert figures["bw_max_mhz"] == pytest.approx(uppers[0], rel=0.01)
    assert figures["bw_ratio"] == pytest.approx(uppers[0] / uppers[15], rel=0.01)
    assert figures["f_low_max_mhz"] == pytest.approx(lowers[0], rel=0.01)


def test_ac_script_missing_file(ac_folder):
    (ac_folder / "ac_code07.txt").unlink()
    assert_failed(run_post("measure.ac", ac_folder), "ac_code07.txt")


def test_ac_script_garbled_file(ac_folder):
    path = ac_folder / "ac_code11.txt"
    lines = path.read_text().splitlines()
    lines[5] = " 1.0e+06 garbage"
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post("measure.ac", ac_folder), "ac_code11.txt")


def test_ac_script_no_corner(ac_folder):
    write_ac(ac_folder / "ac_code03.txt", SWEEP, band_pass(SWEEP, 6.0, 1e6, 50e9))
    assert_failed(run_post("measure.ac", ac_folder), "ac_code03.txt")


def test_ac_script_without_run_folder():
    assert_failed(run_post("measure.ac", None), "SIGNOFF_DIR")


ATT_SWEEP   = np.logspace(7, math.log10(3e9), 51)
ATT_THROUGH = np.array([10e6, 10.5e6, 11e6])


def att_loss(code):
    return 12.0 + 0.01 * code


@pytest.fixture
def att_folder(tmp_path):
    for code in range(16):
        high = 900e6 - 20e6 * code
        write_ac(tmp_path / f"att_code{code:02d}.txt", ATT_SWEEP,
                 band_pass(ATT_SWEEP, 2.0 * code - att_loss(code), None, high))
        write_ac(tmp_path / f"through_code{code:02d}.txt", ATT_THROUGH,
                 band_pass(ATT_THROUGH, 2.0 * code, None, high))
    return tmp_path


def test_attenuation_script_figures(att_folder):
    figures = figures_of(run_post("measure.attenuation", att_folder))
    assert len(figures) == 16 * 3 + 7
    for code in range(16):
        assert figures[f"loss_code{code:02d}_db"] == pytest.approx(att_loss(code), abs=1e-3)
    assert figures["loss_min_db"] == pytest.approx(att_loss(0), abs=1e-3)
    assert figures["loss_max_db"] == pytest.approx(att_loss(15), abs=1e-3)
    assert figures["step_min_db"] == pytest.approx(2.0 - 0.01, abs=0.01)
    assert figures["gain_bottom_db"] == pytest.approx(-12.0, abs=0.01)
    assert figures["bw_min_mhz"] == pytest.approx(exact_corner_hz(0.0, None, 600e6, True) / 1e6,
                                                 rel=0.01)


@pytest.mark.parametrize("name", ["att_code04.txt", "through_code11.txt"])
def test_attenuation_script_missing_file(att_folder, name):
    (att_folder / name).unlink()
    assert_failed(run_post("measure.attenuation", att_folder), name)


def test_attenuation_script_band_too_narrow(att_folder):
    write_ac(att_folder / "att_code02.txt", ATT_SWEEP[:5],
             band_pass(ATT_SWEEP[:5], -8.0, None, 900e6))
    assert_failed(run_post("measure.attenuation", att_folder), "att_code02.txt")


HD3_SETTINGS = {"TONE_HZ": "20e6", "CYCLES": "10", "ENDS": "bottom,top"}


@pytest.fixture
def tran_folder(tmp_path):
    time = jittered_time(12, 500)
    write_transient(tmp_path / "tran_code00.txt", time, tone(time, 0.1, -52.0, 0.7))
    write_transient(tmp_path / "tran_code15.txt", time, tone(time, 0.09, -45.0, 2.0))
    return tmp_path


def test_hd3_script_figures(tran_folder):
    figures = figures_of(run_post("measure.hd3", tran_folder, **HD3_SETTINGS))
    assert figures == {
        "hd3_bottom_dbc":     pytest.approx(-52.0, abs=0.1),
        "hd3_top_dbc":        pytest.approx(-45.0, abs=0.1),
        "swing_bottom_mvppd": pytest.approx(200.0, rel=1e-3),
        "swing_top_mvppd":    pytest.approx(180.0, rel=1e-3),
    }


def test_hd3_script_bottom_alone(tran_folder):
    (tran_folder / "tran_code15.txt").unlink()
    settings = dict(HD3_SETTINGS, ENDS="bottom")
    figures = figures_of(run_post("measure.hd3", tran_folder, **settings))
    assert figures == {
        "hd3_bottom_dbc":     pytest.approx(-52.0, abs=0.1),
        "swing_bottom_mvppd": pytest.approx(200.0, rel=1e-3),
    }


def test_hd3_script_unknown_end(tran_folder):
    settings = dict(HD3_SETTINGS, ENDS="bottom,middle")
    assert_failed(run_post("measure.hd3", tran_folder, **settings), "middle")


def test_hd3_script_missing_file(tran_folder):
    (tran_folder / "tran_code15.txt").unlink()
    assert_failed(run_post("measure.hd3", tran_folder, **HD3_SETTINGS), "tran_code15.txt")


def test_hd3_script_garbled_file(tran_folder):
    path = tran_folder / "tran_code00.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    assert_failed(run_post("measure.hd3", tran_folder, **HD3_SETTINGS), "tran_code00.txt")


@pytest.mark.parametrize("name", sorted(HD3_SETTINGS))
def test_hd3_script_needs_settings(tran_folder, name):
    settings = {key: value for key, value in HD3_SETTINGS.items() if key != name}
    assert_failed(run_post("measure.hd3", tran_folder, **settings), name)


def test_hd3_script_too_few_cycles(tran_folder):
    settings = dict(HD3_SETTINGS, CYCLES="50")
    assert_failed(run_post("measure.hd3", tran_folder, **settings), "tran_code00.txt")
