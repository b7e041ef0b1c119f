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
