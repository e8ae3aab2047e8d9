# ------------------------------------------------------------------------------
# tests/test_post_noise_powerup.py    tone, power-up and noise post scripts
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from postrun import assert_failed, figure_lines, run_post

from measure.core import MeasureError, harmonics, tone_amplitude

TONE     = 10e6
CYCLES   = 8
SETTINGS = {"TONE_HZ": "10e6", "CYCLES": "8"}


# ------------------------------------------------------------------------------
# Known signals
# ------------------------------------------------------------------------------

def uniform_time(cycles, points_per_cycle=200):
    count = int(round(cycles * points_per_cycle)) + 1
    return np.arange(count) / (points_per_cycle * TONE)


def jittered_time(cycles, points_per_cycle=200, seed=3):
    rng = np.random.default_rng(seed)
    step = 1 / (points_per_cycle * TONE)
    steps = step * rng.uniform(0.7, 1.3, int(cycles * points_per_cycle * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= cycles / TONE]


def sinusoid(time, amplitude, phase=0.4, offset=0.6, second=0.2, third=0.0):
    omega = 2 * math.pi * TONE
    return (offset + amplitude * np.sin(omega * time + phase)
            + second * amplitude * np.sin(2 * omega * time + 1.0)
            + third * amplitude * np.sin(3 * omega * time + 2.3))


def with_startup(time, volts, step=0.2, settled_cycles=3):
    volts = volts.copy()
    early = time < settled_cycles / TONE
    volts[early] += step * (1 - time[early] * TONE / settled_cycles)
    return volts


def write_wrdata(path, vector, time, volts):
    lines = [f" {'time':<17} {vector:<17}"]
    lines += [f" {t:.10e}  {v: .10e} " for t, v in zip(time, volts)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Post script runs
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Tone amplitude
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [1e-3, 45e-3])
@pytest.mark.parametrize("phase", [0.0, 1.9, math.pi])
def test_tone_amplitude_known_answer(amplitude, phase):
    time = uniform_time(12)
    volts = sinusoid(time, amplitude, phase)
    assert tone_amplitude(time, volts, TONE, CYCLES) == pytest.approx(amplitude, rel=1e-3)


def test_tone_amplitude_non_uniform_grid():
    time = jittered_time(12)
    volts = sinusoid(time, 45e-3, 2.5, offset=-0.3, third=0.05)
    assert tone_amplitude(time, volts, TONE, CYCLES) == pytest.approx(45e-3, rel=1e-3)


def test_tone_amplitude_ignores_startup():
    time = uniform_time(12)
    volts = with_startup(time, sinusoid(time, 45e-3))
    assert tone_amplitude(time, volts, TONE, CYCLES) == pytest.approx(45e-3, rel=1e-3)
    assert tone_amplitude(time, volts, TONE, 11) != pytest.approx(45e-3, rel=1e-2)


def test_tone_amplitude_too_few_cycles_raises():
    time = uniform_time(7.5)
    with pytest.raises(MeasureError, match="cycles"):
        tone_amplitude(time, sinusoid(time, 45e-3), TONE, CYCLES)


def test_tone_amplitude_all_zero_raises():
    time = uniform_time(12)
    with pytest.raises(MeasureError, match="zero"):
        tone_amplitude(time, np.zeros_like(time), TONE, CYCLES)


def test_tone_amplitude_dc_only_raises():
    time = uniform_time(12)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.full_like(time, 0.6), TONE, CYCLES)


@pytest.mark.parametrize("orders", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_harmonics_in_asked_order(orders):
    time = uniform_time(12)
    volts = sinusoid(time, 0.1, second=0.2, third=0.05)
    expected = {1: 0.1, 2: 0.02, 3: 0.005}
    found = harmonics(time, volts, TONE, CYCLES, orders)
    assert found == pytest.approx([expected[order] for order in orders], rel=1e-3)


# ------------------------------------------------------------------------------
# Power-up post script
# ------------------------------------------------------------------------------

def powerup_folder(folder, input_volts, load_volts):
    time = uniform_time(12)
    write_wrdata(folder / "powerup_input.txt", "vin", time,
                 with_startup(time, sinusoid(time, input_volts, 0.3, offset=0.0), step=0.01))
    write_wrdata(folder / "powerup_load.txt", "vload", time,
                 with_startup(time, sinusoid(time, load_volts, 2.1, offset=1e-3, third=0.03)))
    return folder


@pytest.fixture
def powerup(tmp_path):
    return powerup_folder(tmp_path, 1e-3, 45e-3)


# in, out, gain, load swing
@pytest.mark.parametrize("input_volts, load_volts, gain_db, swing_mv",
                         [(1e-3,   45e-3,  33.0643, 90.0),
                          (2e-3,   1.5e-3, -2.4988, 3.0)])
def test_powerup_script_figures(tmp_path, input_volts, load_volts, gain_db, swing_mv):
    powerup_folder(tmp_path, input_volts, load_volts)
    figures = figure_lines(run_post("measure.powerup", tmp_path, **SETTINGS))
    assert [name for name, _ in figures] == ["gain_top_db", "tone_load_mvppd"]
    assert figures[0][1] == pytest.approx(gain_db, abs=0.005)
    assert figures[1][1] == pytest.approx(swing_mv, rel=1e-3)


@pytest.mark.parametrize("name", ["powerup_load.txt", "powerup_input.txt"])
def test_powerup_script_missing_file(powerup, name):
    (powerup / name).unlink()
    assert_failed(run_post("measure.powerup", powerup, **SETTINGS), name)


@pytest.mark.parametrize("name", ["powerup_load.txt", "powerup_input.txt"])
def test_powerup_script_garbled_file(powerup, name):
    path = powerup / name
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post("measure.powerup", powerup, **SETTINGS), name)


