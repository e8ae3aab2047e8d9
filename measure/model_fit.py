# ------------------------------------------------------------------------------
# measure/model_fit.py    model parameters from block simulations
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from measure.core import MeasureError, gain_db, lower_corner_hz, read_wrdata, upper_corner_hz

BOLTZMANN     = 1.380649e-23
KELVIN        = 273.15
SETTINGS      = 6
LOOP_SETTINGS = (0, 5)      # stage-1 settings of loop.sp
REFERENCE_HZ  = 10e6
DC_BLOCK_F    = 50e-12      # cbp and cbn of block.sp, which carry the input current
CYCLE_POINTS  = 256         # one tone cycle of the static pair
BISECTIONS    = 60


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_complex(path, names):
    """Complex vectors at the middle frequency of a three-point sweep."""
    header, data = read_wrdata(path)
    if header[0] != "frequency" or data.shape[0] != 3:
        raise MeasureError(f"{path}: expected a three-point frequency sweep")
    values = {}
    for name in names:
        columns = [index for index, found in enumerate(header) if found == name]
        if len(columns) != 2 or columns[1] != columns[0] + 1:
            raise MeasureError(f"{path}: no complex vector '{name}'")
        values[name] = complex(data[1, columns[0]], data[1, columns[1]])
    return values


def read_point(path, names):
    """Complex vectors of a one-point ac analysis, which read_wrdata does not take."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) != 2 or not lines[0] or lines[0][0] != "frequency" or len(lines[1]) != len(lines[0]):
        raise MeasureError(f"{path}: expected one frequency point under its vector names")
    try:
        row = [float(field) for field in lines[1]]
    except ValueError:
        raise MeasureError(f"{path}: non-numeric field") from None
    if not all(math.isfinite(value) for value in row):
        raise MeasureError(f"{path}: non-finite value")
    header, values = lines[0], {}
    for name in names:
        columns = [index for index, found in enumerate(header) if found == name]
        if len(columns) != 2 or columns[1] != columns[0] + 1:
            raise MeasureError(f"{path}: no complex vector '{name}'")
        values[name] = complex(row[columns[0]], row[columns[1]])
    return values


def read_real(path, names, row=-1):
    header, data = read_wrdata(path)
    values = {}
    for name in names:
        columns = [index for index, found in enumerate(header) if found == name]
        if len(columns) != 1:
            raise MeasureError(f"{path}: no real vector '{name}'")
        values[name] = float(data[row, columns[0]])
    return values


def read_noise(path):
    """Output noise density at the middle frequency, V/rtHz."""
    return read_real(path, ["onoise_spectrum"], row=1)["onoise_spectrum"]


# ------------------------------------------------------------------------------
# Degenerated pair
# ------------------------------------------------------------------------------

def degenerated(gm, conductance):
    """Transconductance of a pair whose sources are joined by 1/conductance."""
    return gm / (1.0 + gm / (2.0 * conductance))


def array_conductance(point, load):
    """Conductance between the sources, tails included, from the current in the load."""
    current = -point["vout"] / (2.0 * load)
    conductance = (current / point["vsrc"]).real
    if not conductance > 0:
        raise MeasureError(f"array conductance {conductance:.4g} S is not positive")
    return conductance


def fit_pair(conductances, gains):
    """gm and load of the stage from its gain at each setting.

    1/A = 1/(gm R) + 1/(2 G R) is a straight line in 1/G, so its intercept and
    slope give R and gm, with the pair's output and body conductance folded in.
    """
    conductances = np.asarray(conductances, dtype=float)
    inverse = 1.0 / np.abs(np.asarray(gains))
    if conductances.size < 2 or np.unique(conductances).size != conductances.size:
        raise MeasureError("the fit needs settings of different array conductance")
    slope, intercept = np.polyfit(1.0 / conductances, inverse, 1)
    if not (slope > 0 and intercept > 0):
        raise MeasureError(f"gain against array conductance does not fit a degenerated pair "
                           f"(slope {slope:.4g}, intercept {intercept:.4g})")
    load = 1.0 / (2.0 * slope)
    return 2.0 * slope / intercept, load


def segments(conductances):
    """Conductance of each segment from the cumulative values of settings 0 to 5."""
    conductances = np.asarray(conductances, dtype=float)
    steps = np.diff(conductances, prepend=0.0)
    if np.any(steps < 0):
        raise MeasureError(f"array conductance falls from one setting to the next: {conductances}")
    return steps


def excess_noise(density, gm, conductance, load, temp_c):
    """Noise factor of the pair that makes the stage's equation meet its simulated density."""
    kt4 = 4.0 * BOLTZMANN * (temp_c + KELVIN)
    transconductance = degenerated(gm, conductance)
    rest = kt4 * (1.0 / conductance + 2.0 / (transconductance ** 2 * load))
    gamma = (density ** 2 - rest) * gm / (2.0 * kt4)
    if gamma <= 0:
        raise MeasureError(f"simulated density {density:.4g} V/rtHz lies below the array and load terms")
    return gamma


