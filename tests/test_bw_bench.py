import numpy as np
import pytest

import bw

FREQUENCY = np.logspace(5, 9, 201)
CODE_SCALE = {"00": 1.0, "01": 0.7, "10": 0.5, "11": 0.4}


def gain_curve(step=0.01, b1=0, b0=0):
    levels = np.round(np.arange(0.75, 1.555, 0.01), 6)
    return levels, 25 * (levels - 0.75) - 2


def run_main(monkeypatch, capsys, corners_mhz, pins_mhz=lambda vc: 30.0):
    """Run bw.main() on one-pole responses with corners_mhz[gain_db] at code 00, and pins_mhz(vc) at
    the pin sweep's levels."""
    calls = []

    def response(vc, b1=0, b0=0):
        gain_db = 25 * (vc - 0.75) - 2
        target = min(corners_mhz, key=lambda target: abs(target - gain_db))
        if gain_db == pytest.approx(target, abs=1e-6):
            calls.append((target, b1, b0))
            corner = corners_mhz[target] * 1e6 * CODE_SCALE[f"{b1}{b0}"]
        else:
            assert (b1, b0) == (0, 0) and np.any(np.isclose(bw.PIN_LEVELS, vc))
            calls.append(("pin", vc))
            corner = pins_mhz(vc) * 1e6
        return FREQUENCY, 10 ** (gain_db / 20) / np.sqrt(1 + (FREQUENCY / corner) ** 2)

    monkeypatch.setattr(bw, "gain_curve", gain_curve)
    monkeypatch.setattr(bw, "response", response)
    bw.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures, calls


def test_gain_settings(monkeypatch, capsys):
    figures, _ = run_main(monkeypatch, capsys, {1: 40, 9: 30, 16: 20})
    assert figures["vc1"] == pytest.approx(0.87, abs=1e-4)
    assert figures["vc9"] == pytest.approx(1.19, abs=1e-4)
    assert figures["vc16"] == pytest.approx(1.47, abs=1e-4)
    assert figures["bw1_mhz"] == pytest.approx(40, rel=0.01)
    assert figures["bw9_mhz"] == pytest.approx(30, rel=0.01)
    assert figures["bw16_mhz"] == pytest.approx(20, rel=0.01)


@pytest.mark.parametrize("corners", [(40, 30, 20), (20, 30, 40), (30, 40, 20), (20, 40, 30)])
def test_ratio_in_any_order(monkeypatch, capsys, corners):
    figures, _ = run_main(monkeypatch, capsys, dict(zip((1, 9, 16), corners)))
    assert figures["ratio"] == pytest.approx(2.0, rel=0.01)


def test_equal_bandwidths(monkeypatch, capsys):
    figures, _ = run_main(monkeypatch, capsys, {1: 30, 9: 30, 16: 30})
    assert figures["ratio"] == pytest.approx(1.0, abs=1e-3)


def test_bank_codes(monkeypatch, capsys):
    figures, calls = run_main(monkeypatch, capsys, {1: 45, 9: 30, 16: 25})
    assert figures["bw_code00_mhz"] == pytest.approx(30, rel=0.01)
    assert figures["bw_code01_mhz"] == pytest.approx(21, rel=0.01)
    assert figures["bw_code10_mhz"] == pytest.approx(15, rel=0.01)
    assert figures["bw_code11_mhz"] == pytest.approx(12, rel=0.01)
    assert figures["code01_ratio"] == pytest.approx(0.7, abs=2e-3)
    assert figures["code10_ratio"] == pytest.approx(0.5, abs=2e-3)
    assert figures["code11_ratio"] == pytest.approx(0.4, abs=2e-3)

    # Every code is run at the 9 dB setting
    assert sorted(call for call in calls if len(call) == 3 and call[1:] != (0, 0)) == [(9, 0, 1), (9, 1, 0), (9, 1, 1)]


def test_pin_sweep(monkeypatch, capsys):
    figures, calls = run_main(monkeypatch, capsys, {1: 30, 9: 30, 16: 30}, lambda vc: 20 + 20 * (vc - 0.75))
    assert [call[1] for call in calls if call[0] == "pin"] == pytest.approx(list(np.arange(0.75, 1.551, 0.1)))
    assert figures["bw_pins_low_mhz"] == pytest.approx(20, rel=0.01)
    assert figures["bw_pins_high_mhz"] == pytest.approx(36, rel=0.01)
    assert figures["ratio_pins"] == pytest.approx(1.8, rel=0.01)


@pytest.mark.parametrize("peak", [0.75, 1.15, 1.55])
def test_pin_sweep_peak_anywhere(monkeypatch, capsys, peak):
    figures, _ = run_main(monkeypatch, capsys, {1: 30, 9: 30, 16: 30},
                          lambda vc: 40.0 if abs(vc - peak) < 1e-6 else 25.0)
    assert figures["ratio_pins"] == pytest.approx(1.6, rel=0.01)