@pytest.mark.parametrize("name", sorted(SETTINGS))
def test_powerup_script_needs_settings(powerup, name):
    settings = {key: value for key, value in SETTINGS.items() if key != name}
    assert_failed(run_post("measure.powerup", powerup, **settings), name)


def test_powerup_script_rejects_bad_setting(powerup):
    assert_failed(run_post("measure.powerup", powerup, TONE_HZ="10MHz", CYCLES="8"), "TONE_HZ")
    assert_failed(run_post("measure.powerup", powerup, TONE_HZ="10e6", CYCLES="8.5"), "CYCLES")


def test_powerup_script_too_few_cycles(powerup):
    assert_failed(run_post("measure.powerup", powerup, TONE_HZ="10e6", CYCLES="13"),
                  "powerup_load.txt")


def test_powerup_script_without_run_folder():
    assert_failed(run_post("measure.powerup", None, **SETTINGS), "SIGNOFF_DIR")


def test_powerup_script_input_without_tone(powerup):
    time = uniform_time(12)
    write_wrdata(powerup / "powerup_input.txt", "vin", time, np.full_like(time, 0.6))
    assert_failed(run_post("measure.powerup", powerup, **SETTINGS), "powerup_input.txt")


# ------------------------------------------------------------------------------
# Noise post script
# ------------------------------------------------------------------------------

# With gain 40 and a 250 kHz band, 1 V rms at the output is 5e4 nV/rtHz at the input
GAIN_FILE  = "gain = 4.000000e+01\nband = 2.500000e+05\n"
TOTAL_LINE = "onoise_total = 4.000000e-05"
TOTAL_NV   = 2.0

# Instance, device, output rms in V, input density in nV/rtHz
CONTRIBUTORS = [
    ("xs1.xm1a",    "nsg13_lv_nmos", 1.8e-05, 0.90),
    ("xs1.xm1b",    "nsg13_lv_nmos", 1.6e-05, 0.80),
    ("xs1.xm2a",    "nsg13_lv_pmos", 1.4e-05, 0.70),
    ("xs2.xm1a",    "nsg13_lv_nmos", 1.2e-05, 0.60),
    ("xs2.xm2a",    "nsg13_lv_nmos", 1.0e-05, 0.50),
    ("xs3.xm1a",    "nsg13_lv_nmos", 0.9e-05, 0.45),
    ("xout.xm1",    "nsg13_lv_nmos", 0.8e-05, 0.40),
    ("xbias.xmc",   "nsg13_lv_nmos", 0.7e-05, 0.35),
    ("xs3.xm2a",    "nsg13_lv_nmos", 0.6e-05, 0.30),
    ("xs1.xrln",    "nr1",           0.5e-05, 0.25),
    ("xs2.xrl",     "nr1",           0.4e-05, 0.20),
    ("xbias.xrfg",  "nr1",           0.2e-05, 0.10),
]

TOP_EIGHT = [(f"noise_{instance.replace('.', '_')}_nv", density)
             for instance, _, _, density in CONTRIBUTORS[:8]]


def device_lines(instance, device, rms):
    name = f"onoise_total_n.xdut.{instance}.{device}"
    lines = [f"{name} = {rms:.10e}"]
    if device == "nr1":
        lines += [f"{name}_body 1/f noise = {3 * rms:.10e}",
                  f"{name}_body thermal noise = {2 * rms:.10e}",
                  f"{name}_end 1 resistance thermal noise = {1.5 * rms:.10e}"]
    else:
        lines += [f"{name}_flicker = {0.0:.10e}",
                  f"{name}_flicker = {3 * rms:.10e}",
                  f"{name}_idid = {2 * rms:.10e}",
                  f"{name}_igig = {1.5 * rms:.10e}"]
    return lines


