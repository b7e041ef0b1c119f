"""-3 dB bandwidth of an AC magnitude response."""

import math

import numpy as np

from measure.io import scalar, trace, vector


def bandwidth(frequency, magnitude, reference=None):
    """Return the -3 dB frequency of a linear magnitude response.

    The reference level is the magnitude at the lowest frequency unless
    ``reference`` gives it as a linear level. The result is the first
    crossing below reference / sqrt(2), interpolated linearly in log
    frequency and dB between the two points that bracket it.
    """
    frequency, magnitude = trace(frequency, magnitude, "frequency", "magnitude")
    if frequency[0] <= 0:
        raise ValueError(f"frequency must be positive, got {frequency[0]!r}")
    if np.any(magnitude < 0):
        raise ValueError("magnitude must be a linear, non-negative level")

    if reference is None:
        reference = magnitude[0]
        if reference <= 0:
            raise ValueError("magnitude at the lowest frequency is zero, no reference level")
    else:
        reference = scalar(reference, "reference")
        if reference <= 0:
            raise ValueError(f"reference must be a positive linear level, got {reference!r}")
    level = reference / math.sqrt(2)

    # First point below the level
    if magnitude[0] < level:
        raise ValueError(
            f"response is already below the -3 dB level ({level:g}) "
            f"at the lowest frequency {frequency[0]:g} Hz")
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise ValueError(
            f"response never falls below the -3 dB level ({level:g}) "
            f"up to {frequency[-1]:g} Hz")
    upper = int(below[0])
    lower = upper - 1

    # Interpolation in log frequency and dB
    # A zero magnitude is floored so that its dB value stays finite and the
    # crossing is placed at the lower point.
    floor = np.finfo(float).tiny
    x0, x1 = np.log(frequency[lower]), np.log(frequency[upper])
    y0 = 20 * np.log10(max(magnitude[lower], floor))
    y1 = 20 * np.log10(max(magnitude[upper], floor))
    target = 20 * np.log10(level)
    return float(np.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def ratio(values):
    """Return the highest over the lowest of a sequence of positive values."""
    values = vector(values, "values")
    if values.size < 2:
        raise ValueError(f"at least 2 values are needed, got {values.size}")
    if np.any(values <= 0):
        raise ValueError("values must be positive")
    return float(values.max() / values.min())
