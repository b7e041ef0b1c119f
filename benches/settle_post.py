"""Settling time of the differential output after the gain step, from the settle bench's wrdata file."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.io import read_wrdata  # noqa: E402
from measure.settling import settling_time  # noqa: E402

STEP = 200e-9
TOLERANCE = 0.01


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("settle_post: SIGNOFF_DIR is not set")
    try:
        time, outp, outm = read_wrdata(Path(folder) / "settle.dat", [0, 1, 3])
        settle = settling_time(time, outp - outm, STEP, TOLERANCE)
    except ValueError as error:
        sys.exit(f"settle_post: {error}")
    print(f"t1pct_ns = {settle * 1e9:.3f}")
    print(f"vout_before_mv = {(outp - outm)[time < STEP][-1] * 1e3:.3f}")
    print(f"vout_after_mv = {(outp - outm)[-1] * 1e3:.3f}")


if __name__ == "__main__":
    main()