def terms_text(contributors, total_line=TOTAL_LINE):
    # Parts and input-referred entries are larger than the totals and come after them,
    # so reading either in place of a total changes the figures
    lines = [total_line]
    for instance, device, rms, _ in contributors:
        lines += device_lines(instance, device, rms)
    lines.append("onoise_total_rlp = 1.8065869244e-07")
    lines.append("inoise_total = 8.8717708522e-07")
    lines += [f"inoise_total_n.xdut.{instance}.{device} = {50 * rms:.10e}"
              for instance, device, rms, _ in contributors]
    return "\n".join(lines) + "\n"


def noise_folder(folder, contributors=CONTRIBUTORS, gain_text=GAIN_FILE, total_line=TOTAL_LINE):
    (folder / "noise_gain.txt").write_text(gain_text)
    (folder / "noise_terms.txt").write_text(terms_text(contributors, total_line))
    return folder


def interleaved(items):
    return items[1::2] + items[::2]


@pytest.mark.parametrize("order", [list, lambda items: items[::-1], interleaved],
                         ids=["descending", "ascending", "interleaved"])
def test_noise_script_ranking(tmp_path, order):
    noise_folder(tmp_path, order(CONTRIBUTORS))
    figures = figure_lines(run_post("measure.noise", tmp_path))
    expected = [("vn_band_nv", TOTAL_NV)] + TOP_EIGHT + [("noise_xs1_xrln_nv", 0.25)]
    assert [name for name, _ in figures] == [name for name, _ in expected]
    assert [value for _, value in figures] == pytest.approx([value for _, value in expected], rel=1e-5)


@pytest.mark.parametrize("first, second", [(0.5e-05, 0.4e-05), (0.4e-05, 0.5e-05)])
def test_noise_script_largest_resistor(tmp_path, first, second):
    contributors = [item for item in CONTRIBUTORS if item[1] != "nr1"]
    contributors += [("xs1.xrln", "nr1", first,  0.0),
                     ("xs2.xrl",  "nr1", second, 0.0),
                     ("xbias.xrfg", "nr1", 0.2e-05, 0.0)]
    noise_folder(tmp_path, contributors)
    figures = figure_lines(run_post("measure.noise", tmp_path))
    resistor = "noise_xs1_xrln_nv" if first > second else "noise_xs2_xrl_nv"
    assert figures[-1] == (resistor, pytest.approx(0.25, rel=1e-5))
    assert len(figures) == 10


def test_noise_script_resistor_in_top_eight(tmp_path):
    contributors = [item for item in CONTRIBUTORS if item[0] != "xs1.xrln"]
    contributors.append(("xs1.xrln", "nr1", 1.1e-05, 0.55))
    noise_folder(tmp_path, contributors)
    figures = figure_lines(run_post("measure.noise", tmp_path))
    names = [name for name, _ in figures]
    assert len(figures) == 9
    assert names.count("noise_xs1_xrln_nv") == 1
    assert names.index("noise_xs1_xrln_nv") == 5
    assert figures[5][1] == pytest.approx(0.55, rel=1e-5)
    assert "noise_xbias_xmc_nv" not in names


# Lines as the noise bench writes them at the typical corner
REAL_GAIN  = "gain = 4.8411953822e+01\nband = 2.0000000000e+05\n"
REAL_TERMS = """\
inoise_total = 8.8717708522e-07
inoise_total_n.xdut.xs1.xrln.nr1_body thermal noise = 9.2024993719e-06
onoise_total = 4.2462098495e-05
onoise_total_n.xdut.xbias.xrfg.nr1 = 1.3799925168e-11
onoise_total_n.xdut.xbias.xrfg.nr1_body 1/f noise = 6.3780424697e-18
onoise_total_n.xdut.xbias.xrfg.nr1_end 1 parasitic shot noise = 0.0000000000e+00
onoise_total_r.xdut.xc1.xcp.r1 = 1.7777035292e-07
onoise_total_r.xdut.xc1.xcp.r1_thermal = 1.7777035292e-07
onoise_total_n.xdut.xs1.xm1a.nsg13_lv_nmos = 1.0569970725e-05
onoise_total_n.xdut.xs1.xm1a.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_total_n.xdut.xs1.xm1a.nsg13_lv_nmos_flicker = 7.1194123316e-06
onoise_total_n.xdut.xs1.xm1a.nsg13_lv_nmos_idid = 6.8308002754e-06
onoise_total_n.xdut.xs1.xm1a.nsg13_lv_nmos_ididedge = 0.0000000000e+00
onoise_total_n.xdut.xs1.xrln.nr1 = 9.2024993719e-06
onoise_total_n.xdut.xs1.xrln.nr1_body 1/f noise = 1.5241447270e-06
onoise_total_n.xdut.xs1.xrln.nr1_body thermal noise = 8.8513903551e-06
onoise_total_n.xdut.xs1.xrln.nr1_end 2 resistance thermal noise = 1.4109698990e-06
onoise_total_rlp = 1.8065869244e-07
"""


