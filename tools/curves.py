"""Datasheet curves at typical from the bw, settle and curves benches, and their table in doc/curves.md."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from measure.bandwidth import bandwidth  # noqa: E402
from measure.io import read_wrdata  # noqa: E402
from measure.settling import FINAL_SHARE, final_value, settling_time  # noqa: E402
from thd import THD_LIMIT  # noqa: E402
from vgasim import VC_HIGH, VC_LOW  # noqa: E402

BENCHES = ("bw", "settle", "curves")
CONFIG = "signoff/vga.toml"
LIMITS = ROOT / "signoff" / "vga.limits.toml"
CORNER = "tt"
RESPONSE_DB = (1, 9, 16)
THD_DB = (0, 9, 16)
STEP = 200e-9
TOLERANCE = 0.01
NOISE_FREQUENCY = 2e6
THD_LEVEL_MVPP = 400

# Agreement asked of a figure redrawn here with the one its bench printed
AGREEMENT = 1e-3

# 700 by 400 pixels
SIZE = (7, 4)
DPI = 100


class CurvesError(Exception):
    pass


# Reading the run folders

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise CurvesError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CurvesError(f"{path}: cannot read ({error})") from None


def read_figures(path):
    """The 'name = value' lines that a bench printed, as floats."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CurvesError(f"{path}, line {number}: {match.group(1)} is not a number ({match.group(2)!r})") from None
        if not math.isfinite(value):
            raise CurvesError(f"{path}, line {number}: {match.group(1)} is {value}")
        figures[match.group(1)] = value
    return figures


def printed(figures, name, path):
    if name not in figures:
        raise CurvesError(f"{path} has no figure {name}")
    return figures[name]


def read_times(path):
    """The wall times that a bench printed as '# PART took N s'."""
    return {part: float(seconds) for part, seconds in re.findall(r"^# (\w+) took (\d+(?:\.\d*)?) s$", read_text(path), re.M)}


def corner_of(folder):
    """The run's corner, supply and temperature from the head that signoff put on its decks ('tt, 1.8 V, 27 C')."""
    folder = Path(folder)
    path = folder / "header.spice" if (folder / "header.spice").is_file() else folder / "run.sp"
    text = read_text(path)
    name = re.match(r"\*\s*(?:run at\s+)?(\w+)", text)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.I | re.M)
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.I | re.M)
    if not (name and supply and temperature):
        raise CurvesError(f"{path} does not give the corner, .param vdd and .temp")
    return f"{name.group(1)}, {supply.group(1)} V, {temperature.group(1)} C"


def core_of(cells):
    """'extracted' when the listed cells hold vga_core from its layout, else 'schematic'."""
    text = read_text(cells)
    defined = re.search(r"^\s*\.subckt\s+vga_core\s", text, re.I | re.M)
    extracted = re.search(r"^\*.*\bvga_core, extracted\b", text, re.I | re.M)
    if extracted and not defined:
        raise CurvesError(f"{cells} says vga_core is extracted but does not define it")
    return "extracted" if extracted else "schematic"


def check_agreement(ours, printed, what):
    if abs(ours - printed) > AGREEMENT * abs(printed):
        raise CurvesError(f"{what}: {ours:.4g} read here, {printed:.4g} printed by the bench")


def responses(folder):
    """(gain, VC, frequency, gain in dB, -3 dB frequency) at each gain of the bw bench, widest code."""
    folder = Path(folder)
    figures = read_figures(folder / "command.log")
    curves = []
    for target in RESPONSE_DB:
        vc = printed(figures, f"vc{target}", folder / "command.log")
        frequency, magnitude = read_data(folder / f"ac_{vc:.4f}_00.dat", [0, 1])
        if np.any(magnitude <= 0):
            raise CurvesError(f"{folder / f'ac_{vc:.4f}_00.dat'} holds a zero magnitude")
        corner = measured(bandwidth, frequency, magnitude)
        check_agreement(corner / 1e6, printed(figures, f"bw{target}_mhz", folder / "command.log"),
                        f"bandwidth at {target} dB")
        curves.append((target, vc, frequency, 20 * np.log10(magnitude), corner))
    return curves


