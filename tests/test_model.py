# ------------------------------------------------------------------------------
# tests/test_model.py    model fit, image rejection and sweep inputs
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from postrun import ROOT

from measure import image, model_bench, model_fit, model_sweep
from measure.core import MeasureError

CASES = ROOT / "tests" / "cases" / "model"


# ------------------------------------------------------------------------------
# A stage with known parts
# ------------------------------------------------------------------------------

GM       = 20e-3
LOAD     = 245.0
RESISTOR = 290.0
CUMULATIVE = [3e-3, 4.2e-3, 6e-3, 9.3e-3, 16e-3, 38e-3]


def stage_points(gm=GM, load=LOAD, resistor=RESISTOR, conductances=CUMULATIVE):
    """vin, vsrc and vout of an ideal degenerated pair at each setting."""
    points = []
    for conductance in conductances:
        gain = -model_fit.degenerated(gm, conductance) * load
        current = -gain / (2 * resistor)
        points.append({"vin": 1.0 + 0j, "vsrc": complex(current / conductance),
                       "vout": complex(gain), "vnext": complex(0.9 * gain)})
    return points


def test_fit_recovers_gm_load_and_segments():
    gm, load = model_fit.fit_pair(CUMULATIVE, [point["vout"] for point in stage_points()])
    assert gm == pytest.approx(GM, rel=1e-9)
    assert load == pytest.approx(LOAD, rel=1e-9)
    assert model_fit.segments(CUMULATIVE) == pytest.approx([3e-3, 1.2e-3, 1.8e-3, 3.3e-3, 6.7e-3, 22e-3])


def test_array_conductance_uses_the_load_resistor():
    for conductance, point in zip(CUMULATIVE, stage_points()):
        assert model_fit.array_conductance(point, RESISTOR) == pytest.approx(conductance)


def test_fit_rejects_equal_settings_and_a_rising_line():
    with pytest.raises(MeasureError):
        model_fit.fit_pair([5e-3, 5e-3], [2.0, 2.0])
    with pytest.raises(MeasureError):
        model_fit.fit_pair([3e-3, 6e-3], [3.0, 2.0])


def test_segments_must_not_fall():
    with pytest.raises(MeasureError):
        model_fit.segments([3e-3, 2e-3, 4e-3])


def test_gain_stage_end_to_end():
    freq = np.logspace(6, 10, 161)
    corner = 1.2e9
    sweep = (freq, 3.6 / (1 + 1j * freq / corner))
    idle = {"idd": 3.5e-3, "vout": 1.2 - RESISTOR * 1.75e-3}
    density = 1e-8
    stage = model_fit.gain_stage(stage_points(), idle, 1.2, sweep, density, 27.0)
    assert stage["gm"] == pytest.approx(GM, rel=1e-6)
    assert stage["rl"] == pytest.approx(LOAD, rel=1e-6)
    assert stage["load_resistor"] == pytest.approx(RESISTOR)
    assert stage["k"] == pytest.approx(0.9)
    assert stage["corner_hz"] == pytest.approx(corner, rel=2e-3)
    assert stage["cl"] == pytest.approx(1 / (2 * math.pi * LOAD * corner), rel=2e-3)


def test_excess_noise_known_answer():
    # gamma 1: pair 2 kT4 / gm, array kT4 / G, loads 2 kT4 / (Gm^2 R)
    temp_c, gm, conductance, load = 27.0, 20e-3, 38e-3, 245.0
    kt4 = 4 * model_fit.BOLTZMANN * (temp_c + model_fit.KELVIN)
    gdeg = model_fit.degenerated(gm, conductance)
    density = math.sqrt(kt4 * (2 / gm + 1 / conductance + 2 / (gdeg ** 2 * load)))
    assert model_fit.excess_noise(density, gm, conductance, load, temp_c) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        model_fit.excess_noise(1e-12, gm, conductance, load, temp_c)