def pole_capacitance(freq, response, load):
    """Load capacitance whose single pole gives the measured -3 dB frequency."""
    corner = upper_corner_hz(freq, response, REFERENCE_HZ)
    return 1.0 / (2.0 * math.pi * load * corner), corner


def load_resistance(idle, vdd):
    """The load resistor, from its drop and half the stage's supply current."""
    if not (idle["idd"] > 0 and vdd > idle["vout"]):
        raise MeasureError(f"stage idles at {idle['idd']:.4g} A with its output at {idle['vout']:.4g} V")
    return (vdd - idle["vout"]) / (idle["idd"] / 2.0)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def square_law(drive):
    """Current a side over the limit, at drive gm vd / (2 ilim); one side is off beyond root 2."""
    drive = np.clip(drive, -math.sqrt(2.0), math.sqrt(2.0))
    return drive * np.sqrt(1.0 - drive * drive / 4.0)


def degenerated_law(drive, factor):
    """square_law of a pair inside its degeneration, whose drive is x + factor * square_law(x).

    factor is gm / 2G. x lies between 0 and the drive, so bisection finds it.
    """
    drive = np.asarray(drive, dtype=float)
    low, high = np.minimum(drive, 0.0), np.maximum(drive, 0.0)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2.0
        above = middle + factor * square_law(middle) > drive
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return square_law((low + high) / 2.0)


def law_harmonics(amplitude, factor):
    """Fundamental (over the limit) and HD3 in dBc of degenerated_law driven by a sine."""
    phase = 2.0 * np.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    spectrum = np.fft.rfft(degenerated_law(amplitude * np.sin(phase), factor)) * 2.0 / CYCLE_POINTS
    first, third = abs(spectrum[1]), abs(spectrum[3])
    return first, 20.0 * math.log10(max(third, 1e-300) / first)


def fit_limit(current, hd3_db, gm, conductance):
    """Limit current of a degenerated square-law pair from its HD3 at a current a side.

    HD3 depends only on the drive and gm / 2G, and rises with the drive, so the
    drive that gives the block's HD3 is found first and the limit then follows
    from the current.
    """
    if not (current > 0 and math.isfinite(hd3_db)):
        raise MeasureError(f"signal current {current:.4g} A and HD3 {hd3_db:.4g} dBc cannot be fitted")
    factor = gm / (2.0 * conductance)
    low, high = math.log(1e-4), math.log(1e3)
    if not law_harmonics(math.exp(low), factor)[1] < hd3_db < law_harmonics(math.exp(high), factor)[1]:
        raise MeasureError(f"HD3 {hd3_db:.4g} dBc lies outside what a square-law pair can give")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2.0
        if law_harmonics(math.exp(middle), factor)[1] > hd3_db:
            high = middle
        else:
            low = middle
    first, _ = law_harmonics(math.exp((low + high) / 2.0), factor)
    return current / first


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def gain_stage(settings, idle, vdd, sweep, noise_density, temp_c):
    """Parameters of one gain stage.

    settings: one dict a setting with complex vin, vsrc, vout and vnext.
    """
    if len(settings) != SETTINGS:
        raise MeasureError(f"{len(settings)} settings given, {SETTINGS} expected")
    resistor = load_resistance(idle, vdd)
    gains = [point["vout"] / point["vin"] for point in settings]
    conductances = [array_conductance(point, resistor) for point in settings]
    gm, load = fit_pair(conductances, gains)
    capacitance, corner = pole_capacitance(*sweep, load)
    top = settings[-1]
    return {
        "gm": gm,
        "rl": load,
        "cl": capacitance,
        "g": list(segments(conductances)),
        "gamma": excess_noise(noise_density / abs(gains[-1]), gm, conductances[-1], load, temp_c),
        "k": (top["vnext"] / top["vout"]).real,
        "corner_hz": corner,
        "load_resistor": resistor,
    }


def output_stage(point, open_impedance, load_ohm, noise_density, idle):
    """Parameters of the output stage, loaded by load_ohm a side."""
    back = 1.0 / (1.0 / open_impedance).real
    loaded = 1.0 / (1.0 / back + 1.0 / load_ohm)
    gain = abs(point["vout"] / point["vin"])
    conductance = array_conductance(point, loaded)
    transconductance = gain / loaded
    if not transconductance < 2.0 * conductance:
        raise MeasureError("output stage gain exceeds what its degeneration allows")
    gm = transconductance / (1.0 - transconductance / (2.0 * conductance))

    # The pole lies far above the band, so its capacitance is read off the pins
    capacitance = (1.0 / open_impedance).imag / (2.0 * math.pi * REFERENCE_HZ)
    if capacitance < 0:
        raise MeasureError("output stage pins look inductive at 10 MHz")
    return {
        "gmo": gm,
        "go": conductance,
        "ro": back,
        "co": capacitance,
        "vout_dc": idle["vout"],
        "svo": (noise_density / gain) ** 2,
    }


