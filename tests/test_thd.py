import math
from pathlib import Path

import numpy as np
import pytest

from measure.thd import harmonic_amplitudes, read_wrdata, thd

CASES = Path(__file__).parent / "cases"
FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY
EXPECTED = math.sqrt(1e-6 + 4e-6) / 0.1


def tone(time):
    phase = 2 * np.pi * FREQUENCY * time
    return (0.9 + 0.1 * np.sin(phase + 0.3)
            + 1e-3 * np.sin(2 * phase + 1.1)
            + 2e-3 * np.cos(3 * phase - 0.4))


def uniform(periods, points=200):
    return np.linspace(0, periods * PERIOD, int(periods * points) + 1)


def test_known_distortion():
    time = uniform(5)
    assert thd(time, tone(time), FREQUENCY) == pytest.approx(EXPECTED, rel=0.01)


def test_pure_sine():
    time = uniform(4)
    assert thd(time, 0.2 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY) < 1e-5


def test_amplitudes():
    time = uniform(5)
    amplitudes = harmonic_amplitudes(time, tone(time), FREQUENCY, harmonics=4)
    assert amplitudes.shape == (4,)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[1] == pytest.approx(1e-3, rel=0.01)
    assert amplitudes[2] == pytest.approx(2e-3, rel=0.01)
    assert amplitudes[3] < 1e-6


def test_non_uniform_grid():
    # Steps vary by a factor of ten, as around ngspice breakpoints
    steps = PERIOD / 200 * (0.1 + 0.9 * np.random.default_rng(7).random(3000))
    time = np.concatenate(([0], np.cumsum(steps)))
    time = time[time <= 5.5 * PERIOD]
    uniform_time = uniform(5)
    result = thd(time, tone(time), FREQUENCY)
    assert result == pytest.approx(thd(uniform_time, tone(uniform_time), FREQUENCY), rel=1e-3)
    assert result == pytest.approx(EXPECTED, rel=0.01)


def test_startup_transient_dropped():
    # The record is 4.5 periods long and the transient dies out within the
    # leading half period, which lies outside the last 4 whole periods.
    time = uniform(4.5)
    signal = tone(time) + 0.3 * np.exp(-time / (0.02 * PERIOD))
    assert thd(time, signal, FREQUENCY) == pytest.approx(EXPECTED, rel=0.01)
    # The first 4 periods hold the transient and give a different answer
    assert thd(time[:801], signal[:801], FREQUENCY) > 2 * EXPECTED


@pytest.mark.parametrize("periods", [0.5, 1.9])
def test_too_few_periods(periods):
    time = uniform(periods)
    with pytest.raises(ValueError, match="period"):
        thd(time, tone(time), FREQUENCY)


def test_bad_input():
    time = uniform(3)
    signal = tone(time)
    with pytest.raises(ValueError):
        thd([], [], FREQUENCY)
    with pytest.raises(ValueError, match="length"):
        thd(time, signal[:-1], FREQUENCY)
    signal[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        thd(time, signal, FREQUENCY)


def test_read_wrdata():
    time, output = read_wrdata(CASES / "tone.dat", [0, 3])
    assert time.tolist() == [0, 1e-9, 2e-9, 3e-9]
    assert output[-1] == pytest.approx(0.881252627)


@pytest.mark.parametrize("name, message", [
    ("garbled.dat", "line 3: non-numeric"),
    ("ragged.dat", "line 2: expected 4 columns"),
    ("nan.dat", "NaN"),
    ("empty.dat", "no data"),
    ("missing.dat", "not found"),
])
def test_read_wrdata_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, [0, 1])


def test_read_wrdata_column_out_of_range():
    with pytest.raises(ValueError, match="column 4"):
        read_wrdata(CASES / "tone.dat", [0, 4])