def test_output_stage_reproduces_its_gain():
    gm, conductance, back, load_ohm = 74e-3, 0.095, 42.5, 50.0
    loaded = 1 / (1 / back + 1 / load_ohm)
    gain = -model_fit.degenerated(gm, conductance) * loaded
    current = -gain / (2 * loaded)
    point = {"vin": 1.0 + 0j, "vsrc": complex(current / conductance), "vout": complex(gain),
             "vnext": complex(gain)}
    open_impedance = 1 / (1 / back + 2j * math.pi * 10e6 * 0.8e-12)
    stage = model_fit.output_stage(point, open_impedance, load_ohm, 1e-9,
                                   {"idd": 16e-3, "vout": 0.79})
    assert stage["gmo"] == pytest.approx(gm)
    assert stage["go"] == pytest.approx(conductance)
    assert stage["ro"] == pytest.approx(back)
    assert stage["co"] == pytest.approx(0.8e-12)


def test_load_resistance_needs_current_and_drop():
    assert model_fit.load_resistance({"idd": 3.5e-3, "vout": 0.6925}, 1.2) == pytest.approx(290.0)
    for idle in ({"idd": -3.5e-3, "vout": 0.7}, {"idd": 3.5e-3, "vout": 1.3}):
        with pytest.raises(MeasureError):
            model_fit.load_resistance(idle, 1.2)


def test_card_lists_every_parameter_once():
    stage = {"gm": GM, "rl": LOAD, "cl": 0.4e-12, "gamma": 1.2, "k": 0.94, "ilim": 1.75e-3,
             "g": list(model_fit.segments(CUMULATIVE))}
    output = {"gmo": 74e-3, "go": 0.095, "ro": 42.5, "co": 0.8e-12, "ilimo": 8e-3,
              "vout_dc": 0.79, "svo": 1.7e-18}
    divider = {"rs": 199.0, "rsh": 131.0, "rby": 9.9, "loss_high_db": 12.1, "loss_low_db": 0.001}
    loop = {"corner_hz": {0: 370e3, 5: 320e3}, "transfer": {0: 0.89, 5: 0.93}}
    text = model_fit.card("pga_model", divider, PINS, [stage, stage, stage], output, loop)
    names = [line.split()[1] for line in text.splitlines()[1:]]
    assert len(names) == len(set(names)) == 3 + 3 + 3 * 12 + 7 + 4
    assert "loss_high_db" not in names
    assert {"fdcoc_0", "fdcoc_5", "kdcoc_0", "kdcoc_5"} <= set(names)
    stage["gm"] = math.nan
    with pytest.raises(MeasureError):
        model_fit.card("pga_model", divider, PINS, [stage, stage, stage], output, loop)


# ------------------------------------------------------------------------------
# Offset loop
# ------------------------------------------------------------------------------

def loop_responses(corners, transfers, points):
    """Stage 1 with a first-order high-pass at each loop setting, gain scaled by the transfer."""
    freq = np.logspace(3, 8, 201)
    responses = {}
    for setting in model_fit.LOOP_SETTINGS:
        held = points[setting]["vout"] / points[setting]["vin"]
        ratio = 1j * freq / corners[setting]
        responses[setting] = (freq, transfers[setting] * held * ratio / (1 + ratio))
    return responses


def test_loop_fit_recovers_corner_and_transfer():
    points = stage_points()
    corners, transfers = {0: 370e3, 5: 320e3}, {0: 0.89, 5: 0.93}
    loop = model_fit.offset_loop(loop_responses(corners, transfers, points), points)
    for setting in model_fit.LOOP_SETTINGS:
        # the 10 MHz reference sits 0.004 dB under the band, which moves the
        # corner by about 0.1%
        assert loop["corner_hz"][setting] == pytest.approx(corners[setting], rel=2e-3)
        assert loop["transfer"][setting] == pytest.approx(transfers[setting], rel=1e-3)


def test_a_loop_that_never_falls_3_db_fails():
    points = stage_points()
    responses = loop_responses({0: 370e3, 5: 320e3}, {0: 0.89, 5: 0.93}, points)
    responses[5] = (responses[5][0], np.full(responses[5][0].size, 3.0 + 0j))
    with pytest.raises(MeasureError):
        model_fit.offset_loop(responses, points)


