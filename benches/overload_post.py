"""Recovery after 0.5 V and 1.0 V of differential overload, from the overload bench's wrdata files."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.io import read_wrdata  # noqa: E402
from measure.recovery import extremes, recovery_time  # noqa: E402

ONSET = 300e-9
RELEASE = 500e-9
TOLERANCE = 0.01

# The last 100 ns of the record, which ends 1 us after the release
FINAL_WINDOW = 100e-9

RUNS = {"05": "overload05", "10": "overload10"}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("overload_post: SIGNOFF_DIR is not set")
    figures = {}
    try:
        for label, name in RUNS.items():
            time, outp, outm = read_wrdata(Path(folder) / name, [0, 1, 3])
            recovery = recovery_time(time, outp - outm, RELEASE, TOLERANCE, FINAL_WINDOW)
            low, high = extremes(time, (outp + outm) / 2, ONSET, RELEASE)
            figures[f"recovery{label}_ns"] = f"{recovery * 1e9:.3f}"
            figures[f"cm_low{label}_v"] = f"{low:.4f}"
            figures[f"cm_high{label}_v"] = f"{high:.4f}"
            figures[f"vout_final{label}_mv"] = f"{(outp - outm)[-1] * 1e3:.3f}"
    except ValueError as error:
        sys.exit(f"overload_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
