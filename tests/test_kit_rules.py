import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in ("tools", "layout"):
    sys.path.insert(0, str(ROOT / folder))

import draw  # noqa: E402
from kit_rules import rule_licon_15  # noqa: E402


def contact(tmp_path, margin, name="contact"):
    """One 0.17 um poly contact on a poly pad, with npc around it by margin (um) on every side."""
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = draw.Sheet(layout, name)
    sheet.box("poly", -0.5, -0.5, 0.5, 0.5)
    sheet.box("licon", -0.085, -0.085, 0.085, 0.085)
    if margin is not None:
        sheet.box("npc", -0.085 - margin, -0.085 - margin, 0.085 + margin, 0.085 + margin)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "kit_rules.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=60)


def test_npc_at_the_rule_passes(tmp_path):
    assert rule_licon_15(contact(tmp_path, 0.1))[1:3] == (1, 0)


def test_npc_short_of_the_rule_is_a_miss(tmp_path):
    name, contacts, misses, where = rule_licon_15(contact(tmp_path, 0.095))
    assert (name, contacts) == ("contact", 1)
    assert misses == 1
    assert where


def test_a_contact_outside_npc_is_a_miss(tmp_path):
    assert rule_licon_15(contact(tmp_path, None))[2] == 1


def test_the_command_fails_on_a_miss_and_names_the_cell(tmp_path):
    done = run(contact(tmp_path, 0.1, "good"), contact(tmp_path, 0.095, "short"))
    assert done.returncode == 1
    assert "good/licon.15: 0 of 1 " in done.stdout
    assert "short/licon.15: " in done.stdout and "short/licon.15: 0 of" not in done.stdout
    assert done.stdout.rstrip().endswith("kit rules: FAIL")


def test_the_command_fails_on_a_missing_gds_and_on_no_contact(tmp_path):
    assert run(tmp_path / "absent.gds").returncode == 1
    assert run().returncode == 1
    layout = db.Layout()
    draw.Sheet(layout, "bare").box("poly", 0, 0, 1, 1)
    layout.write(str(tmp_path / "bare.gds"))
    done = run(tmp_path / "bare.gds")
    assert done.returncode == 1
    assert "no poly contact to judge" in done.stdout


@pytest.mark.parametrize("x", [-3.0, -0.0025, 0.0, 1.2345])
def test_cuts_stay_in_their_box_on_either_side_of_zero(x):
    """A gate bar's contacts keep 0.1 um to its npc wherever the bar lies, below the origin too."""
    layout = db.Layout()
    sheet = draw.Sheet(layout, "bar")
    x0, y0 = draw.nm(x) / 1000, -0.69
    sheet.cuts("licon", x0 + 0.1, y0 + 0.085, x0 + 2.1, y0 + 0.255, 0.17, 0.17)
    box = db.Box(draw.nm(x0 + 0.1), draw.nm(y0 + 0.085), draw.nm(x0 + 2.1), draw.nm(y0 + 0.255))
    cuts = list(sheet.cell.shapes(layout.layer(*draw.LAYERS["licon"])).each())
    assert cuts
    for cut in cuts:
        assert box.contains(cut.box.p1) and box.contains(cut.box.p2)
