import math
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
INPUTS = {"settle_post": "settle.dat", "startup_post": "startup.dat", "noise_post": "noise.raw", "pd_post": "pd.dat"}


def post(script, folder=None):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, f"benches/{script}.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def assert_clean_failure(done, script, *words):
    assert done.returncode != 0
    assert "Traceback" not in done.stderr, done.stderr
    assert done.stderr.startswith(f"{script}: "), done.stderr
    for word in words:
        assert word in done.stderr, done.stderr


def write_wrdata(path, time, outp, outm):
    np.savetxt(path, np.column_stack([time, outp, time, outm]), fmt="% .10e")


# Settling after the gain step at 200 ns

def test_settle_known_answer(tmp_path):
    tau = 10e-9
    time = np.linspace(0, 600e-9, 1201)
    elapsed = np.clip(time - 200e-9, 0, None)
    differential = 0.19 - 0.17 * np.exp(-elapsed / tau)

    # A slow common-mode step must not show in the differential figures
    common = 1.15 + 0.05 * (1 - np.exp(-elapsed / (4 * tau)))
    write_wrdata(tmp_path / "settle.dat", time, common + differential / 2, common - differential / 2)

    found = figures(post("settle_post", tmp_path))
    assert found["t1pct_ns"] == pytest.approx(tau * math.log(100) * 1e9, rel=0.01)
    assert found["vout_before_mv"] == pytest.approx(20, abs=0.01)
    assert found["vout_after_mv"] == pytest.approx(190, abs=0.01)


# Wake-up after PD falls at 5 us, 25 mV in, then the excursions and the code change at 12 us

PD_RUNS = ("code00_fast", "code00_slow", "code11_fast", "code11_slow")


def wake_record(final, tau, delay=0.0, end=12e-6):
    time = np.linspace(0, end, int(round(end / 2e-9)) + 1)
    elapsed = np.clip(time - 5e-6 - delay, 0, None)
    awake = np.where(time < 1e-6, final, 0.0)
    differential = np.where(time < 5e-6, awake, final * (1 - np.exp(-elapsed / tau)))
    return time, 1.15 + differential / 2, 1.15 - differential / 2


def envelope_record(vdd=1.8, dip=0.0, peak=0.0, gate=1.8, output=1.2, well=0.0, step=0.0, end=13e-6):
    """A run's envelopes: each check's extreme sits in a short pulse at 2 us, and the
    common mode moves by ``step`` at 12 us, holds for 100 ns and decays."""
    time = np.linspace(0, end, int(round(end / 2e-9)) + 1)
    pulse = np.exp(-(((time - 2e-6) / 20e-9) ** 2))
    elapsed = np.clip(time - 12.1e-6, 0, None)
    common = 1.15 + np.where(time > 12e-6, step * np.exp(-elapsed / 50e-9), 0.0)
    columns = [common + (output - 1.15) * pulse, common, np.full_like(time, vdd), dip * pulse,
               vdd + (peak - vdd) * pulse, gate * pulse, well * pulse]
    return time, columns


def write_envelope(path, time, columns):
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]), fmt="% .10e")


def write_pd_runs(folder, **changes):
    for run in PD_RUNS:
        write_envelope(folder / f"pd_{run}", *envelope_record(**changes.get(run, {})))


@pytest.mark.parametrize("final, tau, delay", [(0.076, 0.2e-6, 0.0), (-0.05, 0.1e-6, 0.6e-6)])
def test_wake_known_answer(tmp_path, final, tau, delay):
    write_wrdata(tmp_path / "pd.dat", *wake_record(final, tau, delay))
    write_pd_runs(tmp_path)
    found = figures(post("pd_post", tmp_path))
    assert found["wake_us"] == pytest.approx((delay + tau * math.log(100)) * 1e6, rel=0.01)
    assert found["vod_on_mv"] == pytest.approx(final * 1e3, rel=1e-3)
    assert found["wake_gain"] == pytest.approx(final / 0.025, rel=1e-3)


def test_wake_ignores_the_code_change(tmp_path):
    # After 12 us the output moves with the code, which must not count against the wake-up
    time, outp, outm = wake_record(0.076, 0.2e-6, end=13e-6)
    outp = np.where(time > 12e-6, outp + 0.01, outp)
    write_wrdata(tmp_path / "pd.dat", time, outp, outm)
    write_pd_runs(tmp_path)
    found = figures(post("pd_post", tmp_path))
    assert found["wake_us"] == pytest.approx(0.2 * math.log(100), rel=0.01)
    assert found["vod_on_mv"] == pytest.approx(76, rel=1e-3)