# ------------------------------------------------------------------------------
# Attenuator
# ------------------------------------------------------------------------------

PINS = {"vin_dc": 0.79, "rin": 73e3, "cin": 0.62e-12}


def divider_point(series, shunt, pins=PINS):
    """vin, vgate, vdrop and iin of a divider into the stage-1 gates, 1 V across the gates.

    shunt None is the open shunt of att low.
    """
    gate = 1 / pins["rin"] + 2j * math.pi * model_fit.REFERENCE_HZ * pins["cin"]
    current = 0.5 * gate + (0 if shunt is None else 1 / shunt)
    drop = 2 * series * current
    return {"vin": 1 + drop, "vgate": 1 + 0j, "vdrop": drop, "iin": current}


def test_attenuator_fit_recovers_the_divider():
    series, shunt, bypass = 199.0, 131.0, 9.9
    through = 1 / (1 / series + 1 / bypass)
    high, low = divider_point(series, shunt), divider_point(through, None)
    fit = model_fit.attenuator(low, high, PINS)
    assert fit["rs"] == pytest.approx(series)
    assert fit["rsh"] == pytest.approx(shunt)
    assert fit["rby"] == pytest.approx(bypass)
    assert fit["loss_high_db"] == pytest.approx(20 * math.log10(abs(high["vin"])))
    assert 0 < fit["loss_low_db"] < 0.01


def test_unloaded_divider_loses_12_db():
    # rsh / (rsh + 2 rs) = 0.2512 with the gates' load taken away
    pins = {"vin_dc": 0.79, "rin": 1e15, "cin": 0.0}
    fit = model_fit.attenuator(divider_point(10.0, None, pins), divider_point(200.0, 134.3, pins), pins)
    assert fit["loss_high_db"] == pytest.approx(12.0, abs=0.01)
    assert fit["rsh"] == pytest.approx(134.3)


def test_an_attenuator_that_is_no_divider_fails():
    series, shunt = 199.0, 131.0
    high = divider_point(series, shunt)
    with pytest.raises(MeasureError):
        # the bypass adds resistance instead of taking it away
        model_fit.attenuator(divider_point(250.0, None), high, PINS)
    with pytest.raises(MeasureError):
        # less loss than the series resistor gives into the gates with no shunt at all
        model_fit.attenuator(divider_point(9.0, None), dict(high, vgate=high["vin"]), PINS)


def test_one_point_records_parse_and_others_fail(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" frequency  h  h\n 1.0e+07  3.96e-01  4.19e-02\n")
    assert model_fit.read_point(path, ["h"])["h"] == pytest.approx(0.396 + 0.0419j)
    path.write_text(" frequency  h  h\n 1.0e+07  3.96e-01  4.19e-02\n 2.0e+07  3.9e-01  4.1e-02\n")
    with pytest.raises(MeasureError):
        model_fit.read_point(path, ["h"])
    path.write_text(" frequency  h  h\n 1.0e+07  3.96e-01  nan\n")
    with pytest.raises(MeasureError):
        model_fit.read_point(path, ["h"])
    with pytest.raises(MeasureError):
        model_fit.read_point(tmp_path / "no_such_point.txt", ["h"])


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def test_square_law_pair_known_answer():
    # u - u^3 / 8 driven at 0.1 gives HD3 = 0.1^2 / 32
    first, hd3 = model_fit.law_harmonics(0.1, 0.0)
    assert first == pytest.approx(0.1, rel=1e-3)
    assert hd3 == pytest.approx(20 * math.log10(0.01 / 32), abs=0.02)
    assert model_fit.square_law(np.array([-3.0, 3.0])) == pytest.approx([-1.0, 1.0])


