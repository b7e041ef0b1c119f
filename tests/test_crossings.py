import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(specification)
specification.loader.exec_module(crossings)

# Every crossing written out by hand: name, process, passives, supply, temperature
EXPECTED = {
    "ss_low_171_cold": ("ss", "low", 1.71, -20),
    "ss_low_171_hot": ("ss", "low", 1.71, 85),
    "ss_low_189_cold": ("ss", "low", 1.89, -20),
    "ss_low_189_hot": ("ss", "low", 1.89, 85),
    "ss_high_189_cold": ("ss", "high", 1.89, -20),
    "ss_high_189_hot": ("ss", "high", 1.89, 85),
    "ff_low_171_cold": ("ff", "low", 1.71, -20),
    "ff_low_189_hot": ("ff", "low", 1.89, 85),
    "ff_high_171_cold": ("ff", "high", 1.71, -20),
    "ff_high_171_hot": ("ff", "high", 1.71, 85),
    "ff_high_189_cold": ("ff", "high", 1.89, -20),
    "ff_high_189_hot": ("ff", "high", 1.89, 85),
}
LOCKED = {"ss_cold": ("ss", "high", 1.71, -20), "ss_hot": ("ss", "high", 1.71, 85),
          "ff_cold": ("ff", "low", 1.89, -20), "ff_hot": ("ff", "low", 1.71, 85)}


def locked_corners(path=ROOT / "signoff" / "vga.limits.toml"):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["corner"]


def as_table(corners):
    found = {}
    for corner in corners:
        assert corner["res"] == corner["cap"]
        found[corner["name"]] = (corner["process"], corner["res"], corner["vdd"], corner["temp"])
    return found


