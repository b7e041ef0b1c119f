import math
import shutil

import numpy as np
import pytest

from test_post import CASES, assert_clean_failure, figures, post, write_wrdata

# Overload from 300 to 500 ns, record to 1500 ns

def overload_record(tau, final, peak, cm_low, cm_high):
    time = np.linspace(0, 1500e-9, 7501)
    elapsed = np.clip(time - 500e-9, 0, None)
    during = (time > 300e-9) & (time < 500e-9)
    differential = np.where(time < 500e-9, np.where(during, peak, final),
                            final + (peak - final) * np.exp(-elapsed / tau))
    # Common mode dips and rises once each during the overload, and swings wider outside it
    common = np.full(time.size, 1.15)
    common[np.argmin(np.abs(time - 350e-9))] = cm_low
    common[np.argmin(np.abs(time - 450e-9))] = cm_high
    common[np.argmin(np.abs(time - 200e-9))] = 0.6
    common[np.argmin(np.abs(time - 510e-9))] = 1.6
    return time, common + differential / 2, common - differential / 2


def write_overload(folder, tau05=6e-9, tau10=9e-9):
    write_wrdata(folder / "overload05", *overload_record(tau05, 0.15, 0.90, 1.00, 1.17))
    write_wrdata(folder / "overload10", *overload_record(tau10, 0.15, 0.97, 1.03, 1.16))


@pytest.mark.parametrize("tau05, tau10", [(6e-9, 9e-9), (9e-9, 6e-9)])
def test_overload_known_answer(tmp_path, tau05, tau10):
    write_overload(tmp_path, tau05, tau10)
    found = figures(post("overload_post", tmp_path))
    assert found["recovery05_ns"] == pytest.approx(tau05 * math.log(0.75 / 0.0015) * 1e9, rel=0.01)
    assert found["recovery10_ns"] == pytest.approx(tau10 * math.log(0.82 / 0.0015) * 1e9, rel=0.01)
    assert found["cm_low05_v"] == pytest.approx(1.00, abs=1e-4)
    assert found["cm_high05_v"] == pytest.approx(1.17, abs=1e-4)
    assert found["cm_low10_v"] == pytest.approx(1.03, abs=1e-4)
    assert found["cm_high10_v"] == pytest.approx(1.16, abs=1e-4)
    assert found["vout_final10_mv"] == pytest.approx(150, abs=0.01)


def test_overload_output_that_stays_out(tmp_path):
    write_overload(tmp_path, tau10=400e-9)
    assert_clean_failure(post("overload_post", tmp_path), "overload_post", "does not stay")


@pytest.mark.parametrize("missing", ["overload05", "overload10"])
def test_overload_missing_run(tmp_path, missing):
    write_overload(tmp_path)
    (tmp_path / missing).unlink()
    assert_clean_failure(post("overload_post", tmp_path), "overload_post", missing)


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "ragged.dat", "nan.dat"])
def test_overload_garbled(tmp_path, case):
    write_overload(tmp_path)
    shutil.copy(CASES / case, tmp_path / "overload10")
    assert_clean_failure(post("overload_post", tmp_path), "overload_post", "overload10")


def test_overload_no_folder():
    assert_clean_failure(post("overload_post"), "overload_post", "SIGNOFF_DIR")


# Gain steps at 200 ns, record to 600 ns

STEPS = ("low_mid", "high_mid", "mid_low", "mid_high")
LEVELS = {"low_mid": (0.014, 0.08), "high_mid": (0.2, 0.08), "mid_low": (0.08, 0.014), "mid_high": (0.08, 0.2)}


def write_steps(folder, taus):
    time = np.linspace(0, 600e-9, 3001)
    elapsed = np.clip(time - 200e-9, 0, None)
    for name, tau in zip(STEPS, taus):
        before, after = LEVELS[name]
        differential = after + (before - after) * np.exp(-elapsed / tau)
        write_wrdata(folder / f"step_{name}", time, 1.15 + differential / 2, 1.15 - differential / 2)


@pytest.mark.parametrize("taus", [(10e-9, 8e-9, 6e-9, 4e-9), (4e-9, 6e-9, 8e-9, 10e-9)])
def test_steps_known_answer(tmp_path, taus):
    write_steps(tmp_path, taus)
    found = figures(post("steps_post", tmp_path))
    for name, tau in zip(STEPS, taus):
        assert found[f"t1pct_{name}_ns"] == pytest.approx(tau * math.log(100) * 1e9, rel=0.01)
    assert found["t1pct_worst_ns"] == pytest.approx(10e-9 * math.log(100) * 1e9, rel=0.01)


@pytest.mark.parametrize("missing", STEPS)
def test_steps_missing_run(tmp_path, missing):
    write_steps(tmp_path, (10e-9, 8e-9, 6e-9, 4e-9))
    (tmp_path / f"step_{missing}").unlink()
    assert_clean_failure(post("steps_post", tmp_path), "steps_post", f"step_{missing}")


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "ragged.dat", "nan.dat"])
def test_steps_garbled(tmp_path, case):
    write_steps(tmp_path, (10e-9, 8e-9, 6e-9, 4e-9))
    shutil.copy(CASES / case, tmp_path / "step_mid_high")
    assert_clean_failure(post("steps_post", tmp_path), "steps_post", "step_mid_high")


def test_steps_no_step(tmp_path):
    write_steps(tmp_path, (10e-9, 8e-9, 6e-9, 4e-9))
    time = np.linspace(0, 600e-9, 3001)
    write_wrdata(tmp_path / "step_high_mid", time, np.full(time.size, 1.19), np.full(time.size, 1.11))
    assert_clean_failure(post("steps_post", tmp_path), "steps_post", "negligible")


def test_steps_no_folder():
    assert_clean_failure(post("steps_post"), "steps_post", "SIGNOFF_DIR")
