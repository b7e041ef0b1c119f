"""Harmonic distortion of a periodic transient waveform."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from measure.io import read_wrdata, scalar, trace

__all__ = ["thd", "harmonic_amplitudes", "read_wrdata"]

# Uniform samples after resampling
MINIMUM_POINTS = 512
MAXIMUM_POINTS = 16384
MAXIMUM_TOTAL = 1 << 22


def harmonic_amplitudes(time, signal, frequency, harmonics=9):
    """Return the peak amplitudes [a1, a2, ..., aN] of a periodic waveform.

    The last whole number of periods of the record is resampled onto a
    uniform grid and analysed with a coherent DFT, so every harmonic lands
    exactly on a bin and leakage is negligible. At least two whole periods
    are needed.
    """
    time, signal = trace(time, signal, "time", "signal")
    frequency = scalar(frequency, "frequency")
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 1:
        raise ValueError(f"harmonics must be a positive integer, got {harmonics!r}")

    # Analysis window
    # The small allowance keeps a record of exactly N periods from being
    # rounded down to N - 1 by floating-point error in the span.
    span = time[-1] - time[0]
    periods = math.floor(span * frequency * (1 + 1e-9))
    if periods < 2:
        raise ValueError(
            f"record spans {span * frequency:.3f} periods of {frequency:g} Hz, "
            "at least 2 whole periods are needed")
    stop = time[-1]
    begin = max(stop - periods / frequency, time[0])

    # Resampling
    # A cubic spline is used because linear interpolation of a sine adds
    # harmonics of its own at the 1e-4 level.
    inside = np.flatnonzero((time >= begin) & (time <= stop))
    if inside.size < periods * (2 * harmonics + 1):
        raise ValueError(
            f"{inside.size} samples in {periods} periods are too few to resolve "
            f"harmonic {harmonics}, at least {2 * harmonics + 1} per period are needed")
    first = max(inside[0] - 2, 0)
    last = min(inside[-1] + 2, time.size - 1)
    native = math.ceil(inside.size / periods)
    points = min(max(native, MINIMUM_POINTS), MAXIMUM_POINTS, MAXIMUM_TOTAL // periods)
    points = int(max(points, 8 * harmonics))
    count = periods * points
    grid = begin + (stop - begin) * np.arange(count) / count
    samples = CubicSpline(time[first:last + 1], signal[first:last + 1])(grid)
    samples = samples - samples.mean()

    # Coherent DFT, harmonic k at bin k * periods
    spectrum = np.fft.rfft(samples)
    bins = periods * np.arange(1, harmonics + 1)
    return 2 * np.abs(spectrum[bins]) / count


def thd(time, signal, frequency, harmonics=9):
    """Return the total harmonic distortion as an amplitude ratio.

    The result is sqrt(a2^2 + ... + aN^2) / a1, so 0.01 means 1 %.
    """
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise ValueError(f"harmonics must be an integer of at least 2, got {harmonics!r}")
    amplitudes = harmonic_amplitudes(time, signal, frequency, harmonics)

    # Missing fundamental
    peak = float(np.max(np.abs(np.asarray(signal, dtype=float))))
    if amplitudes[0] <= 1e-12 * peak:
        raise ValueError(f"no component at {float(frequency):g} Hz in the signal")

    return float(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])
