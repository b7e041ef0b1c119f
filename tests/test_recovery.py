import math

import numpy as np
import pytest

from measure.recovery import extremes, recovery_time

RELEASE = 500e-9
TAU = 7e-9
WINDOW = 100e-9
TIME = np.linspace(0, 1500e-9, 7501)


def overload(final, peak, sag=0.0, sag_tau=200e-9):
    """Output held at peak until the release, then back to final with TAU and an optional slow sag."""
    elapsed = np.clip(TIME - RELEASE, 0, None)
    fast = final + (peak - final) * np.exp(-elapsed / TAU)
    slow = sag * final * (elapsed / sag_tau) * np.exp(1 - elapsed / sag_tau)
    return np.where(TIME < RELEASE, peak, fast - slow)


@pytest.mark.parametrize("final, peak", [(0.15, 0.97), (-0.15, -0.97), (0.15, 0.5), (0.2, -0.6)])
def test_first_order(final, peak):
    expected = TAU * math.log(abs(peak - final) / (0.01 * abs(final)))
    assert recovery_time(TIME, overload(final, peak), RELEASE, 0.01, WINDOW) == pytest.approx(expected, rel=0.01)


def test_band_follows_final_value_not_step():
    # A step-relative band would give TAU ln(100) for both peaks
    small = recovery_time(TIME, overload(0.15, 0.3), RELEASE, 0.01, WINDOW)
    large = recovery_time(TIME, overload(0.15, 1.5), RELEASE, 0.01, WINDOW)
    assert large - small == pytest.approx(TAU * math.log(9), rel=0.01)


def test_tolerance():
    coarse = recovery_time(TIME, overload(0.15, 0.97), RELEASE, 0.01, WINDOW)
    fine = recovery_time(TIME, overload(0.15, 0.97), RELEASE, 0.005, WINDOW)
    assert fine - coarse == pytest.approx(TAU * math.log(2), rel=0.01)


def test_slow_sag_sets_the_time():
    # A 1.3% sag peaking 100 ns after the release leaves the 1% band for about 200 ns
    signal = overload(0.15, 0.97, sag=0.013, sag_tau=100e-9)
    result = recovery_time(TIME, signal, RELEASE, 0.01, WINDOW)
    dense = np.linspace(RELEASE, RELEASE + 900e-9, 900001)
    elapsed = dense - RELEASE
    error = np.abs(0.82 * np.exp(-elapsed / TAU) - 0.013 * 0.15 * (elapsed / 100e-9) * np.exp(1 - elapsed / 100e-9))
    last = elapsed[np.flatnonzero(error > 0.0015)[-1]]
    assert last > 150e-9
    assert result == pytest.approx(last, rel=0.01)


def test_already_inside():
    signal = np.full(TIME.size, 0.15)
    assert recovery_time(TIME, signal, RELEASE, 0.01, WINDOW) == 0.0


def test_never_recovers():
    signal = overload(0.15, 0.97) + 0.01 * np.sin(2 * np.pi * 20e6 * TIME)
    with pytest.raises(ValueError, match="does not stay"):
        recovery_time(TIME, signal, RELEASE, 0.01, WINDOW)


def test_zero_final():
    with pytest.raises(ValueError, match="zero"):
        recovery_time(TIME, overload(0.0, 0.97), RELEASE, 0.01, WINDOW)


@pytest.mark.parametrize("release", [-1e-9, 1500e-9, 2000e-9])
def test_release_outside_record(release):
    with pytest.raises(ValueError, match="outside"):
        recovery_time(TIME, overload(0.15, 0.97), release, 0.01, WINDOW)


@pytest.mark.parametrize("tolerance", [0, 1, -0.01, float("nan"), "one"])
def test_bad_tolerance(tolerance):
    with pytest.raises(ValueError, match="tolerance"):
        recovery_time(TIME, overload(0.15, 0.97), RELEASE, tolerance, WINDOW)


@pytest.mark.parametrize("window", [0, -1e-9, 1.1e-6])
def test_bad_window(window):
    with pytest.raises(ValueError, match="final_window"):
        recovery_time(TIME, overload(0.15, 0.97), RELEASE, 0.01, window)


def test_garbled_trace():
    signal = overload(0.15, 0.97)
    signal[3000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        recovery_time(TIME, signal, RELEASE, 0.01, WINDOW)
    with pytest.raises(ValueError, match="differ in length"):
        recovery_time(TIME, overload(0.15, 0.97)[:-1], RELEASE, 0.01, WINDOW)
    with pytest.raises(ValueError, match="increasing"):
        recovery_time(TIME[::-1], overload(0.15, 0.97), RELEASE, 0.01, WINDOW)


# Lowest and highest value in a window

@pytest.mark.parametrize("low_first", [True, False])
def test_extremes(low_first):
    signal = np.full(TIME.size, 1.15)
    dip, bump = (350e-9, 450e-9) if low_first else (450e-9, 350e-9)
    signal[np.argmin(np.abs(TIME - dip))] = 1.02
    signal[np.argmin(np.abs(TIME - bump))] = 1.19
    # Outside the window and ignored
    signal[np.argmin(np.abs(TIME - 250e-9))] = 0.5
    signal[np.argmin(np.abs(TIME - 550e-9))] = 1.7
    assert extremes(TIME, signal, 300e-9, 500e-9) == pytest.approx((1.02, 1.19))


def test_extremes_interpolates_window_ends():
    signal = TIME / TIME[-1]
    low, high = extremes(TIME, signal, 300.1e-9, 499.9e-9)
    assert low == pytest.approx(300.1e-9 / TIME[-1])
    assert high == pytest.approx(499.9e-9 / TIME[-1])


@pytest.mark.parametrize("start, end", [(500e-9, 300e-9), (-1e-9, 300e-9), (300e-9, 2e-6)])
def test_extremes_bad_window(start, end):
    with pytest.raises(ValueError, match="window"):
        extremes(TIME, np.zeros(TIME.size), start, end)
