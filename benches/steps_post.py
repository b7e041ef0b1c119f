"""Settling after the gain steps inside the range, from the steps bench's wrdata files."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.io import read_wrdata  # noqa: E402
from measure.settling import settling_time  # noqa: E402

STEP = 200e-9
TOLERANCE = 0.01
RUNS = ("low_mid", "high_mid", "mid_low", "mid_high")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("steps_post: SIGNOFF_DIR is not set")
    figures = {}
    try:
        for name in RUNS:
            time, outp, outm = read_wrdata(Path(folder) / f"step_{name}", [0, 1, 3])
            figures[name] = settling_time(time, outp - outm, STEP, TOLERANCE)
    except ValueError as error:
        sys.exit(f"steps_post: {error}")
    for name, value in figures.items():
        print(f"t1pct_{name}_ns = {value * 1e9:.3f}")
    print(f"t1pct_worst_ns = {max(figures.values()) * 1e9:.3f}")


if __name__ == "__main__":
    main()
