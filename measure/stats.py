# ------------------------------------------------------------------------------
# measure/stats.py    sample sigma and its chi-square interval
# ------------------------------------------------------------------------------

import math

import numpy as np

from measure.core import MeasureError

GAMMA_TERMS       = 500
GAMMA_TOLERANCE   = 1e-15
TINY              = 1e-300
BRACKET_DOUBLINGS = 64
BISECTIONS        = 200


# ------------------------------------------------------------------------------
# Sample statistics
# ------------------------------------------------------------------------------

def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"sigma needs at least 2 values, {values.size} given")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values must be finite")
    return float(np.std(values, ddof=1))


def sigma_interval(sigma, count, level=0.90):
    """Two-sided interval of the true sigma from a sample sigma of count values."""
    if count < 2:
        raise MeasureError(f"an interval needs at least 2 samples, {count} given")
    if not 0 < level < 1:
        raise MeasureError(f"confidence level {level} is outside 0 to 1")
    freedom = count - 1
    tail = (1 - level) / 2
    low = sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom))
    return low, high


# ------------------------------------------------------------------------------
# Chi-square distribution
# ------------------------------------------------------------------------------

def lower_gamma_ratio(a, x):
    """Regularized lower incomplete gamma P(a, x)."""
    if a <= 0 or x < 0:
        raise MeasureError(f"P(a, x) needs a > 0 and x >= 0, got a={a}, x={x}")
    if x == 0:
        return 0.0
    if x < a + 1:
        return _gamma_series(a, x)
    return 1.0 - _gamma_fraction(a, x)


def _gamma_series(a, x):
    term = total = 1.0 / a
    for step in range(1, GAMMA_TERMS):
        term *= x / (a + step)
        total += term
        if abs(term) < abs(total) * GAMMA_TOLERANCE:
            return total * math.exp(-x + a * math.log(x) - math.lgamma(a))
    raise MeasureError(f"gamma series did not converge for a={a}, x={x}")


def _gamma_fraction(a, x):
    # Modified Lentz evaluation of the continued fraction of Q(a, x)
    b = x + 1.0 - a
    c = 1.0 / TINY
    d = 1.0 / b
    fraction = d
    for step in range(1, GAMMA_TERMS):
        an = -step * (step - a)
        b += 2.0
        d = an * d + b
        d = TINY if abs(d) < TINY else d
        c = b + an / c
        c = TINY if abs(c) < TINY else c
        d = 1.0 / d
        delta = d * c
        fraction *= delta
        if abs(delta - 1.0) < GAMMA_TOLERANCE:
            return fraction * math.exp(-x + a * math.log(x) - math.lgamma(a))
    raise MeasureError(f"gamma continued fraction did not converge for a={a}, x={x}")


def chi_square_cdf(x, freedom):
    if freedom < 1:
        raise MeasureError(f"degrees of freedom must be at least 1, got {freedom}")
    return lower_gamma_ratio(freedom / 2.0, x / 2.0) if x > 0 else 0.0


def chi_square_quantile(probability, freedom):
    if not 0 < probability < 1:
        raise MeasureError(f"probability {probability} is outside 0 to 1")

    # Bracket the quantile, then halve the bracket a fixed number of times
    low, high = 0.0, max(1.0, 2.0 * freedom)
    for _ in range(BRACKET_DOUBLINGS):
        if chi_square_cdf(high, freedom) >= probability:
            break
        low, high = high, 2.0 * high
    else:
        raise MeasureError(f"no bracket found for the {probability} quantile at {freedom} degrees")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if chi_square_cdf(middle, freedom) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
