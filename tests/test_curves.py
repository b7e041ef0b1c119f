import importlib.util
import json
import math
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

import curves as bench
from vgasim import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# tools/curves.py shares its name with the bench, so it is loaded under another
specification = importlib.util.spec_from_file_location("curves_tool", ROOT / "tools" / "curves.py")
tool = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tool)
CurvesError = tool.CurvesError


# run folders made of the cases

# Files of each bench's run folder, from the cases
RUN_FILES = {
    "bw": {"command.log": "curves_bw_command.log", "header.spice": "curves_header.spice",
           "cells.spice": "curves_cells_extracted.spice", "ac_1.0000_00.dat": "curves_ac.dat",
           "ac_1.1000_00.dat": "curves_ac.dat", "ac_1.2000_00.dat": "curves_ac.dat"},
    "settle": {"settle.dat": "curves_settle.dat", "post.log": "curves_settle_post.log", "run.sp": "curves_run.sp",
               "cells.spice": "curves_cells_extracted.spice"},
    "curves": {"command.log": "curves_curves_command.log", "header.spice": "curves_header.spice",
               "cells.spice": "curves_cells_extracted.spice", "cells_schematic_core.spice": "curves_cells_schematic.spice",
               "noise_spectrum.dat": "curves_noise.dat", "thd_level.csv": "curves_thd.csv"},
}


def run_folder(folder, bench):
    folder.mkdir(parents=True)
    for name, case in RUN_FILES[bench].items():
        shutil.copy(CASES / case, folder / name)
    return folder


@pytest.fixture
def build(tmp_path):
    folders = {bench: run_folder(tmp_path / bench, bench) for bench in RUN_FILES}
    runs = {"design": "abc1234", "benches": {
        name: {"command": f"signoff sim signoff/vga.toml {name} --corner tt -j 2", "status": 0, "seconds": 3.0,
               "folder": str(folder)} for name, folder in folders.items()}}
    (tmp_path / "runs.json").write_text(json.dumps(runs))
    return tmp_path


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# printed figures and run heads

def test_read_figures():
    figures = tool.read_figures(CASES / "curves_curves_command.log")
    assert figures == {"vn2m_nv": pytest.approx(14.6969), "vc0": 0.98, "vc9": 1.14, "vc16": 1.29, "thd_failed": 1}


