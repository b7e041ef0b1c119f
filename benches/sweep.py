"""sweep: gain, bandwidth and THD at 400 mVpp against VC, for the datasheet's curves."""

import csv
import math

import numpy as np

from bw import response
from thd import distortion
from vgasim import VC_HIGH, VC_LOW, SimulationError, command, folder, gain_curve

from measure.bandwidth import bandwidth

OUTPUT_VPP = 0.4


def main():
    levels, gain = gain_curve(step=0.025)
    rows = []
    for vc in np.round(np.arange(VC_LOW, VC_HIGH + 0.05, 0.1), 3):
        gain_db = float(np.interp(vc, levels, gain))
        frequency, magnitude = response(vc)
        amplitude = OUTPUT_VPP / 10 ** (gain_db / 20) / 2
        thd, swing = distortion(vc, amplitude)
        rows.append({"vc_v": vc, "gain_db": round(gain_db, 3), "bw_mhz": round(bandwidth(frequency, magnitude) / 1e6, 3),
                     "thd_pct": round(thd * 100, 4), "output_mvpp": round(swing * 1e3, 1)})
        print(f"# {rows[-1]}")
    with open(folder() / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    with open(folder() / "gain.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vc_v", "gain_db"])
        writer.writerows(zip(np.round(levels, 4), np.round(gain, 4)))
    print(f"gain_low_db = {gain[0]:.3f}")
    print(f"gain_high_db = {gain[-1]:.3f}")
    print(f"thd_worst_pct = {max(row['thd_pct'] for row in rows):.4f}")
    spread = max(row["bw_mhz"] for row in rows) / min(row["bw_mhz"] for row in rows)
    print(f"bw_spread = {spread:.4f}")
    if not math.isfinite(spread):
        raise SimulationError("bandwidth spread is not a number")


if __name__ == "__main__":
    command(main, "sweep")
