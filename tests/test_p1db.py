import math
import re
from pathlib import Path

import numpy as np
import pytest

import p1db
from vgasim import VCM, SimulationError

CASES = Path(__file__).parent / "cases"

# a cubic y = g (x - k x^3) compresses by 1 dB at this input amplitude
GAIN = 2.0
CUBIC = 0.5
ONE_DB = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * CUBIC))


def cubic(x):
    return GAIN * (x - CUBIC * x ** 3)


def staircase_record(amplitudes, law, points=200):
    """A sampled staircase of sines through law, as the bench's transient would give it."""
    cycles = p1db.SETTLE_CYCLES + p1db.MEASURE_CYCLES
    count = len(amplitudes) * cycles * points
    time = np.arange(count + 1) / (points * p1db.FREQUENCY)
    step = np.minimum((time * p1db.FREQUENCY // cycles).astype(int), len(amplitudes) - 1)
    return time, law(np.asarray(amplitudes)[step] * np.sin(2 * math.pi * p1db.FREQUENCY * time))


def fundamental_of_cubic(amplitude):
    return GAIN * (amplitude - 0.75 * CUBIC * amplitude ** 3)


# compression point
def test_cubic_compresses_at_the_textbook_level():
    inputs = np.concatenate([[0.01], 0.3 * 10 ** (0.5 * np.arange(16) / 20)])
    found = p1db.compression_point(inputs, fundamental_of_cubic(inputs))
    assert found == pytest.approx(GAIN * ONE_DB * 10 ** (-1 / 20), rel=0.005)


def test_linear_staircase_never_compresses():
    inputs = np.geomspace(0.01, 1, 10)
    assert p1db.compression_point(inputs, 3 * inputs) is None


def test_expansion_is_not_compression():
    inputs = np.geomspace(0.01, 1, 10)
    assert p1db.compression_point(inputs, inputs * (1 + inputs ** 2)) is None


@pytest.mark.parametrize("inputs, outputs, message", [
    ([0.1, 0.2], [0.1, 0.2], "at least 3 steps"),
    ([0.1, 0.2, 0.3], [0.1, 0.2], "one length"),
    ([0.1, 0.2, 0.3], [0.1, float("nan"), 0.3], "not a number"),
    ([0.1, 0.2, 0.3], [0.1, 0.0, 0.3], "not positive"),
    ([0.3, 0.2, 0.1], [0.3, 0.2, 0.1], "must rise"),
    ([0.01, 0.5, 0.6], [0.01, 0.2, 0.21], "first step above the reference"),
])
def test_garbled_staircase_fails(inputs, outputs, message):
    with pytest.raises(ValueError, match=message):
        p1db.compression_point(inputs, outputs)


# spread
@pytest.mark.parametrize("points", [[1500, 1600, 1900], [1900, 1600, 1500], [1600, 1900, 1500]])
def test_spread_is_highest_over_lowest_in_either_order(points):
    assert p1db.spread_db(points) == pytest.approx(20 * math.log10(1900 / 1500))


@pytest.mark.parametrize("points", [[1500], [1500, 0], [1500, float("nan")]])
def test_spread_of_garbled_points_fails(points):
    with pytest.raises(ValueError):
        p1db.spread_db(points)


# fundamentals over each step
def test_fundamentals_of_a_known_staircase():
    amplitudes = [0.05, 0.2, 0.4, 0.8]
    time, signal = staircase_record(amplitudes, cubic)
    found = p1db.fundamentals(time, signal, len(amplitudes))
    assert found == pytest.approx(fundamental_of_cubic(np.array(amplitudes)), rel=1e-4)


def test_fundamentals_skip_the_settling_cycle():
    # a step whose settling cycle holds twice the level must still read its own level
    amplitudes = [0.1, 0.3]
    time, signal = staircase_record(amplitudes, lambda x: x)
    cycles = p1db.SETTLE_CYCLES + p1db.MEASURE_CYCLES
    settling = (time * p1db.FREQUENCY >= cycles) & (time * p1db.FREQUENCY < cycles + p1db.SETTLE_CYCLES)
    signal = np.where(settling, 2 * signal, signal)
    assert p1db.fundamentals(time, signal, 2) == pytest.approx([0.1, 0.3], rel=1e-4)


def test_short_record_fails():
    time, signal = staircase_record([0.1, 0.2, 0.3], lambda x: x)
    keep = time < 7e-6
    with pytest.raises(ValueError, match="before the last"):
        p1db.fundamentals(time[keep], signal[keep], 3)


def test_record_from_a_file(tmp_path):
    amplitudes = [0.1, 0.4]
    time, signal = staircase_record(amplitudes, cubic)
    path = tmp_path / "staircase"
    np.savetxt(path, np.column_stack([time, VCM + signal / 2, time, VCM - signal / 2]))
    assert p1db.read_staircase(path, 2) == pytest.approx(fundamental_of_cubic(np.array(amplitudes)), rel=1e-4)


@pytest.mark.parametrize("name, message", [("garbled.dat", "non-numeric"), ("ragged.dat", "columns"),
                                           ("absent.dat", "not found")])
def test_garbled_or_missing_record_fails(name, message):
    with pytest.raises(ValueError, match=message):
        p1db.read_staircase(CASES / name, 3)


# sources
def source_sum(text, side, time):
    total = np.zeros_like(time)
    for offset, amplitude, frequency, delay in re.findall(
            rf"^vst{side}\d+ \S+ \S+ sin\((\S+) (\S+) (\S+) (\S+)\)$", text, re.M):
        running = time >= float(delay)
        total += np.where(running, float(offset) + float(amplitude) * np.sin(
            2 * math.pi * float(frequency) * (time - float(delay))), 0)
    return total


def test_sources_step_the_amplitude_each_cycle_group():
    amplitudes = [0.02, 0.1, 0.3]
    text = p1db.sources(amplitudes)
    cycles = p1db.SETTLE_CYCLES + p1db.MEASURE_CYCLES
    for index, amplitude in enumerate(amplitudes):
        peak = (index * cycles + 0.25) / p1db.FREQUENCY
        time = np.array([peak])
        assert source_sum(text, "p", time) - VCM == pytest.approx(amplitude / 2, rel=1e-6)
        assert source_sum(text, "m", time) - VCM == pytest.approx(-amplitude / 2, rel=1e-6)
    assert len(re.findall(r"^vst[pm]\d+ in[pm]s ", text, re.M)) == 2


# the bounded search
def fake_staircase(law, calls):
    def staircase(vc, amplitudes, name):
        calls.append(np.array(amplitudes))
        return law(np.array(amplitudes))
    return staircase


def test_search_finds_a_point_beyond_the_first_staircase(monkeypatch):
    calls = []
    # compresses at 2 x 2.0 / 2 inputs: beyond the first staircase at 0 dB gain
    scale = 4.0
    monkeypatch.setattr(p1db, "staircase", fake_staircase(lambda a: fundamental_of_cubic(a / scale) * scale, calls))
    found = p1db.p1db(1.0, 0)
    assert found == pytest.approx(2 * scale * GAIN * ONE_DB * 10 ** (-1 / 20), rel=0.005)
    assert 2 <= len(calls) <= p1db.MOST_RUNS


def test_search_gives_up_after_its_runs(monkeypatch):
    calls = []
    monkeypatch.setattr(p1db, "staircase", fake_staircase(lambda a: 2 * a, calls))
    with pytest.raises(SimulationError, match="no 1 dB compression"):
        p1db.p1db(1.0, 0)
    assert len(calls) == p1db.MOST_RUNS