def test_read_figures_garbled(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("vc1 = 1.0025\nbw1_mhz = 27.0x\n")
    with pytest.raises(CurvesError, match=r"line 2: bw1_mhz is not a number"):
        tool.read_figures(path)


def test_read_figures_missing(tmp_path):
    with pytest.raises(CurvesError, match="no such file"):
        tool.read_figures(tmp_path / "command.log")


def test_read_times():
    assert tool.read_times(CASES / "curves_curves_command.log") == {"noise": 1.5, "thd": 42.0}


@pytest.mark.parametrize("name, expected", [("curves_header.spice", "tt, 1.8 V, 27 C"),
                                            ("curves_run.sp", "ss_hot, 1.71 V, 85 C")])
def test_corner_of(tmp_path, name, expected):
    target = "header.spice" if name.endswith(".spice") else "run.sp"
    shutil.copy(CASES / name, tmp_path / target)
    assert tool.corner_of(tmp_path) == expected


def test_corner_of_without_temperature(tmp_path):
    text = (CASES / "curves_header.spice").read_text().replace(".temp 27\n", "")
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(CurvesError, match="does not give the corner"):
        tool.corner_of(tmp_path)


def test_corner_of_missing(tmp_path):
    with pytest.raises(CurvesError, match="run.sp: no such file"):
        tool.corner_of(tmp_path)


@pytest.mark.parametrize("name, expected", [("curves_cells_extracted.spice", "extracted"),
                                            ("curves_cells_schematic.spice", "schematic")])
def test_core_of(name, expected):
    assert tool.core_of(CASES / name) == expected


def test_core_of_extracted_but_undefined(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* vga_core, extracted by the project\n.subckt vga_gm12 INP INM\n.ends\n")
    with pytest.raises(CurvesError, match="does not define it"):
        tool.core_of(path)


# frequency response

def test_responses(tmp_path):
    curves = tool.responses(run_folder(tmp_path / "bw", "bw"))
    assert [curve[0] for curve in curves] == [1, 9, 16]
    assert [curve[1] for curve in curves] == [1.0, 1.1, 1.2]
    for _, _, frequency, gain, corner in curves:
        assert frequency[0] == pytest.approx(1e5)
        assert gain[0] == pytest.approx(20 * math.log10(2), abs=1e-4)
        # five points a decade put the crossing within 3% of the 30 MHz pole
        assert corner == pytest.approx(30e6, rel=0.03)


def test_responses_garbled_file(tmp_path):
    folder = run_folder(tmp_path / "bw", "bw")
    shutil.copy(CASES / "curves_garbled.dat", folder / "ac_1.2000_00.dat")
    with pytest.raises(CurvesError, match=r"ac_1\.2000_00\.dat, line 2: non-numeric value"):
        tool.responses(folder)


@pytest.mark.parametrize("printed, edited, message", [
    ("bw9_mhz = 29.2992\n", "bw9_mhz = 31.0000\n", "bandwidth at 9 dB: 29.3 read here, 31 printed"),
    ("vc16 = 1.2000\n", "", "has no figure vc16")])
def test_responses_against_the_printed_figures(tmp_path, printed, edited, message):
    folder = run_folder(tmp_path / "bw", "bw")
    log = folder / "command.log"
    log.write_text(log.read_text().replace(printed, edited))
    with pytest.raises(CurvesError, match=message):
        tool.responses(folder)


# settling

def test_settling(tmp_path):
    time, output, final, settle = tool.settling(run_folder(tmp_path / "settle", "settle"))
    assert final == pytest.approx(0.2, rel=1e-6)
    assert settle == pytest.approx(8e-9 * math.log(100), rel=0.02)
    assert output[0] == pytest.approx(0.05)


def test_settling_garbled(tmp_path):
    folder = run_folder(tmp_path / "settle", "settle")
    lines = (folder / "settle.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (folder / "settle.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(CurvesError, match="line 41: non-numeric value"):
        tool.settling(folder)


# noise

def test_noise(tmp_path):
    frequency, density, at_point = tool.noise(run_folder(tmp_path / "curves", "curves"))
    assert frequency[[0, -1]] == pytest.approx([1e4, 1e8])
    assert density[-1] == pytest.approx(12 * math.sqrt(1 + 1e-2), rel=1e-6)
    assert at_point == pytest.approx(14.6969)


def test_noise_zero_density(tmp_path):
    folder = run_folder(tmp_path / "curves", "curves")
    lines = (folder / "noise_spectrum.dat").read_text().splitlines()
    words = lines[3].split()
    words[1] = "0.0"
    lines[3] = "  ".join(words)
    (folder / "noise_spectrum.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(CurvesError, match="zero frequency or density"):
        tool.noise(folder)


# a file missing from a run folder

@pytest.mark.parametrize("bench, name, read, message", [
    ("bw", "ac_1.1000_00.dat", tool.responses, r"ac_1\.1000_00\.dat: file not found"),
    ("settle", "post.log", tool.settling, "post.log: no such file"),
    ("curves", "noise_spectrum.dat", tool.noise, "noise_spectrum.dat: file not found")])
def test_missing_file(tmp_path, bench, name, read, message):
    folder = run_folder(tmp_path / bench, bench)
    (folder / name).unlink()
    with pytest.raises(CurvesError, match=message):
        read(folder)


# THD against level

def test_thd_points():
    series, failed = tool.thd_points(CASES / "curves_thd.csv")
    assert list(series) == [0, 9, 16]
    assert series[0]["output"] == pytest.approx([199.5, 299.0, 398.0, 497.0])
    assert np.isnan(series[9]["thd"][2]) and np.isnan(series[9]["output"][2])
    assert np.isnan(series[16]["thd"][3])
    assert failed == [{"gain_db": 9, "level_mvpp": 400, "reason": "ngspice failed in tran_1.1400_0.070963: timestep too small"},
                      {"gain_db": 16, "level_mvpp": 500, "reason": "ngspice ran past 600 s"}]


def test_thd_points_missing():
    with pytest.raises(CurvesError, match="no such file"):
        tool.thd_points(CASES / "curves_absent.csv")


@pytest.mark.parametrize("text, edited, message", [
    ("thd_pct,", "thd,", "columns .* expected"),
    ("398.0,0.099003,ok", "398.0,0.099003", "line 4: 7 columns expected"),
    ("199.5,0.024875,ok", "199.5,0.024875,skipped", "line 2: status 'skipped'"),
    ("199.5,0.024875,ok", ",,ok", "line 2: a run marked ok has no output or THD"),
    ("0.055876,ok", "-0.05,ok", r"line 3: output 299.0 mVpp or THD -0.05% is not positive")])
def test_thd_points_garbled(tmp_path, text, edited, message):
    path = tmp_path / "thd_level.csv"
    path.write_text((CASES / "curves_thd.csv").read_text().replace(text, edited, 1))
    with pytest.raises(CurvesError, match=message):
        tool.thd_points(path)


def test_thd_at_power_law():
    series, _ = tool.thd_points(CASES / "curves_thd.csv")
    assert tool.thd_at(series[0]["output"], series[0]["thd"], 400) == pytest.approx(0.1, rel=1e-4)


def test_thd_at_failed_run_in_the_bracket():
    series, _ = tool.thd_points(CASES / "curves_thd.csv")
    assert tool.thd_at(series[9]["output"], series[9]["thd"], 400) is None


def test_thd_at_no_run_above():
    series, _ = tool.thd_points(CASES / "curves_thd.csv")
    assert tool.thd_at(series[16]["output"], series[16]["thd"], 400) is None


# the whole drawing

def test_draw(build, tmp_path):
    images, table = tmp_path / "img", tmp_path / "curves.md"
    with pytest.raises(CurvesError, match="failed THD runs: 2"):
        tool.draw(build, images, table)
    for name in ("response", "settling", "noise_spectrum", "thd_vs_level"):
        assert png_size(images / f"{name}.png") == (700, 400)
    text = table.read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by `make curves` (tools/curves.py)")
    assert "| 9 | 400 | ngspice failed in tran_1.1400_0.070963: timestep too small |" in text
    assert "| 16 | 500 | ngspice ran past 600 s |" in text
    assert "0.100% at 0 dB, not measured at 9 dB, not measured at 16 dB" in text
    assert "vga_core schematic" in text and "ss_hot, 1.71 V, 85 C" in text


def test_draw_reports_a_failed_bench(build, tmp_path):
    runs = json.loads((build / "runs.json").read_text())
    runs["benches"]["bw"]["status"] = 1
    (build / "runs.json").write_text(json.dumps(runs))
    with pytest.raises(CurvesError, match="exited non-zero: bw"):
        tool.draw(build, tmp_path / "img", tmp_path / "curves.md")
    assert "The bw bench exited with status 1" in (tmp_path / "curves.md").read_text()


def test_draw_without_run_folder(build, tmp_path):
    runs = json.loads((build / "runs.json").read_text())
    runs["benches"]["settle"]["folder"] = None
    (build / "runs.json").write_text(json.dumps(runs))
    with pytest.raises(CurvesError, match="no run folder for settle"):
        tool.draw(build, tmp_path / "img", tmp_path / "curves.md")


def test_draw_without_runs(tmp_path):
    with pytest.raises(CurvesError, match="runs.json: no such file"):
        tool.draw(tmp_path, tmp_path / "img", tmp_path / "curves.md")


# the bench's own helpers

def test_without_core():
    text = bench.without_core((CASES / "curves_cells_extracted.spice").read_text())
    assert "vga_core" not in text
    assert ".subckt vga_gm12 INP INM OUTP OUTM VBN VSS" in text
    assert text.startswith("* The cells of bench curves\n\n* vga_gm12\n")


def test_without_core_when_not_listed():
    # the whole VGA is listed once it is drawn, and there is no core to drop
    text = (CASES / "curves_cells_schematic.spice").read_text()
    assert bench.without_core(text) == text


def test_without_core_listed_twice():
    text = (CASES / "curves_cells_schematic.spice").read_text() + ".subckt vga_core A\n.ends\n" * 2
    with pytest.raises(SimulationError, match="define vga_core 2 times"):
        bench.without_core(text)


def test_thd_point_records_a_failure(monkeypatch):
    def failing(vc, amplitude):
        raise SimulationError("ngspice failed in tran_1.2897_0.031698: timestep too small")
    monkeypatch.setattr(bench, "distortion", failing)
    row = bench.thd_point(1.2897, 16, 200)
    assert row["status"] == "failed: ngspice failed in tran_1.2897_0.031698: timestep too small"
    assert row["output_mvpp"] == "" and row["thd_pct"] == ""
    assert row["input_mv"] == pytest.approx(200 / 10 ** (16 / 20), abs=1e-3)


def test_thd_point(monkeypatch):
    monkeypatch.setattr(bench, "distortion", lambda vc, amplitude: (0.0011, 2 * amplitude * 10 ** (9 / 20)))
    row = bench.thd_point(1.1378, 9, 400)
    assert row["status"] == "ok"
    assert row["output_mvpp"] == pytest.approx(400, abs=0.01)
    assert row["thd_pct"] == pytest.approx(0.11)


def test_design_label_ignores_generated_docs(tmp_path, monkeypatch):
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "curves.md").write_text("old\n")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git("add", "-A")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-qm", "first")
    monkeypatch.setattr(tool, "ROOT", tmp_path)

    clean = tool.design_label()
    assert clean and not clean.endswith("-dirty")
    (tmp_path / "doc" / "curves.md").write_text("new\n")
    assert tool.design_label() == clean
    (tmp_path / "deck.sp").write_text("* changed\n")
    assert tool.design_label() == clean + "-dirty"
