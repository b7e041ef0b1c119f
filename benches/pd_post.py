"""Wake-up time of the VGA after power-down, from the pd bench's wrdata file."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.io import read_wrdata  # noqa: E402
from measure.recovery import recovery_time  # noqa: E402

PD_FALL = 5e-6
TOLERANCE = 0.01
INPUT = 0.025

# The final value is the mean over the last microsecond, well after the wake-up
FINAL_WINDOW = 1e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("pd_post: SIGNOFF_DIR is not set")
    try:
        time, outp, outm = read_wrdata(Path(folder) / "pd.dat", [0, 1, 3])
        wake = recovery_time(time, outp - outm, PD_FALL, TOLERANCE, FINAL_WINDOW)
    except ValueError as error:
        sys.exit(f"pd_post: {error}")
    print(f"wake_us = {wake * 1e6:.4f}")
    print(f"vod_on_mv = {(outp - outm)[-1] * 1e3:.3f}")
    print(f"wake_gain = {(outp - outm)[-1] / INPUT:.4f}")


if __name__ == "__main__":
    main()
