import math
from pathlib import Path

import numpy as np
import pytest

import rejection
from vgasim import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / f"rejection_{name}.log").read_text()


def test_figures_at_zero_gain():
    values = rejection.figures(rejection.parse(log("met"))["zero"])
    assert values["gain_db"] == pytest.approx(0, abs=1e-9)
    assert values["psrr_db"] == pytest.approx(60, abs=1e-6)
    assert values["cmrr_db"] == pytest.approx(40, abs=1e-6)
    assert values["supply_cm_db"] == pytest.approx(20 * math.log10(0.125), abs=1e-6)
    assert values["offset_mv"] == pytest.approx(2, abs=1e-9)


def test_figures_at_high_gain():
    values = rejection.figures(rejection.parse(log("met"))["high"])
    assert values["gain_db"] == pytest.approx(20 * math.log10(8), abs=1e-6)
    assert values["psrr_db"] == pytest.approx(20 * math.log10(8 / 1e-4), abs=1e-6)
    assert values["cmrr_db"] == pytest.approx(20 * math.log10(8 / 0.004), abs=1e-6)
    assert values["supply_cm_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-6)

    # the offset keeps its sign, and is referred to the input by the gain of 8
    assert values["offset_mv"] == pytest.approx(-8, abs=1e-9)
    assert values["offset_in_mv"] == pytest.approx(-1, abs=1e-9)


def test_a_disturbance_that_never_reaches_the_output_is_infinite():
    values = rejection.figures(rejection.parse(log("symmetric"))["zero"])
    assert values["psrr_db"] == math.inf
    assert values["cmrr_db"] == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("case, message", [("missing", "supply response at the high"),
                                           ("short", "common response at the high"),
                                           ("nan", "not finite"),
                                           ("garbled", "not a number"),
                                           ("twice", "supply response at the zero")])
def test_broken_logs_fail(case, message):
    with pytest.raises(SimulationError, match=message):
        rejection.parse(log(case))


def test_empty_log_fails():
    with pytest.raises(SimulationError, match="0 offsets"):
        rejection.parse("")


def test_a_run_without_drive_fails():
    entry = rejection.parse(log("met"))["zero"]
    entry["common"]["in_cm"] = 0
    with pytest.raises(SimulationError, match="common run has no drive"):
        rejection.figures(entry)


def test_control_sets_each_source():
    text = rejection.control({"zero": 0.9855, "high": 1.55})
    lines = text.splitlines()
    assert lines[0] == "alter vcs dc = 0.985500"
    assert "alter vcs dc = 1.550000" in lines
    assert lines.count("op") == 2
    assert sum(line.startswith("ac lin 1 1e+06 1e+06") for line in lines) == 6

    # the supply run leaves the inputs quiet, and the next setting restores them
    supply = lines.index("alter @vdd[acmag] = 1")
    assert lines[supply - 2:supply] == ["alter @vinp[acmag] = 0", "alter @vinm[acmag] = 0"]
    after = lines.index("alter vcs dc = 1.550000")
    assert lines[after + 1:after + 4] == ["alter @vinp[acmag] = 0.5", "alter @vinm[acmag] = -0.5",
                                          "alter @vdd[acmag] = 0"]


def test_main(monkeypatch, capsys):
    levels = np.round(np.arange(0.75, 1.555, 0.01), 6)
    decks = []

    def run(name, body, control):
        decks.append(control)
        return log("met")

    monkeypatch.setattr(rejection, "gain_curve", lambda: (levels, 25 * (levels - 0.75) - 2))
    monkeypatch.setattr(rejection, "run", run)
    monkeypatch.setattr(rejection, "testbench", lambda vc, ac: "")
    rejection.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    assert figures["vc0"] == pytest.approx(0.83, abs=1e-4)
    assert "alter vcs dc = 0.830000" in decks[0]
    assert figures["psrr_zero_db"] == pytest.approx(60, abs=0.01)
    assert figures["cmrr_zero_db"] == pytest.approx(40, abs=0.01)
    assert figures["psrr_high_db"] == pytest.approx(98.06, abs=0.01)
    assert figures["cmrr_high_db"] == pytest.approx(66.02, abs=0.01)
    assert figures["supply_cm_high_db"] == pytest.approx(-12.04, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(-8)
    assert figures["offset_in_mv"] == pytest.approx(-1)
    assert figures["offset_zero_mv"] == pytest.approx(2)