def test_wake_never_settles(tmp_path):
    # The wake-up row loses its figure, and the gain and excursions are still printed
    time, outp, outm = wake_record(0.076, 4e-6)
    write_wrdata(tmp_path / "pd.dat", time, outp, outm)
    write_pd_runs(tmp_path)
    done = post("pd_post", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "does not settle" in done.stderr and "wake_us is not printed" in done.stderr
    found = figures(done)
    assert "wake_us" not in found
    assert found["wake_gain"] < 3.04 and "excursion_v" in found



def test_excursion_known_answer(tmp_path):
    write_wrdata(tmp_path / "pd.dat", *wake_record(0.076, 0.2e-6))
    write_pd_runs(tmp_path, code00_fast={"dip": -0.22, "output": 1.5},
                  code00_slow={"gate": 1.91, "step": -0.03},
                  code11_fast={"vdd": 1.71, "peak": 1.81, "well": 0.25},
                  code11_slow={"step": 0.02})
    found = figures(post("pd_post", tmp_path))
    assert found["diffusion_margin_v"] == pytest.approx(0.08, abs=1e-3)
    assert found["gate_margin_v"] == pytest.approx(0.04, abs=1e-3)
    assert found["output_margin_v"] == pytest.approx(0.1, abs=1e-3)
    assert found["well_margin_v"] == pytest.approx(0.05, abs=1e-3)

    # code 11 has no code change to measure
    assert found["excursion_v"] == pytest.approx(0.04, abs=1e-3)
    assert found["code_change_mv"] == pytest.approx(30, abs=0.1)


def test_excursion_set_by_the_well(tmp_path):
    write_wrdata(tmp_path / "pd.dat", *wake_record(0.076, 0.2e-6))
    write_pd_runs(tmp_path, code00_slow={"well": 0.45}, code11_fast={"gate": 1.91})
    found = figures(post("pd_post", tmp_path))
    assert found["well_margin_v"] == pytest.approx(-0.15, abs=1e-3)
    assert found["excursion_v"] == pytest.approx(-0.15, abs=1e-3)


def test_excursion_high_side(tmp_path):
    write_wrdata(tmp_path / "pd.dat", *wake_record(0.076, 0.2e-6))
    write_pd_runs(tmp_path, code11_slow={"peak": 2.2, "output": 1.7})
    found = figures(post("pd_post", tmp_path))
    assert found["diffusion_margin_v"] == pytest.approx(-0.1, abs=1e-3)
    assert found["output_margin_v"] == pytest.approx(-0.1, abs=1e-3)
    assert found["excursion_v"] == pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("run", PD_RUNS)
def test_pd_run_missing(tmp_path, run):
    write_wrdata(tmp_path / "pd.dat", *wake_record(0.076, 0.2e-6))
    write_pd_runs(tmp_path)
    (tmp_path / f"pd_{run}").unlink()
    assert_clean_failure(post("pd_post", tmp_path), "pd_post", f"pd_{run}", "not found")


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "ragged.dat", "nan.dat"])
def test_pd_run_garbled(tmp_path, case):
    write_wrdata(tmp_path / "pd.dat", *wake_record(0.076, 0.2e-6))
    write_pd_runs(tmp_path)
    shutil.copy(CASES / case, tmp_path / "pd_code00_slow")
    assert_clean_failure(post("pd_post", tmp_path), "pd_post", "pd_code00_slow")


def test_pd_run_too_few_columns(tmp_path):
    write_wrdata(tmp_path / "pd.dat", *wake_record(0.076, 0.2e-6))
    write_pd_runs(tmp_path)
    time, columns = envelope_record()
    write_envelope(tmp_path / "pd_code11_fast", time, columns[:4])
    assert_clean_failure(post("pd_post", tmp_path), "pd_post", "pd_code11_fast", "column")


@pytest.mark.parametrize("end", [11e-6, 12.2e-6])
def test_pd_run_ends_early(tmp_path, end):
    write_wrdata(tmp_path / "pd.dat", *wake_record(0.076, 0.2e-6))
    write_pd_runs(tmp_path)
    write_envelope(tmp_path / "pd_code00_fast", *envelope_record(end=end))
    assert_clean_failure(post("pd_post", tmp_path), "pd_post", "pd_code00_fast")


# Start-up after the supply ramp ends at 1 us

def startup_record(tau_p, tau_m):
    time = np.linspace(0, 20e-6, 2001)
    elapsed = np.clip(time - 1e-6, 0, None)
    ramp = np.clip(time / 1e-6, 0, 1)
    outp = np.where(time < 1e-6, 1.2 * ramp, 0.9 + 0.3 * np.exp(-elapsed / tau_p))
    outm = np.where(time < 1e-6, 0.95 * ramp, 1.15 - 0.2 * np.exp(-elapsed / tau_m))
    return time, outp, outm


