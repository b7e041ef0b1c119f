"""Settling time of a step response."""

import numpy as np

from measure.io import scalar, trace

# Steps below this fraction of full scale count as no step at all
MINIMUM_STEP = 1e-9

# Default share of the record after the step that the final value is averaged over
FINAL_SHARE = 0.05


def final_value(time, signal, final_window):
    """Return the time-weighted mean of the signal over the last ``final_window`` seconds."""
    window_start = time[-1] - final_window
    keep = time > window_start
    window_time = np.concatenate(([window_start], time[keep]))
    window_signal = np.concatenate(([np.interp(window_start, time, signal)], signal[keep]))
    area = np.sum(np.diff(window_time) * (window_signal[1:] + window_signal[:-1]) / 2)
    return float(area / final_window)


def settling_time(time, signal, start, tolerance=0.01, final_window=None):
    """Return the time from ``start`` until the signal stays within the band.

    The band is +-tolerance * |final - initial| around the final value. The
    initial value is the signal at ``start`` and the final value is the
    time-weighted mean over the last ``final_window`` seconds of the record
    (by default the last 5 % of the time after ``start``). The result is the
    last entry into the band, interpolated between samples.
    """
    time, signal = trace(time, signal, "time", "signal")
    start = scalar(start, "start")
    if not time[0] <= start < time[-1]:
        raise ValueError(
            f"start {start:g} s is outside the record ({time[0]:g} s to {time[-1]:g} s)")
    tolerance = scalar(tolerance, "tolerance")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance must lie between 0 and 1, got {tolerance!r}")
    end = time[-1]
    if final_window is None:
        final_window = FINAL_SHARE * (end - start)
    else:
        final_window = scalar(final_window, "final_window")
        if not 0 < final_window <= end - start:
            raise ValueError(
                f"final_window must be positive and at most {end - start:g} s "
                f"(the record after start), got {final_window!r}")

    # Initial and final values
    initial = float(np.interp(start, time, signal))
    window_start = end - final_window
    final = final_value(time, signal, final_window)

    step = abs(final - initial)
    full_scale = float(np.max(np.abs(signal)))
    if step == 0 or step < MINIMUM_STEP * full_scale:
        raise ValueError(
            f"step size {step:g} is zero or negligible against full scale {full_scale:g}")
    band = tolerance * step

    return last_entry(time, signal, start, final, band, window_start)


def last_entry(time, signal, start, final, band, window_start):
    """Return the time from ``start`` of the signal's last entry into final +- band, interpolated.

    The entry must come before ``window_start``, where the final value's window begins.
    """
    initial = float(np.interp(start, time, signal))
    after = time > start
    times = np.concatenate(([start], time[after]))
    error = np.concatenate(([initial], signal[after])) - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == times.size - 1 or times[last] >= window_start:
        raise ValueError(
            f"signal does not settle: it does not stay within +-{band:g} of {final:g} "
            f"before the end of the record at {time[-1]:g} s")

    # Band edge crossing between the last outside and first inside sample
    edge = band if error[last] > 0 else -band
    t0, t1 = times[last], times[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (edge - e0) * (t1 - t0) / (e1 - e0) - start)
