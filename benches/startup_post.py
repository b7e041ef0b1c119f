"""Start-up time of the VGA outputs, from the startup bench's wrdata file."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.io import read_wrdata, trace  # noqa: E402

RAMP_END = 1e-6
BAND = 0.010

# The outputs must stay in the band for at least this part of the record after the ramp
MINIMUM_HOLD = 0.25


def fail(message):
    sys.exit(f"startup_post: {message}")


def ready_time(time, signal, name):
    """Return the time after RAMP_END from which the signal stays within BAND of its last value."""
    final = signal[-1]
    after = time >= RAMP_END
    times = time[after]
    error = signal[after] - final
    outside = np.flatnonzero(np.abs(error) > BAND)
    if outside.size == 0:
        return 0.0

    last = int(outside[-1])
    hold = times[-1] - times[last]
    if hold < MINIMUM_HOLD * (times[-1] - RAMP_END):
        fail(f"{name} is still moving at {times[last] * 1e6:.2f} us, "
             f"too close to the end of the run at {times[-1] * 1e6:.2f} us")

    # Band edge between the last sample outside and the first inside
    edge = BAND if error[last] > 0 else -BAND
    t0, t1 = times[last], times[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (edge - e0) * (t1 - t0) / (e1 - e0) - RAMP_END)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    try:
        time, outp, time_m, outm = read_wrdata(Path(folder) / "startup.dat", (0, 1, 2, 3))
        time, outp = trace(time, outp, "time", "v(outp)")
        if not np.array_equal(time, time_m):
            raise ValueError("v(outp) and v(outm) have different time points")
    except ValueError as error:
        fail(str(error))
    if not time[0] < RAMP_END < time[-1]:
        fail(f"the run from {time[0]:g} s to {time[-1]:g} s does not cover the ramp end")

    ready = max(ready_time(time, outp, "OUTP"), ready_time(time, outm, "OUTM"))
    print(f"ready_us = {ready * 1e6:.4f}")
    print(f"outp_v = {outp[-1]:.4f}")
    print(f"outm_v = {outm[-1]:.4f}")


if __name__ == "__main__":
    main()