@pytest.mark.parametrize("tau_p, tau_m", [(0.5e-6, 0.8e-6), (1.2e-6, 0.3e-6)])
def test_startup_known_answer(tmp_path, tau_p, tau_m):
    write_wrdata(tmp_path / "startup.dat", *startup_record(tau_p, tau_m))
    expected = max(tau_p * math.log(0.3 / 0.01), tau_m * math.log(0.2 / 0.01))
    found = figures(post("startup_post", tmp_path))
    assert found["ready_us"] == pytest.approx(expected * 1e6, rel=0.005)
    assert found["outp_v"] == pytest.approx(0.9, abs=1e-4)
    assert found["outm_v"] == pytest.approx(1.15, abs=1e-4)


def test_startup_already_settled(tmp_path):
    time, outp, outm = startup_record(1e-9, 1e-9)
    write_wrdata(tmp_path / "startup.dat", time, outp, outm)
    assert figures(post("startup_post", tmp_path))["ready_us"] == pytest.approx(0, abs=0.02)


def test_startup_still_moving(tmp_path):
    write_wrdata(tmp_path / "startup.dat", *startup_record(0.5e-6, 10e-6))
    assert_clean_failure(post("startup_post", tmp_path), "startup_post", "OUTM is still moving")


def test_startup_run_too_short(tmp_path):
    time, outp, outm = startup_record(0.5e-6, 0.8e-6)
    keep = time < 0.8e-6
    write_wrdata(tmp_path / "startup.dat", time[keep], outp[keep], outm[keep])
    assert_clean_failure(post("startup_post", tmp_path), "startup_post", "ramp end")


# Noise at 2 MHz, eight groups of known density and a gain of 8

def test_noise_known_answer(tmp_path):
    shutil.copy(CASES / "noise_raw.txt", tmp_path / "noise.raw")
    found = figures(post("noise_post", tmp_path))
    expected = {"gm12": 6.25, "gm34": 2.5, "quad": 1.25, "gm56": 1.25,
                "cmfb": 2.5, "bias": 1.25, "ctrl": 0.5, "other": 0.625}
    assert found == pytest.approx({f"vn_{block}_nv": value for block, value in expected.items()}, abs=1e-3)


# Missing and garbled inputs

@pytest.mark.parametrize("script", INPUTS)
def test_no_folder(script):
    assert_clean_failure(post(script), script, "SIGNOFF_DIR")


@pytest.mark.parametrize("script", INPUTS)
def test_no_file(tmp_path, script):
    assert_clean_failure(post(script, tmp_path), script, INPUTS[script])


@pytest.mark.parametrize("script", ["settle_post", "startup_post", "pd_post"])
@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "ragged.dat", "nan.dat"])
def test_garbled_wrdata(tmp_path, script, case):
    shutil.copy(CASES / case, tmp_path / INPUTS[script])
    assert_clean_failure(post(script, tmp_path), script, INPUTS[script])


@pytest.mark.parametrize("script", ["settle_post", "startup_post", "pd_post"])
def test_binary_wrdata(tmp_path, script):
    (tmp_path / INPUTS[script]).write_bytes(struct.pack("<8d", *range(8)) + bytes(range(128, 256)))
    assert_clean_failure(post(script, tmp_path), script, INPUTS[script])


def garble_raw(text, how):
    lines = text.splitlines()
    if how == "non-numeric":
        return text.replace("4.000000000000000e-08", "4.00000000#000000e-08")
    if how == "nan":
        return text.replace("4.000000000000000e-08", "nan")
    if how == "values cut short":
        return "\n".join(lines[:-3]) + "\n"
    if how == "variable list cut short":
        return "\n".join(line for line in lines if "xgm12.xm2." not in line) + "\n"
    if how == "no header":
        return "\n".join(lines[lines.index("Variables:"):]) + "\n"
    if how == "empty":
        return ""
    raise ValueError(how)


@pytest.mark.parametrize("how", ["non-numeric", "nan", "values cut short", "variable list cut short",
                                 "no header", "empty"])
def test_garbled_raw(tmp_path, how):
    text = (CASES / "noise_raw.txt").read_text()
    (tmp_path / "noise.raw").write_text(garble_raw(text, how))
    assert_clean_failure(post("noise_post", tmp_path), "noise_post", "noise.raw")


def test_binary_raw(tmp_path):
    # The same file as ngspice writes it without set filetype=ascii
    header = ("Title: * noise\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
              "No. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
              "\t1\tinoise_spectrum\tvoltage-density\n\t2\tonoise_spectrum\tvoltage-density\nBinary:\n")
    (tmp_path / "noise.raw").write_bytes(header.encode() + struct.pack("<3d", 2e6, 7.5e-9, 6e-8))
    assert_clean_failure(post("noise_post", tmp_path), "noise_post", "noise.raw")