def test_degeneration_divides_hd3_at_the_same_current():
    # at a current of a tenth of the limit, HD3 = 0.1^2 / (32 (1 + gm / 2G))
    gm, conductance, limit = 20e-3, 10e-3, 2e-3
    hd3 = 20 * math.log10(0.01 / 64)
    assert model_fit.fit_limit(0.1 * limit, hd3, gm, conductance) == pytest.approx(limit, rel=0.01)
    # HD3 goes as the square of the current over the limit
    louder = hd3 + 20 * math.log10(4)
    assert model_fit.fit_limit(0.1 * limit, louder, gm, conductance) == pytest.approx(limit / 2, rel=0.02)


def test_limit_round_trip_at_a_large_swing():
    gm, conductance, limit, drive = 74e-3, 95e-3, 8e-3, 0.9
    first, hd3 = model_fit.law_harmonics(drive, gm / (2 * conductance))
    assert model_fit.fit_limit(first * limit, hd3, gm, conductance) == pytest.approx(limit, rel=1e-6)


def test_stage_and_output_limits_take_their_own_loads():
    stage = {"gm": 20e-3, "rl": 250.0, "g": [4e-3, 6e-3]}
    hd3 = 20 * math.log10(0.01 / 64)
    assert model_fit.stage_limit(stage, 2 * 250.0 * 0.2e-3, hd3) == pytest.approx(2e-3, rel=0.01)
    output = {"gmo": 20e-3, "go": 10e-3, "ro": 50.0}
    assert model_fit.output_limit(output, 50.0, 2 * 25.0 * 0.2e-3, hd3) == pytest.approx(2e-3, rel=0.01)


@pytest.mark.parametrize("current, hd3", [(1e-3, -5.0), (1e-3, math.nan), (0.0, -60.0), (-1e-3, -60.0)])
def test_a_limit_that_cannot_be_fitted_fails(current, hd3):
    with pytest.raises(MeasureError):
        model_fit.fit_limit(current, hd3, 20e-3, 10e-3)


def test_a_short_or_missing_block_record_fails():
    with pytest.raises(MeasureError, match="block_hd3_short.txt"):
        model_bench.hd3_record(CASES / "block_hd3_short.txt")
    with pytest.raises(MeasureError):
        model_bench.hd3_record(CASES / "no_such_record.txt")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_garbled_or_short_sweeps_fail():
    with pytest.raises(MeasureError):
        model_fit.read_complex(CASES / "setting_garbled.txt", ["vin", "vsrc"])
    with pytest.raises(MeasureError):
        model_fit.read_complex(CASES / "setting_one_point.txt", ["vin"])
    with pytest.raises(MeasureError):
        model_fit.read_complex(CASES / "no_such_file.txt", ["vin"])


def test_a_missing_model_figure_fails(tmp_path):
    (tmp_path / "command.log").write_text((CASES / "command_missing_noise.log").read_text())
    with pytest.raises(MeasureError, match="noise_top_transistors_nv"):
        model_sweep.bench_figures(tmp_path)


def test_channel_lines_leave_the_cells_to_the_netlist():
    lines = model_bench.channel_lines()
    assert ".include" not in lines.lower()
    assert ".subckt pga_channel" in lines
    assert lines.rstrip().endswith("pga_channel")


def test_model_pins_follow_the_channel_order():
    channel = next(line for line in model_bench.channel_lines().splitlines()
                   if line.startswith(".subckt pga_channel")).split()[2:]
    placed = model_bench.model_lines("", "pga_channel.osdi").splitlines()[-1].split()[1:-1]
    module = (ROOT / "model" / "pga_channel.va").read_text()
    ports = module.split("module pga_channel_model(")[1].split(")")[0]
    ports = [name.strip() for name in ports.split(",")]

    # the model has no ibias pin, and the benches tie vss to node 0
    assert ports == [name for name in channel if name != "ibias"]
    assert placed == ["0" if name == "vss" else name for name in ports]
    assert ports.index("att") == ports.index("code3") + 1
    assert ports.index("dcoc") == ports.index("att") + 1


# ------------------------------------------------------------------------------
# Image rejection
# ------------------------------------------------------------------------------

