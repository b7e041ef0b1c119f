"""Tone levels and the third-order intercept of a two-tone transient."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from measure.io import scalar, trace, vector

# Uniform samples in the analysis window after resampling
MINIMUM_POINTS = 4096
MAXIMUM_POINTS = 1 << 20

# Largest distance from the 1/period grid, in bins, that still counts as on it
GRID_TOLERANCE = 1e-6


def tone_amplitudes(time, signal, frequencies, period):
    """Return the peak amplitude of each frequency over the last `period` seconds of the record.

    The window is resampled onto a uniform grid and analysed with a coherent DFT, so a frequency
    that is a whole multiple of 1/period falls on its own bin and nothing leaks into the others.
    """
    time, signal = trace(time, signal, "time", "signal")
    period = scalar(period, "period")
    if period <= 0:
        raise ValueError(f"period must be positive, got {period!r}")
    frequencies = vector(frequencies, "frequencies")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")

    # Bins on the 1/period grid
    cycles = frequencies * period
    bins = np.round(cycles).astype(int)
    off = np.flatnonzero(np.abs(cycles - bins) > GRID_TOLERANCE)
    if off.size:
        frequency = frequencies[off[0]]
        raise ValueError(
            f"{frequency:g} Hz is not on the {1 / period:g} Hz grid of a {period:g} s window "
            f"({cycles[off[0]]:.6f} cycles in the window); every frequency must be a whole multiple of 1/period")

    # Analysis window
    # The small allowance keeps a record of exactly one period from being refused for
    # floating-point error in its span.
    span = time[-1] - time[0]
    if span < period * (1 - 1e-9):
        raise ValueError(f"record spans {span:g} s, shorter than the period of {period:g} s")
    stop = time[-1]
    begin = max(stop - period, time[0])
    inside = np.flatnonzero((time >= begin) & (time <= stop))
    highest = int(bins.max())
    if inside.size < 2 * highest + 1:
        raise ValueError(
            f"{inside.size} samples in the window are too few to resolve {frequencies.max():g} Hz, "
            f"at least {2 * highest + 1} are needed")

    # Resampling
    # A cubic spline is used, as in the THD extractor, because linear interpolation across
    # coarse simulator steps adds spurious tones of its own.
    first = max(inside[0] - 2, 0)
    last = min(inside[-1] + 2, time.size - 1)
    count = int(min(max(inside.size, MINIMUM_POINTS, 4 * highest), MAXIMUM_POINTS))
    grid = begin + period * np.arange(count) / count
    samples = CubicSpline(time[first:last + 1], signal[first:last + 1])(grid)

    spectrum = np.fft.rfft(samples)
    return 2 * np.abs(spectrum[bins]) / count


def dbv(amplitude):
    """Level of one tone of this peak amplitude: 20 log10 of its rms in volts."""
    amplitude = scalar(amplitude, "amplitude")
    if amplitude <= 0:
        raise ValueError(f"amplitude must be positive to have a level in dBV, got {amplitude!r}")
    return 20 * math.log10(amplitude / math.sqrt(2))


def two_tone(time, signal, first, second, period):
    """Levels in dBV of the two tones (their mean) and of the larger third-order product."""
    first, second = scalar(first, "first"), scalar(second, "second")
    products = (2 * first - second, 2 * second - first)
    if min(products) <= 0:
        raise ValueError(f"tones at {first:g} and {second:g} Hz put a third-order product at or below 0 Hz")
    amplitudes = tone_amplitudes(time, signal, [first, second, *products], period)
    tone = (dbv(amplitudes[0]) + dbv(amplitudes[1])) / 2
    return tone, dbv(max(amplitudes[2], amplitudes[3]))


def intercept_dbv(input_tone_dbv, output_tone_dbv, output_im3_dbv):
    """Input-referred third-order intercept in dBV; add the gain for the output intercept."""
    input_tone_dbv = scalar(input_tone_dbv, "input_tone_dbv")
    output_tone_dbv = scalar(output_tone_dbv, "output_tone_dbv")
    output_im3_dbv = scalar(output_im3_dbv, "output_im3_dbv")
    return input_tone_dbv + (output_tone_dbv - output_im3_dbv) / 2
