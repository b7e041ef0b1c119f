"""Recovery of an amplifier's output after an overload."""

import numpy as np

from measure.io import scalar, trace
from measure.settling import final_value, last_entry

# A final value below this fraction of full scale leaves no band to measure against
MINIMUM_FINAL = 1e-6


def recovery_time(time, signal, release, tolerance, final_window):
    """Return the time from ``release`` until the signal stays within tolerance of its final value.

    Unlike a settling time, the band is +-tolerance * |final| and does not depend on how far the
    overload drove the signal. The final value is the time-weighted mean over the last
    ``final_window`` seconds of the record, which must begin after the signal has entered the band.
    """
    time, signal = trace(time, signal, "time", "signal")
    release = scalar(release, "release")
    if not time[0] <= release < time[-1]:
        raise ValueError(
            f"release {release:g} s is outside the record ({time[0]:g} s to {time[-1]:g} s)")
    tolerance = scalar(tolerance, "tolerance")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance must lie between 0 and 1, got {tolerance!r}")
    final_window = scalar(final_window, "final_window")
    if not 0 < final_window <= time[-1] - release:
        raise ValueError(
            f"final_window must be positive and at most {time[-1] - release:g} s "
            f"(the record after release), got {final_window!r}")

    final = final_value(time, signal, final_window)
    full_scale = float(np.max(np.abs(signal)))
    if abs(final) <= MINIMUM_FINAL * full_scale:
        raise ValueError(f"final value {final:g} is zero or negligible against full scale {full_scale:g}")
    band = tolerance * abs(final)

    return last_entry(time, signal, release, final, band, time[-1] - final_window)


def extremes(time, signal, start, end):
    """Return the lowest and highest value of the signal from ``start`` to ``end``, ends included."""
    time, signal = trace(time, signal, "time", "signal")
    start = scalar(start, "start")
    end = scalar(end, "end")
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(
            f"window {start:g} s to {end:g} s is not inside the record ({time[0]:g} s to {time[-1]:g} s)")
    inside = (time > start) & (time < end)
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return float(values.min()), float(values.max())
