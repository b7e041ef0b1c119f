import math
import re

import numpy as np
import pytest

import twotone
from measure.intermod import dbv
from vgasim import SimulationError

A1 = 10 ** (9 / 20)
A3 = 4.0


def gain_curve(step=0.01, b1=0, b0=0):
    levels = np.round(np.arange(0.75, 1.555, 0.01), 6)
    return levels, 25 * (levels - 0.75) - 2


def install(monkeypatch, tmp_path, run):
    monkeypatch.setattr(twotone, "gain_curve", gain_curve)
    monkeypatch.setattr(twotone, "folder", lambda: tmp_path)
    monkeypatch.setattr(twotone, "testbench", lambda vc, amplitude, frequency, second: f"{amplitude} {frequency} {second}")
    monkeypatch.setattr(twotone, "run", run)


def cubic_run(tmp_path):
    """A memoryless cubic in place of ngspice, driven as the deck asks."""
    def run(name, body, control):
        amplitude, first, second = (float(value) for value in body.split())
        step, stop, start = (float(value) for value in re.match(r"tran (\S+) (\S+) (\S+)", control).groups())
        time = np.arange(start, stop + step / 2, 10 * step)
        vin = amplitude * (np.cos(2 * np.pi * first * time) + np.cos(2 * np.pi * second * time + 0.4))
        vout = A1 * vin - A3 * vin ** 3
        np.savetxt(tmp_path / f"{name}.dat", np.column_stack([time, vin, time, vout]))
        return ""
    return run


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_cubic_amplifier(monkeypatch, tmp_path, capsys):
    install(monkeypatch, tmp_path, cubic_run(tmp_path))
    twotone.main()
    found = figures(capsys.readouterr().out)
    textbook = dbv(math.sqrt(4 * A1 / (3 * A3)))
    assert found["vc_v"] == pytest.approx(1.19, abs=1e-4)
    assert found["gain_db"] == pytest.approx(9, abs=0.02)
    assert found["output_dbv"] == pytest.approx(dbv(0.05), abs=0.02)
    assert found["input_dbv"] == pytest.approx(found["output_dbv"] - found["gain_db"], abs=2e-3)
    assert found["iip3_dbv"] == pytest.approx(textbook, abs=0.02)
    assert found["oip3_dbv"] == pytest.approx(textbook + 9, abs=0.02)
    assert found["im3_dbc"] == pytest.approx(2 * (found["iip3_dbv"] - found["input_dbv"]), abs=0.02)


def test_failed_simulation_exits(monkeypatch, tmp_path):
    def run(name, body, control):
        raise SimulationError("ngspice failed in twotone: timestep too small")
    install(monkeypatch, tmp_path, run)
    with pytest.raises(SystemExit) as raised:
        twotone.command(twotone.main, "twotone")
    assert raised.value.code == 1


def test_short_record_exits(monkeypatch, tmp_path, capsys):
    def run(name, body, control):
        time = np.linspace(0, 5e-6, 5001)
        np.savetxt(tmp_path / f"{name}.dat", np.column_stack([time, np.sin(time), time, np.sin(time)]))
        return ""
    install(monkeypatch, tmp_path, run)
    with pytest.raises(SystemExit) as raised:
        twotone.command(twotone.main, "twotone")
    assert raised.value.code == 1
    assert "shorter than the period" in capsys.readouterr().err
