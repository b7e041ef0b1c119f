import math
import shutil

import numpy as np
import pytest

import model_bench
from vgasim import SimulationError

from model.vga import Drive

CASES = model_bench.ROOT / "tests" / "cases"


def test_shared_conditions_give_the_vc_points():
    conditions = model_bench.shared_conditions()
    assert model_bench.vc_points(conditions) == pytest.approx(np.arange(0.75, 1.551, 0.1))
    assert model_bench.vc_points(conditions, "steer") == pytest.approx([0.75, 0.95, 1.15, 1.35, 1.55])
    assert conditions["noise_vc_quad"] == pytest.approx(1.15)
    assert conditions["noise_vc"] == pytest.approx(1.55)


@pytest.mark.parametrize("name, message", [("model_conditions_garbled.spice", "vc_step is not a number"),
                                           ("model_conditions_short.spice", "no noise_vc, noise_vc_quad"),
                                           ("absent.spice", "cannot be read")])
def test_garbled_or_missing_conditions_fail(name, message):
    with pytest.raises(SimulationError, match=message):
        model_bench.shared_conditions(CASES / name)


def test_table_has_input_rows_and_level_columns():
    x, y, z = model_bench.table(CASES / "model_table.dat")
    assert x == pytest.approx([-0.2, -0.1, 0.0, 0.1, 0.2])
    assert y == pytest.approx([-0.3, -0.1, 0.1, 0.3])
    assert z.shape == (5, 4)
    assert z == pytest.approx(1e-3 * x[:, np.newaxis] - 1e-4 * y[np.newaxis, :], abs=1e-15)
    assert Drive(x, y, z).slopes[0] == pytest.approx(1e-3)


@pytest.mark.parametrize("name, message", [("model_table_short.dat", "not a whole table"),
                                           ("garbled.dat", "non-numeric"), ("absent.dat", "not found")])
def test_garbled_or_missing_table_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        model_bench.table(CASES / name)


# noise spectra of the output bench
def sweep_folder(tmp_path, monkeypatch, *names):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in names:
        shutil.copy(CASES / "model_noise_sweep.txt", tmp_path / name)


def test_noise_currents_group_the_devices_at_each_frequency(tmp_path, monkeypatch):
    sweep_folder(tmp_path, monkeypatch, "output_noise.raw")
    frequency, currents = model_bench.noise_currents("output_noise.raw")
    assert frequency == pytest.approx([1e6, 1e7])
    assert currents["in12"] == pytest.approx([1.5e-11, 3.0e-11])
    assert currents["in34"] == pytest.approx([1.8e-11, 1.8e-11])
    assert currents["inquad"] == pytest.approx([6e-12, 6e-12])
    assert currents["rest"] == pytest.approx([3e-12, 6e-12])


def test_block_noise_refers_gm34_and_the_quad_to_their_splits(tmp_path, monkeypatch):
    sweep_folder(tmp_path, monkeypatch, "output_noise.raw", "output_noise_quad.raw")
    noise = model_bench.block_noise(0.5, 0.6)
    assert noise["in34"].density == pytest.approx([3.6e-11, 3.6e-11])
    assert noise["inquad"].density == pytest.approx([7.5e-12, 7.5e-12])
    assert noise["in56"].frequency == pytest.approx([1e6, 1e7])


def garble_sweep(text, how):
    if how == "one point":
        return text.replace("No. Points: 2", "No. Points: 1").split(" 1\t1.0")[0]
    if how == "cut short":
        return "\n".join(text.splitlines()[:-4]) + "\n"
    if how == "integrated":
        return text.replace("Noise Spectral Density Curves", "Integrated Noise")
    if how == "falling":
        return text.replace("1.000000000000000e+07", "1.000000000000000e+05")
    if how == "non-numeric":
        return text.replace("1.800000000000000e-11", "1.8e-11x")
    raise ValueError(how)


@pytest.mark.parametrize("how, message", [("one point", "holds 1 frequencies, expected at least 2"),
                                          ("cut short", "truncated or garbled"),
                                          ("integrated", "not noise spectra"),
                                          ("falling", "no frequency that rises"),
                                          ("non-numeric", "non-numeric")])
def test_garbled_noise_sweep_fails(tmp_path, monkeypatch, how, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "output_noise.raw").write_text(garble_sweep((CASES / "model_noise_sweep.txt").read_text(), how))
    with pytest.raises(SystemExit, match=message):
        model_bench.noise_currents("output_noise.raw")


def test_absent_noise_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="cannot read"):
        model_bench.noise_currents("output_noise.raw")


# noise of the whole VGA
LOG = """vn_point 0 1000000 20.5
vn_point 0 2000000 19.5
vn_point 0 10000000 18.25
vn_point 1 1000000 9.5
vn_point 1 2000000 9
vn_point 1 1e+07 8.75
"""


def test_noise_points_by_vc_and_frequency():
    points = model_bench.noise_points(LOG, 2, [1e6, 2e6, 10e6])
    assert points == [{1e6: 20.5, 2e6: 19.5, 10e6: 18.25}, {1e6: 9.5, 2e6: 9.0, 10e6: 8.75}]


@pytest.mark.parametrize("log, message", [
    (LOG.replace("vn_point 1 2000000 9\n", ""), "printed 5 of 6 densities"),
    (LOG.replace("2000000 9\n", "3000000 9\n"), "printed 5 of 6 densities"),
    (LOG.replace("9.5", "9.5e"), "garbled"),
    (LOG.replace("8.75", "nan"), "not a positive number"),
    (LOG.replace("8.75", "-8.75"), "not a positive number"),
    ("", "printed 0 of 6 densities"),
])
def test_missing_or_garbled_noise_points_fail(log, message):
    with pytest.raises(SimulationError, match=message):
        model_bench.noise_points(log, 2, [1e6, 2e6, 10e6])


@pytest.mark.parametrize("differences", [{1: 0.3, 9: -0.5, 16: 0.1}, {1: -0.5, 9: 0.3, 16: 0.1},
                                         {1: 0.1, 9: 0.3, 16: -0.5}])
def test_worst_noise_difference_is_the_largest_either_way(differences):
    assert model_bench.worst(differences, (1, 9, 16), "noise") == pytest.approx(0.5)
    assert model_bench.worst({key: -value for key, value in differences.items()}, (1, 9, 16), "noise") == \
        pytest.approx(0.5)


def test_worst_noise_difference_keeps_to_its_gains():
    assert model_bench.worst({1: 0.2, 9: -0.1, 16: 0.9}, (1, 9), "noise") == pytest.approx(0.2)


@pytest.mark.parametrize("differences", [{1: 0.2, 9: 0.1}, {1: 0.2, 9: 0.1, 16: math.nan}])
def test_worst_noise_difference_needs_every_gain(differences):
    with pytest.raises(SimulationError, match="noise at 10 MHz has no difference at 16 dB"):
        model_bench.worst(differences, (1, 9, 16), "noise at 10 MHz")