def settling(folder):
    """Time, differential output, final value and settling time of the settle bench's step."""
    folder = Path(folder)
    time_axis, outp, outm = read_data(folder / "settle.dat", [0, 1, 3])
    output = outp - outm
    settle = measured(settling_time, time_axis, output, STEP, TOLERANCE)
    final = final_value(time_axis, output, FINAL_SHARE * (time_axis[-1] - STEP))
    check_agreement(settle * 1e9, printed(read_figures(folder / "post.log"), "t1pct_ns", folder / "post.log"),
                    "settling time")
    return time_axis, output, final, settle


def noise(folder):
    """Frequency, input-referred density in nV/rtHz, and the density that the bench printed at 2 MHz."""
    folder = Path(folder)
    frequency, density = read_data(folder / "noise_spectrum.dat", [0, 1])
    if np.any(density <= 0) or np.any(frequency <= 0):
        raise CurvesError(f"{folder / 'noise_spectrum.dat'} holds a zero frequency or density")
    at_point = printed(read_figures(folder / "command.log"), "vn2m_nv", folder / "command.log")
    return frequency, density * 1e9, at_point


def read_data(path, columns):
    try:
        return read_wrdata(path, columns)
    except ValueError as error:
        raise CurvesError(str(error)) from None


def measured(function, *arguments):
    try:
        return function(*arguments)
    except ValueError as error:
        raise CurvesError(str(error)) from None


THD_FIELDS = ("gain_db", "vc_v", "level_mvpp", "input_mv", "output_mvpp", "thd_pct", "status")


def thd_points(path):
    """Rows of thd_level.csv by gain: level, output, THD (NaN where the run failed) and the failed rows."""
    text = read_text(path)
    rows = list(csv.DictReader(text.splitlines()))
    if not rows:
        raise CurvesError(f"{path} holds no rows")
    header = tuple(rows[0].keys())
    if header != THD_FIELDS:
        raise CurvesError(f"{path}: columns {', '.join(map(str, header))}, expected {', '.join(THD_FIELDS)}")

    series = {target: {"level": [], "output": [], "thd": []} for target in THD_DB}
    failed = []
    for number, row in enumerate(rows, 2):
        if None in row.values() or None in row:
            raise CurvesError(f"{path}, line {number}: {len(THD_FIELDS)} columns expected")
        try:
            target = int(row["gain_db"])
            level = float(row["level_mvpp"])
        except ValueError:
            raise CurvesError(f"{path}, line {number}: gain or level is not a number") from None
        if target not in series:
            raise CurvesError(f"{path}, line {number}: gain {target} dB is not one of {THD_DB}")
        if row["status"] == "ok":
            try:
                output, thd = float(row["output_mvpp"]), float(row["thd_pct"])
            except ValueError:
                raise CurvesError(f"{path}, line {number}: a run marked ok has no output or THD") from None
            if not (math.isfinite(output) and math.isfinite(thd) and output > 0 and thd > 0):
                raise CurvesError(f"{path}, line {number}: output {output} mVpp or THD {thd}% is not positive")
        elif row["status"].startswith("failed"):
            output, thd = math.nan, math.nan
            failed.append({"gain_db": target, "level_mvpp": level, "reason": row["status"].partition(": ")[2] or "no reason given"})
        else:
            raise CurvesError(f"{path}, line {number}: status {row['status']!r} is neither ok nor failed")
        series[target]["level"].append(level)
        series[target]["output"].append(output)
        series[target]["thd"].append(thd)

    for target, columns in series.items():
        if not columns["level"]:
            raise CurvesError(f"{path} has no run at {target} dB")
    return {target: {key: np.array(values) for key, values in columns.items()} for target, columns in series.items()}, failed


def thd_at(output, thd, level):
    """THD at an output level, interpolated in log-log between the two runs either side; None without both."""
    finite = np.isfinite(output) & np.isfinite(thd)
    below = np.flatnonzero(finite & (output <= level))
    above = np.flatnonzero(finite & (output >= level))
    if below.size == 0 or above.size == 0:
        return None
    low, high = below[np.argmax(output[below])], above[np.argmin(output[above])]
    # a missing run between the two would hide its level, so the bracket must be neighbours
    if abs(int(high) - int(low)) > 1:
        return None
    if low == high:
        return float(thd[low])
    share = (math.log(level) - math.log(output[low])) / (math.log(output[high]) - math.log(output[low]))
    return float(math.exp(math.log(thd[low]) + share * (math.log(thd[high]) - math.log(thd[low]))))


