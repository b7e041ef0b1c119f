import math

import pytest

import thd
from vgasim import SimulationError

LIMIT_VPP = 0.7


def amplifier(gain_db, law):
    """Fake distortion() of an amplifier of known gain whose THD follows law(swing)."""
    calls = []

    def distortion(vc, amplitude):
        calls.append(amplitude)
        swing = 2 * 10 ** (gain_db / 20) * amplitude
        return law(swing), swing

    return distortion, calls


def square(swing):
    return 0.01 * (swing / LIMIT_VPP) ** 2


def fourth(swing):
    return 0.01 * (swing / LIMIT_VPP) ** 4


def mixed(swing):
    # Third and fifth order, equal shares at the limit
    ratio = swing / LIMIT_VPP
    return 0.005 * ratio ** 2 + 0.005 * ratio ** 4


@pytest.mark.parametrize("gain_db", [0, 9, 16])
def test_square_law(monkeypatch, gain_db):
    distortion, calls = amplifier(gain_db, square)
    monkeypatch.setattr(thd, "distortion", distortion)
    assert thd.swing_at_limit(1.2, gain_db) == pytest.approx(LIMIT_VPP, rel=0.01)
    assert len(calls) <= thd.MOST_RUNS


@pytest.mark.parametrize("gain_db", [0, 9, 16])
@pytest.mark.parametrize("law", [fourth, mixed])
def test_steeper_laws(monkeypatch, gain_db, law):
    distortion, calls = amplifier(gain_db, law)
    monkeypatch.setattr(thd, "distortion", distortion)
    assert thd.swing_at_limit(1.2, gain_db) == pytest.approx(LIMIT_VPP, rel=0.02)
    assert len(calls) <= thd.MOST_RUNS


@pytest.mark.parametrize("offset_db", [-8, 8])
def test_gain_off_target(monkeypatch, offset_db):
    # The first run lands well below or well above the limit
    distortion, calls = amplifier(9 + offset_db, square)
    monkeypatch.setattr(thd, "distortion", distortion)
    assert thd.swing_at_limit(1.2, 9) == pytest.approx(LIMIT_VPP, rel=0.01)
    assert len(calls) <= thd.MOST_RUNS


def test_first_input_amplitude(monkeypatch):
    distortion, calls = amplifier(16, square)
    monkeypatch.setattr(thd, "distortion", distortion)
    thd.swing_at_limit(1.2, 16)
    assert 2 * 10 ** (16 / 20) * calls[0] == pytest.approx(0.4)


@pytest.mark.parametrize("level", [1e-4, 0.05])
def test_never_crosses(monkeypatch, level):
    distortion, calls = amplifier(9, lambda swing: level)
    monkeypatch.setattr(thd, "distortion", distortion)
    with pytest.raises(SimulationError, match="did not cross 1%"):
        thd.swing_at_limit(1.2, 9)
    assert 0 < len(calls) <= 8


def test_linear_amplifier(monkeypatch):
    distortion, calls = amplifier(0, lambda swing: 1e-9 * swing ** 2)
    monkeypatch.setattr(thd, "distortion", distortion)
    with pytest.raises(SimulationError):
        thd.swing_at_limit(1.2, 0)
    assert len(calls) <= 8
    assert all(math.isfinite(amplitude) for amplitude in calls)
