"""Wake-up, node excursions and the code change after a power-down cycle, from the pd bench's wrdata files."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.io import read_wrdata, trace  # noqa: E402
from measure.recovery import recovery_time  # noqa: E402
from measure.settling import final_value  # noqa: E402

PD_RISE = 1e-6
PD_FALL = 5e-6
CODE_CHANGE = 12e-6
TOLERANCE = 0.01
INPUT = 0.025

# The final value is the mean over the last microsecond before the code change
FINAL_WINDOW = 1e-6

# Limits of the excursion figures, in volts. The well check is the error amplifier's pair against
# its own well.
JUNCTION = 0.3
GATE = 1.95
HEADROOM = 0.2
EXCURSION = ("diffusion", "gate", "output", "well")

# The common mode before the code change is the mean over its last 100 ns, and the step is
# the largest move from it in the next 500 ns at least
BEFORE_WINDOW = 100e-9
AFTER_WINDOW = 500e-9

RUNS = ("code00_fast", "code00_slow", "code11_fast", "code11_slow")


def wake_record(folder):
    """Time and differential output from PD falling up to the code change."""
    time, outp, outm = read_wrdata(folder / "pd.dat", [0, 1, 3])
    keep = time <= CODE_CHANGE
    if not keep.any() or time[keep][-1] < CODE_CHANGE - FINAL_WINDOW / 2:
        raise ValueError(f"{folder / 'pd.dat'}: the record ends before the code change at {CODE_CHANGE:g} s")
    return time[keep], (outp - outm)[keep]


def margins(path):
    """Return the smallest margin of each excursion check over the whole record, in volts."""
    time, outp, outm, vdd, low, high, gate, well = read_wrdata(path, [0, 1, 3, 5, 7, 9, 11, 13])
    for name, values in (("OUTP", outp), ("OUTM", outm), ("VDD", vdd), ("low", low), ("high", high),
                         ("gate", gate), ("well", well)):
        trace(time, values, "time", f"{path.name} {name}")
    if time[0] > PD_RISE or time[-1] < CODE_CHANGE + AFTER_WINDOW:
        raise ValueError(f"{path}: the record must run from before {PD_RISE:g} s to after "
                         f"{CODE_CHANGE + AFTER_WINDOW:g} s")
    return {
        "diffusion": float(min(np.min(low + JUNCTION), np.min(vdd + JUNCTION - high))),
        "gate": float(np.min(GATE - gate)),
        "output": float(np.min(vdd - HEADROOM - np.maximum(outp, outm))),
        "well": float(np.min(JUNCTION - well)),
    }


def code_step(path):
    """Return the largest move of the output common mode after the code change, in volts."""
    time, outp, outm = read_wrdata(path, [0, 1, 3])
    time, common = trace(time, (outp + outm) / 2, "time", f"{path.name} common mode")
    if time[0] > CODE_CHANGE - BEFORE_WINDOW or time[-1] < CODE_CHANGE + AFTER_WINDOW:
        raise ValueError(f"{path}: the record does not cover the code change at {CODE_CHANGE:g} s")
    before = time <= CODE_CHANGE
    level = final_value(time[before], common[before], BEFORE_WINDOW)
    return float(np.max(np.abs(common[~before] - level)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("pd_post: SIGNOFF_DIR is not set")
    folder = Path(folder)
    try:
        time, differential = wake_record(folder)
        found = {run: margins(folder / f"pd_{run}") for run in RUNS}
        step = max(code_step(folder / f"pd_{run}") for run in RUNS if run.startswith("code00"))
    except ValueError as error:
        sys.exit(f"pd_post: {error}")

    # A VGA that never wakes has no wake-up time, but its gain and excursions are still figures,
    # so the wake-up row alone goes without a value
    try:
        print(f"wake_us = {recovery_time(time, differential, PD_FALL, TOLERANCE, FINAL_WINDOW) * 1e6:.4f}")
    except ValueError as error:
        print(f"pd_post: {error}; wake_us is not printed", file=sys.stderr)
    vod = differential[-1]
    print(f"vod_on_mv = {vod * 1e3:.3f}")
    print(f"wake_gain = {vod / INPUT:.4f}")
    for check in ("diffusion", "gate", "output", "well"):
        print(f"{check}_margin_v = {min(run[check] for run in found.values()):.4f}")
    print(f"excursion_v = {min(run[check] for run in found.values() for check in EXCURSION):.4f}")
    print(f"code_change_mv = {step * 1e3:.3f}")


if __name__ == "__main__":
    main()