def limit(row, key):
    """A bar of the specification's locked table."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for entry in rows:
        if entry.get("name") == row and key in entry:
            return float(entry[key])
    raise CurvesError(f"{LIMITS} has no {key} for the row {row}")


# Running the benches

def design_label():
    """The commit, with -dirty only for changes outside doc/, whose generated files a record rewrites
    (the Makefile's DESCRIBE)."""
    described = subprocess.run(["git", "describe", "--always"], cwd=ROOT, capture_output=True, text=True)
    if described.returncode != 0:
        raise CurvesError(f"git describe failed: {described.stderr.strip()}")
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":(exclude)doc"], cwd=ROOT,
                             capture_output=True, text=True)
    if changed.returncode not in (0, 1):
        raise CurvesError(f"git diff failed: {changed.stderr.strip()}")
    return described.stdout.strip() + ("-dirty" if changed.returncode else "")


def run_benches(build):
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    runs = {"design": design_label(), "benches": {}}
    for bench in BENCHES:
        command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "2"]
        print(" ".join(command), flush=True)
        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        seconds = time.monotonic() - start
        (build / f"{bench}.log").write_text(done.stdout + done.stderr)
        print(done.stdout + done.stderr, end="", flush=True)
        match = re.search(r"runs in (\S+)$", done.stdout, re.M)
        runs["benches"][bench] = {"command": " ".join(command), "status": done.returncode, "seconds": round(seconds, 1),
                                  "folder": str(Path(match.group(1)) / bench / CORNER) if match else None}
    (build / "runs.json").write_text(json.dumps(runs, indent=1) + "\n")


def read_runs(build):
    path = Path(build) / "runs.json"
    try:
        runs = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise CurvesError(f"{path}: not JSON ({error})") from None
    benches = runs.get("benches", {}) if isinstance(runs, dict) else {}
    if not isinstance(runs, dict) or "design" not in runs or set(benches) != set(BENCHES):
        raise CurvesError(f"{path}: not a record of the benches {', '.join(BENCHES)}")
    for bench, entry in benches.items():
        missing = {"command", "status", "seconds", "folder"} - set(entry)
        if missing:
            raise CurvesError(f"{path}: {bench} has no {', '.join(sorted(missing))}")
        if entry["folder"] is None:
            raise CurvesError(f"signoff printed no run folder for {bench}; see {Path(build) / (bench + '.log')}")
    return runs["design"], benches


# Plots

def new_figure(columns=1):
    return plt.subplots(1, columns, figsize=SIZE, dpi=DPI)


def finish(figure, note, path):
    figure.suptitle(note, fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def note_of(run, design, corner, core):
    return f"make curves: {run['command']}, {design}, {corner}, vga_core {core}"


def plot_response(curves, path, note):
    figure, axis = new_figure()
    for target, vc, frequency, gain, corner in curves:
        line, = axis.semilogx(frequency, gain, label=f"{target} dB (VC = {vc:.3f} V)")
        level = gain[0] - 10 * math.log10(2)
        axis.plot(corner, level, "o", color=line.get_color())
        axis.annotate(f"{corner / 1e6:.1f} MHz", (corner, level), textcoords="offset points", xytext=(6, 4), fontsize=8)
    bar = limit("bw_1db", "min") * 1e6
    axis.axvline(bar, color="grey", linestyle=":", label=f"specification's {bar / 1e6:g} MHz")
    axis.set_xlim(1e5, 1e9)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Differential gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    finish(figure, note, path)


def plot_settling(time_axis, output, final, settle, path, note):
    figure, (whole, close) = new_figure(2)
    after = (time_axis - STEP) * 1e9
    band = TOLERANCE * abs(final - np.interp(STEP, time_axis, output))
    bar = limit("settling", "max")
    for axis in (whole, close):
        axis.plot(after, output * 1e3, label="VOUTP - VOUTM")
        axis.axhspan((final - band) * 1e3, (final + band) * 1e3, color="tab:green", alpha=0.25, label="1% band")
        axis.axvline(settle * 1e9, color="tab:red", linestyle="--", label=f"settled at {settle * 1e9:.1f} ns")
        axis.axvline(bar, color="grey", linestyle=":", label=f"specification's {bar:g} ns")
        axis.set_xlabel("Time after the gain step (ns)")
        axis.grid(True, alpha=0.3)
    whole.set_xlim(-20, 200)
    whole.set_ylabel("Differential output (mV)")
    whole.set_title(f"VC steps from {VC_LOW} to {VC_HIGH} V", fontsize=8)
    close.set_xlim(0, 150)
    close.set_ylim((final - 8 * band) * 1e3, (final + 8 * band) * 1e3)
    close.set_title(f"Around the final value, {final * 1e3:.1f} mV", fontsize=8)
    close.legend(fontsize=7, loc="lower right")
    finish(figure, note, path)


def plot_noise(frequency, density, at_point, path, note):
    figure, axis = new_figure()
    axis.loglog(frequency, density, label=f"VC = {VC_HIGH} V, highest gain")
    axis.plot(NOISE_FREQUENCY, at_point, "o", color="tab:red")
    axis.annotate(f"{at_point:.1f} nV/rtHz at 2 MHz", (NOISE_FREQUENCY, at_point), textcoords="offset points",
                  xytext=(6, 8), fontsize=8)
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(bottom=10 ** math.floor(math.log10(density.min())))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(ScalarFormatter())
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, note, path)