def generate(config, out):
    return subprocess.run([sys.executable, "tools/crossings.py", "config", str(config), str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# Corners
def test_twelve_crossings():
    corners = crossings.crossing_corners(locked_corners())
    assert len(corners) == 12
    assert as_table(corners) == EXPECTED


def test_locked_corners_left_out():
    corners = as_table(crossings.crossing_corners(locked_corners()))
    locked = {corner["name"]: corner for corner in locked_corners()}
    assert set(locked) == set(LOCKED) | {"tt"}
    for name, conditions in LOCKED.items():
        corner = locked[name]
        assert (corner["process"], corner["res"], corner["vdd"], corner["temp"]) == conditions
        assert conditions not in corners.values()
        assert name not in corners
    assert "tt" not in corners


def test_clean_case_gives_the_same_crossings():
    assert as_table(crossings.crossing_corners(locked_corners(CASES / "crossings_clean.limits.toml"))) == EXPECTED


# Generated configuration
def test_generated_configuration(tmp_path):
    done = generate("signoff/vga.toml", tmp_path)
    assert done.returncode == 0, done.stderr
    with open(tmp_path / "vga_crossings.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    with open(tmp_path / "vga_crossings.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    with open(ROOT / "signoff" / "vga.limits.toml", "rb") as handle:
        locked = tomllib.load(handle)
    with open(ROOT / "signoff" / "vga.toml", "rb") as handle:
        own = tomllib.load(handle)

    assert as_table(limits["corner"]) == EXPECTED
    assert Path(configuration["include"]) == (tmp_path / "vga_crossings.limits.toml").resolve()
    assert (limits["kind"], limits["kit"], limits["models"]) == (locked["kind"], locked["kit"], locked["models"])
    assert configuration["library"] == own["library"]
    assert configuration["bench"] == own["bench"]
    # The project's rows held at fewer corners come back as stretch rows too
    assert [row["name"] for row in configuration["spec"]] == [row["name"] for row in own["spec"]]
    for row, original in zip(configuration["spec"], own["spec"]):
        if "corners" in original:
            assert row == {key: value for key, value in original.items() if key not in ("corners", "reason")} | {"stretch": True}
        elif "at" in original:
            # a crossing's own supply replaces the row's supply points
            assert row == {key: value for key, value in original.items() if key != "at"}
        else:
            assert row == original
    assert "fault" not in configuration

    # Rows held at typical only come back as stretch rows, every other row as it was
    assert [row["name"] for row in limits["spec"]] == [row["name"] for row in locked["spec"]]
    for row, original in zip(limits["spec"], locked["spec"]):
        if "corners" in original:
            assert row == {key: value for key, value in original.items() if key not in ("corners", "reason")} | {"stretch": True}
        else:
            assert row == original
    assert {row["name"] for row in limits["spec"] if row.get("stretch")} >= {"function_tt", "noise", "power", "bw_ratio", "model_gain"}

    benches = (tmp_path / "benches.txt").read_text().split()
    assert benches == ["function", "gain", "bw", "thd", "margins", "noise", "settle", "power", "cmloop", "startup", "pd",
                       "model", "p1db", "em", "rejection", "overload", "steps", "gm12", "gm34", "quad", "gm56", "cmfb", "bias", "ctrl", "capbank"]
    assert (tmp_path / "corners.txt").read_text().split() == list(EXPECTED)


def test_signoff_reads_the_generated_files(tmp_path):
    assert generate("signoff/vga.toml", tmp_path).returncode == 0
    for name in ("vga_crossings.limits.toml", "vga_crossings.toml"):
        done = subprocess.run(["signoff", "validate", str(tmp_path / name)], cwd=ROOT, capture_output=True, text=True,
                              timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr


# Garbled limits
@pytest.mark.parametrize("case, words", [
    ("crossings_process", ["'ss_cold'", "process 'sx'"]),
    ("crossings_passives", ["'ss_hot'", "res 'high' and cap 'low'"]),
    ("crossings_supply", ["'ff_cold'", "vdd = '1.89 V' is not a number"]),
    ("crossings_range", ["'ff_hot'", "temp 125 is not an end"]),
    ("crossings_unparsed", ["crossings_unparsed.limits.toml", "not valid TOML"]),
])
def test_garbled_corner_fails(tmp_path, case, words):
    config = tmp_path / "case.toml"
    config.write_text(f'include = "{CASES / case}.limits.toml"\n')
    out = tmp_path / "out"
    done = generate(config, out)
    assert done.returncode == 1
    assert done.stderr.startswith("crossings: ")
    for word in words:
        assert word in done.stderr
    assert not out.exists()


def test_clean_case_writes_a_configuration(tmp_path):
    config = tmp_path / "case.toml"
    config.write_text(f'include = "{CASES}/crossings_clean.limits.toml"\n\n[[bench]]\nname = "function"\n'
                      'deck = "benches/function.sp"\n\n[[bench]]\nname = "gm12"\ndeck = "benches/blocks/gm12.sp"\n')
    done = generate(config, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out" / "corners.txt").read_text().split() == list(EXPECTED)


# Record
def test_record_marks_failures_and_misses(tmp_path):
    folder = tmp_path / "crossings"
    assert generate("signoff/vga.toml", folder).returncode == 0
    (folder / "design.txt").write_text("0123abc\n")
    runs = folder / "runs"
    corners = list(EXPECTED)
    for index, corner in enumerate(corners[:-1]):
        kind = "failed" if index == 1 else "met"
        (runs / corner / "spec").mkdir(parents=True)
        (runs / f"{corner}.log").write_text((CASES / f"crossings_sim_{kind}.log").read_text().replace("CORNER", corner))
        (runs / corner / "spec" / "values.csv").write_text(
            (CASES / f"crossings_sim_{kind}.csv").read_text().replace("CORNER", corner))
        (runs / f"{corner}.status").write_text("1\n" if kind == "failed" else "0\n")

    record = tmp_path / "crossings.md"
    count = crossings.write_record(folder, record)
    text = record.read_text()
    assert text.startswith("<!-- Generated by `make crossings`")
    assert "`0123abc`" in text

    header = next(line for line in text.splitlines() if line.startswith("| Row |"))
    columns = [cell.strip() for cell in header.strip("|").split("|")]
    table = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == len(columns) and cells[1] not in ("Figure", "---"):
            table.setdefault(cells[1], dict(zip(columns, cells)))
            assert all(cells[4:]), line

    met, failed, lost = corners[0], corners[1], corners[-1]
    assert table["gain.low_db"][met] == "-2.305, met"
    assert table["gain.low_db"][failed] == "failed (gain)"
    assert table["gain.low_db"][lost] == "failed"
    assert table["settle.t1pct_ns"][failed] == "66.4, missed"
    assert table["settle.t1pct_ns"]["Worst"].startswith(f"66.4 ({failed})")
    assert table["noise.vn_nv"][met] == "12.47, not held here"
    assert table["gain.low_db"]["Limit"] == "at most 1 dB"
    assert table["cmfb.gcm_ms"][failed] == "failed (none)"
    assert table["cmfb.gcm_ms"][met] == "1.929"

    assert re.search(rf"\| {failed} \| gain \| ngspice: Error: 0 dB is not reached", text)
    assert re.search(rf"\| {lost} \| signoff sim \| no log of signoff sim", text)
    assert f"Row settling missed at {failed}: 66.4 ns against at most 60 ns." in text
    # gain, thd, margins and cmfb at one crossing, the missing crossing, and the settling miss
    assert count == 6


def test_record_needs_the_design_commit(tmp_path):
    folder = tmp_path / "crossings"
    assert generate("signoff/vga.toml", folder).returncode == 0
    with pytest.raises(crossings.CrossingsError, match="design"):
        crossings.write_record(folder, tmp_path / "crossings.md")


def test_a_shortened_figure_line_is_read(tmp_path):
    corner = list(EXPECTED)[0]
    (tmp_path / f"{corner}.log").write_text(
        f"model {corner}: gain_error_db=0.1236, low_db=-4.733, high_db=18.352 and 36 more\n"
        f"gm12 {corner}: g12_ms=1.5559, itail_ua=461.7 and 2 more\n"
        f"quad {corner}: aii_p200=0.98, aii_09_ss=garbled words\n"
        f"row model_gain, met on the schematic: 0.1236 dB (at most 0.5) at {corner}\n")
    (tmp_path / f"{corner}.status").write_text("0\n")
    run = crossings.read_run(tmp_path, corner, ["model", "gm12", "quad"])
    assert run["figures"]["model"] == {"gain_error_db": "0.1236", "low_db": "-4.733", "high_db": "18.352"}
    assert run["figures"]["gm12"] == {"g12_ms": "1.5559", "itail_ua": "461.7"}
    assert "quad" in run["errors"] and "quad" not in run["figures"]
