"""curves: noise spectrum at the highest gain and THD against output level, for the datasheet's curves."""

import csv
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from thd import distortion
from vgasim import (VC_HIGH, SimulationError, command, environment, folder, gain_curve, read_wrdata, run,
                    testbench, vc_for_gain)

NOISE_CONTROL = """noise v(outp,outm) vin dec 20 10k 100meg
setplot noise1
wrdata noise_spectrum.dat inoise_spectrum onoise_spectrum
noise v(outp,outm) vin lin 1 2meg 2meg
setplot noise3
let vn = inoise_spectrum * 1e9
echo "vn2m_nv = $&vn\""""

TARGETS_DB = (0, 9, 16)
LEVELS_MVPP = tuple(range(100, 1001, 100))
WORKERS = 2
FIELDS = ["gain_db", "vc_v", "level_mvpp", "input_mv", "output_mvpp", "thd_pct", "status"]


def without_core(text):
    """The listed cells less an extracted vga_core and its heading comments. Once the whole VGA is
    listed there is no vga_core among them, and the schematic VGA is built under its own name."""
    block = re.compile(r"(^\*[^\n]*vga_core[^\n]*\n)*^\s*\.subckt\s+vga_core\s.*?^\s*\.ends\b[^\n]*\n?", re.I | re.M | re.S)
    stripped, count = block.subn("", text)
    if count > 1:
        raise SimulationError(f"the listed cells define vga_core {count} times, expected at most once")
    return stripped


@contextmanager
def listed_cells(path):
    """Point $SIGNOFF_NETLIST at another cell listing for the decks written inside."""
    saved = os.environ["SIGNOFF_NETLIST"]
    os.environ["SIGNOFF_NETLIST"] = str(path)
    try:
        yield
    finally:
        os.environ["SIGNOFF_NETLIST"] = saved


def noise_spectrum():
    # The bench lists the extraction for the THD runs. The noise run builds the VGA from its
    # schematics, because the specification takes noise from the schematic.
    cells = folder() / "cells_schematic_core.spice"
    cells.write_text(without_core(Path(environment("SIGNOFF_NETLIST")).read_text()))
    with listed_cells(cells):
        log = run("noise_spectrum", testbench(VC_HIGH, noise=True, schematic_core=True), NOISE_CONTROL)
    found = re.findall(r"^vn2m_nv = (\S+)$", log, re.M)
    if len(found) != 1:
        raise SimulationError("the noise run printed no vn2m_nv")
    frequency, density = read_wrdata(folder() / "noise_spectrum.dat", [0, 1])
    if frequency[0] > 1e4 * 1.001 or frequency[-1] < 1e8 * 0.999:
        raise SimulationError(f"the noise spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not 10 kHz to 100 MHz")
    if np.any(density <= 0):
        raise SimulationError("the noise spectrum holds a zero density")
    return float(found[0])


def thd_point(vc, gain_db, level_mvpp):
    """One THD run; a failed simulation or measurement is returned as the point's status."""
    amplitude = level_mvpp / 1e3 / 10 ** (gain_db / 20) / 2
    row = {"gain_db": gain_db, "vc_v": round(vc, 4), "level_mvpp": level_mvpp, "input_mv": round(2 * amplitude * 1e3, 3),
           "output_mvpp": "", "thd_pct": "", "status": "ok"}
    try:
        thd, swing = distortion(vc, amplitude)
    except (SimulationError, ValueError) as error:
        row["status"] = f"failed: {error}"
        return row
    row["output_mvpp"] = round(swing * 1e3, 2)
    row["thd_pct"] = round(thd * 100, 5)
    return row


def main():
    start = time.monotonic()
    vn = noise_spectrum()
    print(f"vn2m_nv = {vn:.4f}")
    print(f"# noise took {time.monotonic() - start:.1f} s")

    start = time.monotonic()
    levels, gain = gain_curve()
    points = []
    for target in TARGETS_DB:
        vc = vc_for_gain(levels, gain, target)
        print(f"vc{target} = {vc:.4f}")
        points += [(vc, target, level) for level in LEVELS_MVPP]

    # two ngspice runs at a time, each on one thread
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda point: thd_point(*point), points))
    for row in rows:
        print(f"# {row}")
    print(f"# thd took {time.monotonic() - start:.1f} s")
    with open(folder() / "thd_level.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)

    failed = [row for row in rows if row["status"] != "ok"]
    print(f"thd_failed = {len(failed)}")
    if failed:
        raise SimulationError(f"{len(failed)} of {len(rows)} THD runs failed, listed in thd_level.csv")


if __name__ == "__main__":
    command(main, "curves")
