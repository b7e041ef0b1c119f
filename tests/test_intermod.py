import math

import numpy as np
import pytest

from measure.intermod import dbv, intercept_dbv, tone_amplitudes, two_tone

F1, F2 = 1.0e6, 1.1e6
PERIOD = 10e-6
LOW, HIGH = 2 * F1 - F2, 2 * F2 - F1
FREQUENCIES = [F1, F2, LOW, HIGH]
KNOWN = [0.05, 0.048, 2e-4, 7e-5]


def uniform(length, step=1e-9):
    return np.linspace(0, length, int(round(length / step)) + 1)


def uneven(length, step=1e-9):
    # Steps vary by a factor of ten, as around ngspice breakpoints
    steps = step * (0.2 + 1.8 * np.random.default_rng(11).random(int(2 * length / step)))
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= length]


def tones(time, amplitudes=KNOWN, frequencies=FREQUENCIES):
    phases = (0.3, -1.2, 2.0, 0.7)
    return 1.15 + sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                      for amplitude, frequency, phase in zip(amplitudes, frequencies, phases))


def cubic(x, a1, a3):
    return a1 * x - a3 * x ** 3


# known amplitudes

@pytest.mark.parametrize("grid", [uniform, uneven])
def test_known_products(grid):
    time = grid(12e-6)
    found = tone_amplitudes(time, tones(time), FREQUENCIES, PERIOD)
    assert found == pytest.approx(KNOWN, rel=1e-6)


def test_empty_bin_stays_empty():
    time = uneven(12e-6)
    found = tone_amplitudes(time, tones(time), [0.8e6, 1.3e6, 2.1e6], PERIOD)
    assert np.all(found < 1e-9)


def test_exactly_one_period():
    time = uniform(PERIOD)
    assert tone_amplitudes(time, tones(time), FREQUENCIES, PERIOD) == pytest.approx(KNOWN, rel=1e-6)


def test_only_the_last_period_counts():
    time = uniform(12e-6)
    signal = tones(time) + 0.3 * np.exp(-time / 100e-9)
    assert tone_amplitudes(time, signal, FREQUENCIES, PERIOD) == pytest.approx(KNOWN, rel=1e-6)
    assert tone_amplitudes(time[:10001], signal[:10001], FREQUENCIES, PERIOD)[2] > 1.1 * KNOWN[2]


def test_two_tone_levels():
    time = uniform(12e-6)
    tone, im3 = two_tone(time, tones(time), F1, F2, PERIOD)
    assert tone == pytest.approx((dbv(0.05) + dbv(0.048)) / 2, abs=1e-6)
    assert im3 == pytest.approx(20 * math.log10(2e-4 / math.sqrt(2)), abs=1e-6)


# the textbook cubic

def test_cubic_intercept():
    a1, a3, amplitude = 2.8, 1.5, 0.02
    time = uneven(12e-6)
    drive = tones(time, [amplitude, amplitude], [F1, F2]) - 1.15
    output = cubic(drive, a1, a3)

    found = tone_amplitudes(time, output, FREQUENCIES, PERIOD)
    assert found[2:] == pytest.approx([0.75 * a3 * amplitude ** 3] * 2, rel=1e-6)
    assert found[:2] == pytest.approx([a1 * amplitude - 2.25 * a3 * amplitude ** 3] * 2, rel=1e-6)

    input_dbv, _ = two_tone(time, drive, F1, F2, PERIOD)
    output_dbv, im3_dbv = two_tone(time, output, F1, F2, PERIOD)
    textbook = dbv(math.sqrt(4 * a1 / (3 * a3)))
    assert intercept_dbv(input_dbv, output_dbv, im3_dbv) == pytest.approx(textbook, abs=0.01)


def test_intercept_arithmetic():
    assert intercept_dbv(-38.0, -29.0, -99.0) == pytest.approx(-3.0)
    assert dbv(math.sqrt(2)) == pytest.approx(0.0)


# refused records

def test_short_record():
    time = uniform(9.9e-6)
    with pytest.raises(ValueError, match="shorter than the period"):
        tone_amplitudes(time, tones(time), FREQUENCIES, PERIOD)


def test_not_a_number():
    time = uniform(12e-6)
    signal = tones(time)
    signal[5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tone_amplitudes(time, signal, FREQUENCIES, PERIOD)


def test_infinite_time():
    time = uniform(12e-6)
    signal = tones(time)
    time[-1] = np.inf
    with pytest.raises(ValueError, match="infinite"):
        tone_amplitudes(time, signal, FREQUENCIES, PERIOD)


@pytest.mark.parametrize("frequency", [1.05e6, 1.0e6 + 1.0])
def test_off_grid_frequency(frequency):
    time = uniform(12e-6)
    with pytest.raises(ValueError, match="not on the 100000 Hz grid"):
        tone_amplitudes(time, tones(time), [F1, frequency], PERIOD)


@pytest.mark.parametrize("frequencies, message", [([0.0, F1], "positive"), ([], "empty")])
def test_bad_frequencies(frequencies, message):
    time = uniform(12e-6)
    with pytest.raises(ValueError, match=message):
        tone_amplitudes(time, tones(time), frequencies, PERIOD)


def test_too_few_samples():
    time = uniform(12e-6, step=0.5e-6)
    with pytest.raises(ValueError, match="too few"):
        tone_amplitudes(time, tones(time), FREQUENCIES, PERIOD)


def test_bad_period():
    time = uniform(12e-6)
    with pytest.raises(ValueError, match="period must be positive"):
        tone_amplitudes(time, tones(time), FREQUENCIES, 0)


def test_no_level_for_zero():
    with pytest.raises(ValueError, match="dBV"):
        dbv(0.0)
