import math

import numpy as np
import pytest

from measure.settling import settling_time

START = 10e-9
TAU = 5e-9
TIME = np.linspace(0, 300e-9, 6001)
EXPECTED = TAU * math.log(100)


def first_order(initial, final):
    elapsed = np.clip(TIME - START, 0, None)
    return final + (initial - final) * np.exp(-elapsed / TAU)


@pytest.mark.parametrize("initial, final", [(0, 1), (1, 0), (0, -1), (0.9, 1.4)])
def test_first_order(initial, final):
    result = settling_time(TIME, first_order(initial, final), START)
    assert result == pytest.approx(EXPECTED, rel=0.02)


def test_tolerance():
    result = settling_time(TIME, first_order(0, 1), START, tolerance=0.001)
    assert result == pytest.approx(TAU * math.log(1000), rel=0.02)


def underdamped(time):
    damping = 0.15
    natural = 2 * np.pi * 50e6
    elapsed = np.clip(time - START, 0, None)
    decay = damping * natural
    ringing = natural * math.sqrt(1 - damping ** 2)
    return 1 - np.exp(-decay * elapsed) * (
        np.cos(ringing * elapsed) + decay / ringing * np.sin(ringing * elapsed))


def test_underdamped_takes_last_entry():
    signal = underdamped(TIME)
    result = settling_time(TIME, signal, START)

    # Reference from a dense evaluation of the same response
    dense = np.linspace(START, TIME[-1], 2_000_001)
    error = np.abs(underdamped(dense) - 1)
    outside = np.flatnonzero(error > 0.01)
    last_entry = dense[outside[-1] + 1] - START
    first_entry = dense[np.argmax(error <= 0.01)] - START

    assert last_entry > 2 * first_entry
    assert result == pytest.approx(last_entry, rel=0.02)


def test_never_settles():
    signal = first_order(0, 1) + 0.05 * np.sin(2 * np.pi * 100e6 * TIME)
    with pytest.raises(ValueError, match="does not settle"):
        settling_time(TIME, signal, START)


def test_record_too_short():
    short = TIME <= START + 2 * TAU
    with pytest.raises(ValueError, match="does not settle"):
        settling_time(TIME[short], first_order(0, 1)[short], START, final_window=1e-9)


@pytest.mark.parametrize("signal", [np.full(TIME.size, 0.9), 0.9 + 1e-12 * (TIME > START)])
def test_no_step(signal):
    with pytest.raises(ValueError, match="step"):
        settling_time(TIME, signal, START)


@pytest.mark.parametrize("start", [-1e-9, 300e-9, 400e-9])
def test_start_outside_record(start):
    with pytest.raises(ValueError, match="outside"):
        settling_time(TIME, first_order(0, 1), start)


def test_bad_input():
    signal = first_order(0, 1)
    with pytest.raises(ValueError, match="empty"):
        settling_time([], [], START)
    with pytest.raises(ValueError, match="length"):
        settling_time(TIME, signal[:-1], START)
    with pytest.raises(ValueError, match="increasing"):
        settling_time(TIME[::-1], signal, START)
    signal[3000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        settling_time(TIME, signal, START)
