import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import NetlistError, merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            tokens = line.split()
            parameters = dict(token.split("=") for token in tokens[6:])
            found[tuple(tokens[1:6]) + (parameters["l"],)] = {name: float(value) for name, value in parameters.items()}
    return found


def test_parallel_fingers_merge_either_way_round():
    merged = devices(merge(CASE.read_text()))
    pair = merged[("D1", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8", "0.5")]
    assert pair["w"] == pytest.approx(20)
    assert pair["nf"] == 2
    # X1 is drawn source first, so its ad counts as source area
    assert pair["ad"] == pytest.approx(1.45 + 1.45)
    assert pair["as"] == pytest.approx(2.9 + 1.45)
    assert pair["pd"] == pytest.approx(10.29 + 10.29)
    assert pair["ps"] == pytest.approx(20.58 + 10.29)


def test_other_nets_lengths_and_models_stay_apart():
    merged = devices(merge(CASE.read_text()))
    assert len(merged) == 4
    assert merged[("D2", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8", "0.5")]["nf"] == 1
    assert merged[("D1", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8", "1")]["w"] == pytest.approx(10)
    assert merged[("D1", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8_lvt", "0.5")]["nf"] == 1


def test_resistors_capacitors_and_ends_are_kept():
    text = merge(CASE.read_text())
    assert "X5 D1 S sky130_fd_pr__res_high_po_2p85 l=9.27" in text
    assert "C0 D1 VSS 2.5f" in text
    lines = text.splitlines()
    assert lines[1].startswith(".subckt pair")
    assert lines[-1] == ".ends"


def test_suffixes():
    text = ".subckt x a b\nX0 a b a b sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=266.8 ps=1.89336k w=10 l=2\n.ends\n"
    (device,) = devices(merge(text)).values()
    assert device["ps"] == pytest.approx(1893.36)


@pytest.mark.parametrize("line, words", [
    ("X0 a b a b sky130_fd_pr__nfet_01v8 ad=2.9 pd=1..2 as=1 ps=1 w=10 l=2", "not a SPICE number"),
    ("X0 a b a b sky130_fd_pr__nfet_01v8 ad=2.9 pd=1 as=1 w=10 l=2", "has no ps"),
    ("X0 a b a b sky130_fd_pr__nfet_01v8 ad=2.9 pd=1 as=1 ps=1 w=10 l=2 nf=2", "already a multiple"),
    ("X0 a b a b sky130_fd_pr__nfet_01v8 ad=2.9 pd=1 as=1 ps=1 w=10 l=2 garbage", "not a parameter"),
])
def test_garbled_device(line, words):
    with pytest.raises(NetlistError, match=words):
        merge(f".subckt x a b\n{line}\n.ends\n")


def test_device_outside_a_subcircuit():
    with pytest.raises(NetlistError, match="outside"):
        merge("X0 a b a b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=2\n")


def test_command_line(tmp_path):
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(CASE), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "5 fingers into 4 devices" in done.stdout
    missing = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(tmp_path / "none"),
                              str(target)], capture_output=True, text=True)
    assert missing.returncode != 0


def test_child_nets_keep_their_extracted_names():
    text = (".subckt vga A B VSS\n"
            "X8 xgm56_s5 A VSS sky130_fd_pr__res_high_po_2p85 l=23.16\n"
            "X9 xcore_xgm56_s5 B xgm34_s3 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.5\n"
            "C1 xcore_xgm34_s3 xbias_x 1.5f\n"
            ".ends\n")
    lines = merge(text).splitlines()
    assert lines[1] == "X8 xgm56_s5 A VSS sky130_fd_pr__res_high_po_2p85 l=23.16"
    assert lines[2] == "C1 xcore_xgm34_s3 xbias_x 1.5f"
    assert lines[3].split()[1:5] == ["xcore_xgm56_s5", "B", "xgm34_s3", "VSS"]