def test_one_percent_gain_error_gives_46_db():
    assert image.image_rejection_db(1.01, 0.0) == pytest.approx(46.06, abs=0.01)
    assert image.image_rejection_db(0.99, 0.0) == pytest.approx(46.0, abs=0.1)


def test_one_degree_phase_error_gives_41_db():
    assert image.image_rejection_db(1.0, math.radians(1.0)) == pytest.approx(41.2, abs=0.05)


def test_matched_branches_have_no_finite_rejection():
    with pytest.raises(MeasureError):
        image.image_rejection_db(1.0, 0.0)


def test_bandwidth_error_on_a_single_pole():
    freq = np.logspace(5, 10, 401)
    corner = 600e6
    h = 10.0 / (1 + 1j * freq / corner)
    for at_hz in (10e6, 450e6):
        ratio = (1 + 1j * at_hz / corner) / (1 + 1j * at_hz / (corner * 1.02))
        expected = image.image_rejection_db(abs(ratio), math.atan2(ratio.imag, ratio.real))
        assert image.pair_rejection_db(freq, h, at_hz, 0.0, 0.02) == pytest.approx(expected, abs=0.05)


def test_gain_error_alone_is_flat_in_frequency():
    freq = np.logspace(5, 10, 401)
    h = 10.0 / (1 + 1j * freq / 600e6)
    low = image.pair_rejection_db(freq, h, 10e6, 20 * math.log10(1.01), 0.0)
    edge = image.pair_rejection_db(freq, h, 450e6, 20 * math.log10(1.01), 0.0)
    assert low == pytest.approx(46.06, abs=0.01)
    assert edge == pytest.approx(46.06, abs=0.01)


def test_worst_picks_the_lowest_in_either_order():
    assert image.worst({0: 40.0, 15: 35.0}) == (15, 35.0)
    assert image.worst({15: 35.0, 0: 40.0}) == (15, 35.0)
    assert image.worst({0: 35.0, 15: 40.0}) == (0, 35.0)
    with pytest.raises(MeasureError):
        image.worst({})


def test_difference_sigma_is_root_two_of_one_channel():
    samples = [1.0, 2.0, 3.0, 4.0]
    assert image.difference_sigma(samples) == pytest.approx(math.sqrt(2) * np.std(samples, ddof=1))
    with pytest.raises(MeasureError):
        image.difference_sigma([1.0, 2.0])
    with pytest.raises(MeasureError):
        image.difference_sigma([1.0, math.nan, 2.0])


def test_response_outside_the_data_fails():
    freq = np.logspace(5, 9, 50)
    with pytest.raises(MeasureError):
        image.response_at(freq, np.ones(50, dtype=complex), 2e9)


def test_gain_sigma_pairs_must_parse():
    assert model_sweep.parse_pairs("tt=0.094,ff_cold=0.117", "gain") == {"tt": 0.094, "ff_cold": 0.117}
    for text in ("", "tt", "tt=x", "tt=-1", "tt=nan"):
        with pytest.raises(MeasureError):
            model_sweep.parse_pairs(text, "gain")


def test_a_corner_without_a_record_takes_the_largest_in_either_order():
    for recorded in ({"tt": 0.09, "ff_cold": 0.12}, {"ff_cold": 0.12, "tt": 0.09}):
        values, sources = model_sweep.fill_corners(["tt", "ss_hot"], recorded, lambda value: value)
        assert values == {"tt": 0.09, "ss_hot": 0.12}
        assert sources == {"tt": "tt", "ss_hot": "ff_cold (largest)"}
    recorded = {"tt": [0.3, 0.2], "ff_cold": [0.1, 0.4]}
    values, _ = model_sweep.fill_corners(["ss_cold"], recorded, max)
    assert values == {"ss_cold": [0.1, 0.4]}
    with pytest.raises(MeasureError):
        model_sweep.fill_corners(["tt"], {}, max)


@pytest.mark.parametrize("arguments", [[], ["both"], ["gain", "hd3"]])
def test_model_bench_needs_one_mode(arguments):
    with pytest.raises(MeasureError, match="usage"):
        model_bench.measure(arguments)