def plot_thd(series, failed, path, note):
    figure, axis = new_figure()
    for target, columns in series.items():
        axis.semilogy(columns["output"], columns["thd"], marker="o", markersize=4, label=f"{target} dB")
    if failed:
        # failed runs sit on the bottom edge at the level they aimed at
        axis.plot([entry["level_mvpp"] for entry in failed], [0.02] * len(failed), "x", color="tab:red",
                  markersize=8, transform=axis.get_xaxis_transform(), label="failed run")
    swing = limit("swing_0db", "min")
    axis.axhline(THD_LIMIT * 100, color="grey", linestyle="--", label=f"specification's {THD_LIMIT * 100:g}% THD")
    axis.axvline(swing, color="grey", linestyle=":", label=f"specification's {swing:g} mVpp")
    axis.set_xlim(0, 1050)
    axis.set_ylim(top=3 * THD_LIMIT * 100)
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.set_xlabel("Differential output at 1 MHz (mVpp)")
    axis.set_ylabel("THD (%)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    finish(figure, note, path)


# The table

def describe(run, design, corner, core):
    return f"`{run['command']}` at {design}, {corner}, vga_core {core}"


def draw(build, images, table):
    design, runs = read_runs(build)
    images, table = Path(images), Path(table)
    images.mkdir(parents=True, exist_ok=True)
    folders = {bench: ROOT / run["folder"] for bench, run in runs.items()}
    entries = []

    start = time.monotonic()
    run, folder = runs["bw"], folders["bw"]
    corner, core = corner_of(folder), core_of(folder / "cells.spice")
    curves = responses(folder)
    plot_response(curves, images / "response.png", note_of(run, design, corner, core))
    figures = ", ".join(f"{curve[4] / 1e6:.1f} MHz at {curve[0]} dB" for curve in curves)
    entries.append(("response.png", "Differential gain against frequency, code 00", describe(run, design, corner, core),
                    f"-3 dB bandwidth {figures}", f"{run['seconds']:.1f} s (bw)"))

    run, folder = runs["settle"], folders["settle"]
    corner, core = corner_of(folder), core_of(folder / "cells.spice")
    time_axis, output, final, settle = settling(folder)
    plot_settling(time_axis, output, final, settle, images / "settling.png", note_of(run, design, corner, core))
    entries.append(("settling.png", "Differential output after the lowest-to-highest gain step",
                    describe(run, design, corner, core),
                    f"settles to 1% in {settle * 1e9:.1f} ns, final value {final * 1e3:.1f} mV",
                    f"{run['seconds']:.1f} s (settle)"))

    run, folder = runs["curves"], folders["curves"]
    times = read_times(folder / "command.log")
    for part in ("noise", "thd"):
        if part not in times:
            raise CurvesError(f"{folder / 'command.log'} gives no wall time of the {part} runs")
    corner = corner_of(folder)
    core = core_of(folder / "cells_schematic_core.spice")
    frequency, density, at_point = noise(folder)
    plot_noise(frequency, density, at_point, images / "noise_spectrum.png", note_of(run, design, corner, core))
    entries.append(("noise_spectrum.png", f"Input-referred noise density at VC = {VC_HIGH} V, from .noise",
                    describe(run, design, corner, core), f"{at_point:.1f} nV/rtHz at 2 MHz",
                    f"{times['noise']:.1f} s of the curves bench's {run['seconds']:.1f} s"))

    core = core_of(folder / "cells.spice")
    series, failed = thd_points(folder / "thd_level.csv")
    plot_thd(series, failed, images / "thd_vs_level.png", note_of(run, design, corner, core))
    at_level = []
    for target, columns in series.items():
        value = thd_at(columns["output"], columns["thd"], THD_LEVEL_MVPP)
        at_level.append(f"{value:.3f}% at {target} dB" if value is not None else f"not measured at {target} dB")
    entries.append(("thd_vs_level.png", "THD at 1 MHz against differential output level",
                    describe(run, design, corner, core), f"THD at {THD_LEVEL_MVPP} mVpp {', '.join(at_level)}",
                    f"{times['thd']:.1f} s of the curves bench's {run['seconds']:.1f} s"))
    drawing = time.monotonic() - start

    write_table(table, design, runs, entries, series, failed, drawing, Path(build))
    print(table.read_text())
    troubles = [bench for bench, run in runs.items() if run["status"] != 0]
    if troubles or failed:
        raise CurvesError(f"benches that exited non-zero: {', '.join(troubles) or 'none'}; failed THD runs: {len(failed)}")


def write_table(table, design, runs, entries, series, failed, drawing, build):
    count = sum(len(columns["level"]) for columns in series.values())
    lines = ["<!-- Generated by `make curves` (tools/curves.py); edit the generator, not this file. -->", "",
             "# Datasheet curves", "",
             f"These curves show the design at `{design}` at the typical corner. `make curves` runs the bw, settle and "
             "curves benches one after another through `signoff sim`, each ngspice run on one thread and at most two "
             "runs at a time, and draws each curve from the files that its bench left in its run folder. "
             "The bandwidth and settling time are measured again from those files and agree with what the benches printed. "
             "The noise spectrum is taken with vga_core built from its schematics, as the specification asks, and "
             "every other curve with vga_core extracted from its layout.", "",
             "| Figure | Curve | Run | Key figures | Wall time |", "|---|---|---|---|---|"]
    for name, curve, run, figures, seconds in entries:
        lines.append(f"| [{name}](img/{name}) | {curve} | {run} | {figures} | {seconds} |")
    lines += ["", f"Drawing the four figures took {drawing:.1f} s.", "", "## Failed runs", ""]
    troubles = [(bench, run) for bench, run in runs.items() if run["status"] != 0]
    if not troubles and not failed:
        lines.append(f"Every bench exited cleanly and all {count} THD runs finished.")
    for bench, run in troubles:
        lines.append(f"The {bench} bench exited with status {run['status']} ({build / (bench + '.log')}).")
    if failed:
        lines += ["", f"{len(failed)} of the {count} THD runs failed and are missing from thd_vs_level.png "
                  "(crosses on its lower edge):", "",
                  "| Gain (dB) | Aimed output (mVpp) | Reason |", "|---|---|---|"]
        lines += [f"| {entry['gain_db']} | {entry['level_mvpp']:g} | {entry['reason']} |" for entry in failed]
    lines += ["", "![Frequency response](img/response.png)", "", "![Settling after the gain step](img/settling.png)", "",
              "![Input-referred noise](img/noise_spectrum.png)", "", "![THD against output level](img/thd_vs_level.png)"]
    table.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="step", required=True)
    run_parser = commands.add_parser("run", help="run the benches at typical and record their run folders")
    run_parser.add_argument("build")
    draw_parser = commands.add_parser("draw", help="draw the curves and write the table")
    draw_parser.add_argument("build")
    draw_parser.add_argument("images")
    draw_parser.add_argument("table")
    arguments = parser.parse_args()
    try:
        if arguments.step == "run":
            run_benches(arguments.build)
        else:
            draw(arguments.build, arguments.images, arguments.table)
    except CurvesError as error:
        sys.exit(f"curves: {error}")


if __name__ == "__main__":
    main()
