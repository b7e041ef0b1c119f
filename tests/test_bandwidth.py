import math

import numpy as np
import pytest

from measure.bandwidth import bandwidth, ratio

# 20 points a decade from 100 kHz to 1 GHz
FREQUENCY = np.logspace(5, 9, 81)
CORNER = 30e6


def one_pole(gain=1.0, corner=CORNER):
    return gain * np.abs(1 / (1 + 1j * FREQUENCY / corner))


def test_one_pole():
    assert bandwidth(FREQUENCY, one_pole()) == pytest.approx(CORNER, rel=0.01)


def test_two_coincident_poles():
    # |H| = 1 / (1 + (f/fp)^2) is 3 dB down at fp * sqrt(sqrt(2) - 1)
    pole = 100e6
    magnitude = np.abs(1 / (1 + 1j * FREQUENCY / pole) ** 2)
    expected = pole * math.sqrt(math.sqrt(2) - 1)
    assert bandwidth(FREQUENCY, magnitude) == pytest.approx(expected, rel=0.01)


def test_gain_does_not_matter():
    assert bandwidth(FREQUENCY, one_pole(gain=5)) == pytest.approx(CORNER, rel=0.01)
    assert bandwidth(FREQUENCY, one_pole(gain=0.2)) == pytest.approx(CORNER, rel=0.01)


def test_explicit_reference():
    # A reference of 5/sqrt(2) puts the level 6 dB below the gain of 5,
    # which a one-pole response reaches at sqrt(3) times its corner.
    result = bandwidth(FREQUENCY, one_pole(gain=5), reference=5 / math.sqrt(2))
    assert result == pytest.approx(CORNER * math.sqrt(3), rel=0.01)


def dip(frequency):
    return 1 - 0.6 * np.exp(-np.log(frequency / 10e6) ** 2 / 0.1)


def test_first_crossing_wins():
    # A dip at 10 MHz falls below the level long before the 200 MHz roll-off
    magnitude = one_pole(corner=200e6) * dip(FREQUENCY)
    dense = np.logspace(5, 9, 400001)
    reference = np.abs(1 / (1 + 1j * dense / 200e6)) * dip(dense)
    expected = dense[np.argmax(reference < 1 / math.sqrt(2))]
    assert expected < 10e6
    assert bandwidth(FREQUENCY, magnitude) == pytest.approx(expected, rel=0.01)


def test_no_crossing():
    with pytest.raises(ValueError, match="never falls"):
        bandwidth(FREQUENCY, one_pole(corner=10e9))


@pytest.mark.parametrize("frequency, magnitude, message", [
    ([], [], "empty"),
    ([1e6, 2e6], [1.0], "length"),
    ([1e6, 1e6, 2e6], [1.0, 1.0, 0.1], "increasing"),
    ([2e6, 1e6, 3e6], [1.0, 1.0, 0.1], "increasing"),
    ([0, 1e6, 2e6], [1.0, 1.0, 0.1], "positive"),
    ([1e6, 2e6, 3e6], [1.0, np.nan, 0.1], "NaN"),
    ([1e6, 2e6, np.inf], [1.0, 1.0, 0.1], "infinite"),
])
def test_bad_input(frequency, magnitude, message):
    with pytest.raises(ValueError, match=message):
        bandwidth(frequency, magnitude)


def test_ratio():
    assert ratio([20e6, 30e6, 25e6]) == pytest.approx(1.5)
    assert ratio([30e6, 25e6, 20e6]) == pytest.approx(1.5)
    assert ratio((2.0, 5.0)) == pytest.approx(2.5)


@pytest.mark.parametrize("values", [[], [30e6], [30e6, 0.0], [30e6, -1.0], [30e6, np.nan]])
def test_ratio_rejects(values):
    with pytest.raises(ValueError):
        ratio(values)
