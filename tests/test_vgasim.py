import numpy as np
import pytest

import vgasim
from vgasim import SimulationError, environment, gain_curve, vc_for_gain

LEVELS = np.round(np.arange(0.75, 1.555, 0.01), 6)


def linear_gain(levels):
    return 25 * (levels - 0.75) - 2


@pytest.mark.parametrize("target, expected", [(1, 0.87), (9, 1.19), (16, 1.47), (-2, 0.75), (18, 1.55)])
def test_vc_for_gain(target, expected):
    assert vc_for_gain(LEVELS, linear_gain(LEVELS), target) == pytest.approx(expected, abs=1e-9)


def test_vc_for_gain_follows_a_curved_law():
    gain = 20 * np.log10(np.exp(3 * (LEVELS - 0.75)))
    expected = 0.75 + np.log(10 ** (9 / 20)) / 3
    assert vc_for_gain(LEVELS, gain, 9) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("target", [-2.5, 18.5, 40])
def test_vc_for_gain_out_of_range(target):
    with pytest.raises(SimulationError, match="outside the gain range"):
        vc_for_gain(LEVELS, linear_gain(LEVELS), target)


def test_vc_for_gain_not_monotonic():
    gain = linear_gain(LEVELS)
    gain[40] = gain[38]
    with pytest.raises(SimulationError, match="monotonic"):
        vc_for_gain(LEVELS, gain, 9)


def test_vc_for_gain_flat_step():
    gain = linear_gain(LEVELS)
    gain[41] = gain[40]
    with pytest.raises(SimulationError, match="monotonic"):
        vc_for_gain(LEVELS, gain, 1)


def test_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert environment("SIGNOFF_VDD") == "1.8"


@pytest.mark.parametrize("value", [None, ""])
def test_environment_missing(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    with pytest.raises(SimulationError, match="SIGNOFF_DIR"):
        environment("SIGNOFF_DIR")


# gain_curve with a canned ngspice log

LEAVES = ".subckt vga_gm12 INP INM OUTP OUTM VBN VSS\n.ends vga_gm12\n"

@pytest.fixture
def canned(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text(LEAVES)
    decks = []

    def install(log):
        def run(name, body, control):
            decks.append(body)
            return log
        monkeypatch.setattr(vgasim, "run", run)
        return decks

    return install


def log_text(levels, gain):
    lines = ["Circuit: * gain_curve", ""]
    lines += [f"gain_point {level:g} {value}" for level, value in zip(levels, gain)]
    return "\n".join(lines + ["", "Done"]) + "\n"


def test_gain_curve(canned):
    gain = linear_gain(LEVELS)
    decks = canned(log_text(LEVELS, gain))
    levels, result = gain_curve(b1=1, b0=0)
    assert levels == pytest.approx(LEVELS)
    assert result == pytest.approx(gain)
    assert "vb1 b1 0 1.8" in decks[0]
    assert "vb0 b0 0 0" in decks[0]


def test_gain_curve_too_few_points(canned):
    canned(log_text(LEVELS[:-1], linear_gain(LEVELS[:-1])))
    with pytest.raises(SimulationError, match="80 points, expected 81"):
        gain_curve()


def test_gain_curve_empty_log(canned):
    canned("Error: simulation interrupted\n")
    with pytest.raises(SimulationError, match="0 points"):
        gain_curve()


@pytest.mark.parametrize("bad", ["nan", "-nan", "inf", "-inf"])
def test_gain_curve_not_a_number(canned, bad):
    gain = [str(value) for value in linear_gain(LEVELS)]
    gain[30] = bad
    canned(log_text(LEVELS, gain))
    with pytest.raises(SimulationError, match="not a number"):
        gain_curve()


def test_gain_curve_garbled_value(canned):
    gain = [str(value) for value in linear_gain(LEVELS)]
    gain[30] = "1.2.3"
    canned(log_text(LEVELS, gain))
    with pytest.raises(SimulationError, match="garbled"):
        gain_curve()


# the levels above the listed cells

def subcircuits(deck):
    return [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".subckt")]


def test_core_from_its_children_until_drawn(canned):
    decks = canned(log_text(LEVELS, linear_gain(LEVELS)))
    gain_curve()
    assert subcircuits(decks[0]) == ["vga_core", "vga"]


def test_drawn_core_comes_from_the_listed_cells(canned, tmp_path):
    (tmp_path / "cells.spice").write_text(LEAVES + ".subckt vga_core INP INM\n.ends vga_core\n")
    decks = canned(log_text(LEVELS, linear_gain(LEVELS)))
    gain_curve()
    assert subcircuits(decks[0]) == ["vga"]


def test_schematic_core_brings_its_children(canned):
    decks = canned(log_text(LEVELS, linear_gain(LEVELS)))
    gain_curve(schematic_core=True)
    assert subcircuits(decks[0]) == ["vga_gm34", "vga_quad", "vga_gm56", "vga_core", "vga_schematic"]
    assert " vga_schematic\n" in decks[0]


def test_listed_whole_vga_brings_no_levels(canned, tmp_path):
    (tmp_path / "cells.spice").write_text(LEAVES + ".subckt vga INP INM\n.ends\n")
    decks = canned(log_text(LEVELS, linear_gain(LEVELS)))
    gain_curve()
    assert subcircuits(decks[0]) == []
    assert " vga\n" in decks[0]


def test_schematic_beside_a_listed_whole_vga(canned, tmp_path):
    (tmp_path / "cells.spice").write_text(LEAVES + ".subckt vga INP INM\n.ends\n")
    decks = canned(log_text(LEVELS, linear_gain(LEVELS)))
    gain_curve(schematic_core=True)
    assert subcircuits(decks[0])[-1] == "vga_schematic"


def test_schematic_core_refused_when_the_core_is_listed(canned, tmp_path):
    (tmp_path / "cells.spice").write_text(LEAVES + "  .SUBCKT vga_core INP INM\n.ends\n")
    canned(log_text(LEVELS, linear_gain(LEVELS)))
    with pytest.raises(SimulationError, match="vga_core is among the listed cells"):
        gain_curve(schematic_core=True)


def test_missing_cells_file(canned, tmp_path):
    (tmp_path / "cells.spice").unlink()
    canned(log_text(LEVELS, linear_gain(LEVELS)))
    with pytest.raises(SimulationError, match="listed cells are missing"):
        gain_curve()


# the input sources

SINGLE = ("vinp inps 0 sin(1.15 0.01 1000000.0)\nvinm inms 0 sin(1.15 -0.01 1000000.0)\n"
          "rinp inps inp 100\nrinm inms inm 100\n")


def test_single_tone(canned):
    canned("")
    assert SINGLE in vgasim.testbench(1.1, 0.02)


def test_second_tone_in_series(canned):
    canned("")
    deck = vgasim.testbench(1.1, 0.02, second=1.1e6)
    assert ("vinp inpa 0 sin(1.15 0.01 1000000.0)\nvinm inma 0 sin(1.15 -0.01 1000000.0)\n"
            "vinp2 inps inpa sin(0 0.01 1100000.0)\nvinm2 inms inma sin(0 -0.01 1100000.0)\n"
            "rinp inps inp 100\nrinm inms inm 100\n") in deck
