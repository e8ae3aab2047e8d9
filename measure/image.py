# ------------------------------------------------------------------------------
# measure/image.py    I/Q image rejection from channel mismatch
# ------------------------------------------------------------------------------

import math

import numpy as np

from measure.core import MeasureError


def image_rejection_db(amplitude_ratio, phase_rad):
    """Image rejection of a quadrature pair whose branches differ by a gain ratio and a phase."""
    if not (amplitude_ratio > 0 and math.isfinite(amplitude_ratio) and math.isfinite(phase_rad)):
        raise MeasureError(f"amplitude ratio {amplitude_ratio} or phase {phase_rad} is not usable")
    cross = 2.0 * amplitude_ratio * math.cos(phase_rad)
    wanted = 1.0 + cross + amplitude_ratio ** 2
    image = 1.0 - cross + amplitude_ratio ** 2
    if image <= 0:
        raise MeasureError("branches match exactly: the image rejection is unbounded")
    return 10.0 * math.log10(wanted / image)


def response_at(freq, h, at_hz):
    """Complex response at one frequency, interpolated in log frequency (dB and unwrapped phase)."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape or freq.size < 2:
        raise MeasureError("frequency and response must be equal-length 1-D records")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and increasing")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    if np.any(h == 0):
        raise MeasureError("response is exactly zero at some frequency")
    log_freq = np.log10(freq)
    level = np.interp(math.log10(at_hz), log_freq, 20.0 * np.log10(np.abs(h)))
    phase = np.interp(math.log10(at_hz), log_freq, np.unwrap(np.angle(h)))
    return 10.0 ** (level / 20.0) * complex(math.cos(phase), math.sin(phase))


def pair_rejection_db(freq, h, at_hz, gain_error_db, bandwidth_error):
    """Image rejection at at_hz between a channel and a copy that has more gain and bandwidth.

    The copy's response is the channel's own at at_hz / (1 + bandwidth_error),
    scaled by gain_error_db, so every pole moves together.
    """
    if bandwidth_error <= -1:
        raise MeasureError(f"bandwidth error {bandwidth_error} leaves no bandwidth")
    reference = response_at(freq, h, at_hz)
    other = 10.0 ** (gain_error_db / 20.0) * response_at(freq, h, at_hz / (1.0 + bandwidth_error))
    ratio = other / reference
    return image_rejection_db(abs(ratio), math.atan2(ratio.imag, ratio.real))


def worst(values):
    """Lowest rejection and the key it belongs to."""
    if not values:
        raise MeasureError("no image rejection values")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def difference_sigma(samples):
    """Sigma of the difference of two independent channels, from one channel's samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 3 or not np.all(np.isfinite(samples)):
        raise MeasureError(f"{samples.size} finite samples, at least 3 needed")
    return math.sqrt(2.0) * float(np.std(samples, ddof=1))