def test_noise_script_bench_lines(tmp_path):
    (tmp_path / "noise_gain.txt").write_text(REAL_GAIN)
    (tmp_path / "noise_terms.txt").write_text(REAL_TERMS)
    figures = figure_lines(run_post("measure.noise", tmp_path))
    assert figures == [("vn_band_nv",          pytest.approx(1.96125, rel=1e-5)),
                       ("noise_xs1_xm1a_nv",   pytest.approx(0.488209, rel=1e-5)),
                       ("noise_xs1_xrln_nv",   pytest.approx(0.425048, rel=1e-5)),
                       ("noise_xbias_xrfg_nv", pytest.approx(6.37396e-7, rel=1e-5))]


def test_noise_script_without_resistor(tmp_path):
    noise_folder(tmp_path, [item for item in CONTRIBUTORS if item[1] != "nr1"])
    assert_failed(run_post("measure.noise", tmp_path), "resistor")


def test_noise_script_without_devices(tmp_path):
    noise_folder(tmp_path, [])
    assert_failed(run_post("measure.noise", tmp_path), "device")


@pytest.mark.parametrize("name", ["noise_gain.txt", "noise_terms.txt"])
def test_noise_script_missing_file(tmp_path, name):
    noise_folder(tmp_path)
    (tmp_path / name).unlink()
    assert_failed(run_post("measure.noise", tmp_path), name)


GARBLED = {
    "no equals sign":  ("noise_terms.txt", "onoise_total_n.xdut.xs2.xm1a.nsg13_lv_nmos = 1.2",
                        "onoise_total_n.xdut.xs2.xm1a.nsg13_lv_nmos 1.2"),
    "bad number":      ("noise_terms.txt", "= 1.2000000000e-05", "= 1.2000000000x-05"),
    "no value":        ("noise_terms.txt", "= 1.2000000000e-05", "= "),
    "two values":      ("noise_terms.txt", "= 1.2000000000e-05", "= 1.2e-05 1.3e-05"),
    "bad gain":        ("noise_gain.txt",  "4.000000e+01", "4.000000e+0l"),
    "gain table":      ("noise_gain.txt",  "gain = 4.000000e+01",
                        "Index   gain\n0       4.000000e+01"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_noise_script_garbled_line(tmp_path, case):
    name, old, new = GARBLED[case]
    noise_folder(tmp_path)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert_failed(run_post("measure.noise", tmp_path), name)


@pytest.mark.parametrize("gain_text, culprit", [
    ("band = 2.500000e+05\n",                        "gain"),
    ("gain = 4.000000e+01\n",                        "band"),
    ("",                                             "gain"),
    ("gain = 0.000000e+00\nband = 2.500000e+05\n",   "positive"),
    ("gain = -4.000000e+01\nband = 2.500000e+05\n",  "positive"),
    ("gain = 4.000000e+01\nband = 0.000000e+00\n",   "positive"),
], ids=["no gain", "no band", "empty", "zero gain", "negative gain", "zero band"])
def test_noise_script_bad_setup(tmp_path, gain_text, culprit):
    noise_folder(tmp_path, gain_text=gain_text)
    assert_failed(run_post("measure.noise", tmp_path), culprit)


def test_noise_script_without_total(tmp_path):
    noise_folder(tmp_path, total_line="inoise_total_n.xdut.xs9.xm1.nsg13_lv_nmos = 1.0e-05")
    assert_failed(run_post("measure.noise", tmp_path), "onoise_total")


def test_noise_script_without_run_folder():
    assert_failed(run_post("measure.noise", None), "SIGNOFF_DIR")


@pytest.mark.parametrize("value", ["0.0000000000e+00", "-4.0000000000e-05"])
def test_noise_script_total_not_positive(tmp_path, value):
    noise_folder(tmp_path, total_line=f"onoise_total = {value}")
    assert_failed(run_post("measure.noise", tmp_path), "onoise_total")


def test_noise_script_nan_contributor(tmp_path):
    noise_folder(tmp_path)
    path = tmp_path / "noise_terms.txt"
    path.write_text(path.read_text() + "onoise_total_n.xdut.xs3.xm9.nsg13_lv_nmos = nan\n")
    assert_failed(run_post("measure.noise", tmp_path), "nan")