def stage_limit(stage, amplitude, hd3_db):
    """Limit current of a gain stage at the top setting, from its HD3 at a peak output."""
    return fit_limit(amplitude / (2.0 * stage["rl"]), hd3_db, stage["gm"], float(np.sum(stage["g"])))


def output_limit(output, load_ohm, amplitude, hd3_db):
    """Limit current of the output stage, from its HD3 at a peak output across load_ohm a side."""
    loaded = 1.0 / (1.0 / output["ro"] + 1.0 / load_ohm)
    return fit_limit(amplitude / (2.0 * loaded), hd3_db, output["gmo"], output["go"])


def input_pins(point, idle):
    """Resistance and capacitance of each stage-1 input pin, and its dc level."""
    current = point["vblock"] * 2j * math.pi * REFERENCE_HZ * DC_BLOCK_F
    admittance = 2.0 * current / point["vin"]
    if admittance.real <= 0:
        raise MeasureError("stage-1 input conductance is not positive")
    return {
        "vin_dc": idle["v(inp)"],
        "rin": 1.0 / admittance.real,
        "cin": max(admittance.imag, 0.0) / (2.0 * math.pi * REFERENCE_HZ),
    }


def offset_loop(responses, settings):
    """Lower corner and 10 MHz transfer of stage 1 with the offset loop running.

    responses: (freq, h) of stage 1's output over its input at each of
    LOOP_SETTINGS with dcoc high. settings: the block's points with dcoc low,
    one a setting. The transfer is the gain at 10 MHz with the loop running
    over that with it held off.
    """
    corners, transfers = {}, {}
    for setting in LOOP_SETTINGS:
        freq, response = responses[setting]
        point = settings[setting]
        corners[setting] = lower_corner_hz(freq, response, REFERENCE_HZ)
        held = 20.0 * math.log10(abs(point["vout"] / point["vin"]))
        transfers[setting] = 10.0 ** ((gain_db(freq, response, REFERENCE_HZ) - held) / 20.0)
    return {"corner_hz": corners, "transfer": transfers}


# ------------------------------------------------------------------------------
# Attenuator
# ------------------------------------------------------------------------------

def loss_db(ratio):
    return -20.0 * math.log10(abs(ratio))


def attenuator(low, high, pins):
    """Series, shunt and bypass resistance of the input attenuator.

    low and high: complex vin, vgate and vdrop (differential) and iin (into one
    pin) in each state. The series resistor is the drop across it over its
    current with att high. The shunt is then the one that gives the block's
    loss into the stage-1 gates of the model: the block's Vin / Vgate is
    1 + rs Y + 2 rs / rsh, with Y each gate's admittance. With att low the drop
    gives the bypass in parallel with the series resistor.
    """
    series = (high["vdrop"] / (2.0 * high["iin"])).real
    ratio = abs(high["vgate"] / high["vin"])
    gate = 1.0 / pins["rin"] + 2j * math.pi * REFERENCE_HZ * pins["cin"]
    real_part = 1.0 + series * gate.real
    square = 1.0 / ratio ** 2 - (series * gate.imag) ** 2
    if not (series > 0 and square > real_part ** 2):
        raise MeasureError(f"attenuator at att high ({series:.4g} ohm series, loss "
                           f"{loss_db(ratio):.4g} dB) is not a divider into the stage-1 gates")
    through = (low["vdrop"] / (2.0 * low["iin"])).real
    if not 0 < through < series:
        raise MeasureError(f"attenuator at att low has {through:.4g} ohm in series, "
                           f"against {series:.4g} ohm without the bypass")
    return {
        "rs": series,
        "rsh": 2.0 * series / (math.sqrt(square) - real_part),
        "rby": 1.0 / (1.0 / through - 1.0 / series),
        "loss_high_db": loss_db(ratio),
        "loss_low_db": loss_db(low["vgate"] / low["vin"]),
    }


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def card(name, divider, pins, stages, output, loop):
    """.model line for the Verilog-A module, one parameter a line."""
    values = {key: divider[key] for key in ("rs", "rsh", "rby")}
    values.update(pins)
    for number, stage in enumerate(stages, start=1):
        values[f"gm{number}"] = stage["gm"]
        values[f"rl{number}"] = stage["rl"]
        values[f"cl{number}"] = stage["cl"]
        values[f"gamma{number}"] = stage["gamma"]
        values[f"k{number}"] = stage["k"]
        values[f"ilim{number}"] = stage["ilim"]
        for segment, conductance in enumerate(stage["g"]):
            values[f"g{number}_{segment}"] = conductance
    for key in ("gmo", "go", "ro", "co", "ilimo", "vout_dc", "svo"):
        values[key] = output[key]
    for setting in LOOP_SETTINGS:
        values[f"fdcoc_{setting}"] = loop["corner_hz"][setting]
        values[f"kdcoc_{setting}"] = loop["transfer"][setting]
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {key} is not finite")
    lines = [f".model {name} pga_channel_model"]
    lines += [f"+ {key:<8} = {value:.8g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"
