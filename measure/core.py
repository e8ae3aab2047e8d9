# ------------------------------------------------------------------------------
# measure/core.py    gain, bandwidth and distortion measurements
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

CODES              = 16
HALF_POWER_DB      = 10.0 * math.log10(2.0)
MIN_POINTS_PER_HD3 = 20
TONE_FLOOR         = 1e-9


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: empty file or blank header")
    names = lines[0].split()
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no vector names on the first line (wr_vecnames unset)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} column is not increasing")
    return names, data


def read_ac(path, vector="h"):
    names, data = read_wrdata(path)
    columns = [index for index, name in enumerate(names) if name == vector]
    if names[0] != "frequency":
        raise MeasureError(f"{path}: first column is '{names[0]}', not frequency")
    if len(columns) != 2 or columns[1] != columns[0] + 1:
        raise MeasureError(f"{path}: no complex vector '{vector}' (two adjacent columns)")
    return data[:, 0], data[:, columns[0]] + 1j * data[:, columns[1]]


def read_transient(path):
    names, data = read_wrdata(path)
    if names[0] != "time" or len(names) != 2:
        raise MeasureError(f"{path}: expected columns 'time' and one vector, found {names}")
    return data[:, 0], data[:, 1]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Gain and bandwidth
# ------------------------------------------------------------------------------

def magnitude_db(h):
    magnitude = np.abs(np.asarray(h))
    if np.any(magnitude == 0):
        raise MeasureError("response is exactly zero at some frequency")
    return 20.0 * np.log10(magnitude)


def gain_db(freq, h, at_hz):
    freq = np.asarray(freq, dtype=float)
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(math.log10(at_hz), np.log10(freq), magnitude_db(h)))


def upper_corner_hz(freq, h, reference_hz):
    return _corner_hz(freq, h, reference_hz, upward=True)


def lower_corner_hz(freq, h, reference_hz):
    return _corner_hz(freq, h, reference_hz, upward=False)


def _corner_hz(freq, h, reference_hz, upward):
    freq = np.asarray(freq, dtype=float)
    reference = gain_db(freq, h, reference_hz)
    target = reference - HALF_POWER_DB

    # Walk away from the reference, starting at the reference itself
    side = freq > reference_hz if upward else freq < reference_hz
    order = slice(None) if upward else slice(None, None, -1)
    log_freq = np.concatenate(([math.log10(reference_hz)], np.log10(freq[side])[order]))
    gain = np.concatenate(([reference], magnitude_db(np.asarray(h)[side])[order]))

    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        edge = "above" if upward else "below"
        raise MeasureError(f"gain never falls 3 dB {edge} {reference_hz:g} Hz within the data")

    # Interpolate the crossing in log frequency
    k = below[0]
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(10.0 ** (log_freq[k - 1] + fraction * (log_freq[k] - log_freq[k - 1])))


# ------------------------------------------------------------------------------
# Steps and worst values over codes
# ------------------------------------------------------------------------------

def gain_steps(gains):
    gains = np.asarray(gains, dtype=float)
    if gains.shape != (CODES,):
        raise MeasureError(f"{gains.size} gains given, {CODES} codes expected")
    steps = np.diff(gains)
    return steps, float(steps.min()), float(steps.max())


def smallest(values):
    return float(np.min(_finite(values)))


def largest(values):
    return float(np.max(_finite(values)))


def max_over_min(values):
    values = _finite(values)
    if np.min(values) <= 0:
        raise MeasureError("ratio needs positive values")
    return float(np.max(values) / np.min(values))


def _finite(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("values must be finite and not empty")
    return values


# ------------------------------------------------------------------------------
# Third harmonic
# ------------------------------------------------------------------------------

def third_harmonic(time, volts, tone_hz, cycles):
    first, third = harmonics(time, volts, tone_hz, cycles, (1, 3))
    if first == 0 or third == 0:
        raise MeasureError("fundamental or third harmonic is exactly zero")
    return 20.0 * math.log10(third / first), first


def tone_amplitude(time, volts, tone_hz, cycles):
    amplitude, = harmonics(time, volts, tone_hz, cycles, (1,))
    # A record with no tone leaves rounding noise in the bin, not an exact zero
    if amplitude <= TONE_FLOOR * np.max(np.abs(volts)):
        raise MeasureError(f"no tone at {tone_hz:g} Hz: its amplitude is zero to rounding")
    return amplitude


def harmonics(time, volts, tone_hz, cycles, orders):
    """Peak amplitudes of the tone's harmonics over whole cycles at the end of the record."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise MeasureError("time and voltage must be equal-length 1-D records")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if not 0 < tone_hz < math.inf or cycles < 1 or int(cycles) != cycles:
        raise MeasureError("tone must be positive and cycles a positive whole number")
    cycles = int(cycles)

    # Window of whole cycles at the end of the record
    span = cycles / tone_hz
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(f"record holds {(time[-1] - time[0]) * tone_hz:.3f} cycles, {cycles} asked for")
    start = max(start, time[0])

    first = np.searchsorted(time, start, side="right") - 1
    step_max = np.max(np.diff(time[first:]))
    step_limit = 1.0 / (3.0 * tone_hz * MIN_POINTS_PER_HD3)
    if step_max > step_limit * (1.0 + 1e-9):
        raise MeasureError(f"time step {step_max:.3g} s is coarser than {step_limit:.3g} s "
                           f"({MIN_POINTS_PER_HD3} points per third-harmonic cycle)")

    # Resample onto a uniform grid that excludes the end point, so the window is periodic
    count = max(time.size - first - 1, cycles * 3 * MIN_POINTS_PER_HD3)
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, volts)

    phase = 2.0 * np.pi * cycles * np.arange(count) / count
    return [float(2.0 / count * abs(np.sum(samples * np.exp(-1j * order * phase)))) for order in orders]
