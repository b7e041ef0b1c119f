"""Mismatch record of the gain range: a table in doc/ and histograms in doc/img/, from the run folder of make montecarlo."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.record import RecordError, duration, run_record  # noqa: E402

BENCH = "gain"
FIGURES = ("low_db", "high_db")

# Figure, limit and which side passes: the specification's gain range and the project's margin rows
SPECIFICATION = {"low_db": (1.0, "max"), "high_db": (16.0, "min")}
MARGIN = {"low_db": (-1.5, "max"), "high_db": (17.0, "min")}


class MonteCarloError(RecordError):
    pass


def read_sample(log):
    """{figure: value} of one sample's log, or the reason it gave none. A value that is not a number is an error."""
    if not log.is_file():
        return None, "no run.log"
    printed = {figure: [] for figure in FIGURES}
    errors = []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        # signoff keeps no exit status of each ngspice run, and an analysis that fails inside the deck's
        # loop still lets it print figures, so any error line fails the sample.
        if re.match(r"\s*error\b", line, re.IGNORECASE) or "aborted" in line:
            errors.append(line.strip())
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match[1] not in printed:
            continue
        if match[2].lower() == "failed":
            value = math.nan
        else:
            try:
                value = float(match[2])
            except ValueError:
                raise MonteCarloError(f"{log}:{number}: {match[1]} reads {match[2]!r}, which is not a number") from None
        printed[match[1]].append(value)

    values, reasons = {}, [f"ngspice: {errors[0]}"] if errors else []
    for figure, found in printed.items():
        if not found:
            reasons.append(f"no {figure}")
        elif len(found) > 1:
            reasons.append(f"{figure} printed {len(found)} times")
        elif not math.isfinite(found[0]):
            reasons.append(f"{figure} printed no value")
        else:
            values[figure] = found[0]
    return (None, ", ".join(reasons)) if reasons else (values, "")


def read_corner(runs, corner, samples):
    """Parsed samples {number: values} and failed ones {number: reason} at one corner."""
    folder = Path(runs) / "spec" / BENCH
    numbers = []
    if folder.is_dir():
        for path in folder.iterdir():
            if match := re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name):
                numbers.append(int(match[1]))
    if extra := sorted(number for number in numbers if not 1 <= number <= samples):
        raise MonteCarloError(f"{folder} holds sample {extra[0]} at {corner}, beyond the {samples} asked for")

    parsed, failed = {}, {}
    for number in range(1, samples + 1):
        log = folder / f"{corner}_sample_{number}" / "run.log"
        values, reason = read_sample(log) if number in numbers else (None, "not run")
        if values is None:
            failed[number] = reason
        else:
            parsed[number] = values
    return parsed, failed


def passes(value, limit):
    bound, side = limit
    return value <= bound if side == "max" else value >= bound


def limit_text(limit):
    bound, side = limit
    return f"{'at most' if side == 'max' else 'at least'} {bound:g} dB"


def summary(parsed, figure):
    values = [sample[figure] for sample in parsed.values()]
    result = {"values": values}
    if values:
        result.update(mean=statistics.fmean(values), low=min(values), high=max(values))
        result["sigma"] = statistics.stdev(values) if len(values) > 1 else None
    for name, limits in (("specification", SPECIFICATION), ("margin", MARGIN)):
        result[name] = sum(passes(value, limits[figure]) for value in values)
    return result


def number_text(value):
    return "none" if value is None else f"{value:.2f}"


def status_lines(status, log):
    """What signoff sim said when it exited non-zero: its rows that were not met, or else its last line."""
    if status == 0:
        return []
    text = log.read_text(errors="replace").splitlines() if log.is_file() else []
    rows = [line.strip() for line in text if line.startswith("row ") and ", met" not in line]
    last = [line.strip() for line in text if line.strip()][-1:] or ["the log is empty"]
    return rows or last


def plot(results, corners, design, command, path):
    figure, axes = plt.subplots(1, 2, figsize=(7, 4), dpi=100)
    for axis, name in zip(axes, FIGURES):
        values = [value for corner in corners for value in results[corner][name]["values"]]
        for corner in corners:
            axis.hist(results[corner][name]["values"], bins=20, range=(min(values), max(values)), alpha=0.6, label=corner)
        for limits, style in ((SPECIFICATION, "-"), (MARGIN, "--")):
            axis.axvline(limits[name][0], color="black", linestyle=style, linewidth=1)
        axis.set_xlabel(f"{'Lowest' if name == 'low_db' else 'Highest'} gain at 1 MHz (dB)")
        axis.set_ylabel("Samples")
        axis.grid(True, alpha=0.4)
        axis.legend(fontsize=8, loc="upper left")
    figure.suptitle(f"{command}, design {design}; solid: specification, dashed: margin row", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def write_record(folder, record, image, corners, samples):
    """Write the table and the histograms, and return the number of failed samples and failed sims."""
    folder = Path(folder)
    run = run_record(folder)
    design, status = run["design"], run["status"]

    runs = {corner: read_corner(folder / "runs", corner, samples) for corner in corners}
    if not any(parsed for parsed, _ in runs.values()):
        raise MonteCarloError(f"no sample at {', '.join(corners)} printed {' and '.join(FIGURES)} in {folder / 'runs'}; "
                              f"signoff sim exited with status {status}, see {folder / 'sim.log'}")
    results = {corner: {name: summary(runs[corner][0], name) for name in FIGURES} for corner in corners}

    command = f"signoff sim signoff/vga.toml {BENCH} --corner {','.join(corners)} --samples {samples} -j 2"
    plot(results, corners, design, f"make montecarlo ({samples} samples at {' and '.join(corners)})", image)

    table = ["| Corner | Figure | Run | Parsed | Failed | Mean (dB) | Sigma (dB) | Min (dB) | Max (dB) "
             "| Yield, specification | Yield, margin row |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        parsed, failed = runs[corner]
        for name in FIGURES:
            result = results[corner][name]
            table.append(
                f"| {corner} | {name} | {samples} | {len(parsed)} | {len(failed)} | {number_text(result.get('mean'))} "
                f"| {number_text(result.get('sigma'))} | {number_text(result.get('low'))} | {number_text(result.get('high'))} "
                f"| {result['specification']} of {samples} ({limit_text(SPECIFICATION[name])}) "
                f"| {result['margin']} of {samples} ({limit_text(MARGIN[name])}) |")

    failures = [(corner, number, reason) for corner in corners for number, reason in sorted(runs[corner][1].items())]
    said = status_lines(status, folder / "sim.log")
    lines = [
        f"_Generated by `make montecarlo` (tools/montecarlo.py) from the design at commit `{design}`. "
        f"The sweep took {duration(run['seconds'])}._",
        "",
        "# Mismatch of the gain range",
        "",
        f"The gain bench (benches/gain.sp) sweeps VC over the pin range and prints the lowest and highest gain at 1 MHz "
        f"(low_db and high_db). We ran it for {samples} mismatch samples at each of {' and '.join(corners)} with "
        f"`{command}`, with vga_core extracted as in every whole-VGA bench. The seeds are signoff's default draw, "
        "so sample N has seed N at every corner and the corners share their device mismatch.",
        "",
        "A yield counts the samples that meet a limit out of every sample run, so a failed sample counts as a miss. "
        "The specification's gain range asks for at most 1 dB at the low end and at least 16 dB at the high end, "
        "and the project's margin rows (gain_low_margin and gain_high_margin) ask for -1.5 dB and 17 dB. "
        "Sigma is the standard deviation of the parsed samples.",
        "",
        *table,
        "",
        f"![Histograms of low_db and high_db over mismatch at {' and '.join(corners)}](img/{Path(image).name})",
        "",
        "## Failed samples",
        "",
    ]
    if failures:
        lines += ["| Corner | Sample | Reason |", "|---|---|---|",
                  *[f"| {corner} | {number} | {reason} |" for corner, number, reason in failures], ""]
    else:
        lines += ["Every sample printed both figures.", ""]
    if said:
        lines += [f"signoff sim exited with status {status}, and said:", "",
                  *[f"- {line.replace('|', '/')}" for line in said], ""]
    else:
        lines += ["signoff sim exited with status 0.", ""]
    Path(record).parent.mkdir(parents=True, exist_ok=True)
    Path(record).write_text("\n".join(lines))
    return len(failures) + (status != 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("record")
    parser.add_argument("image")
    parser.add_argument("--corners", default="tt,ff_hot")
    parser.add_argument("--samples", type=int, default=100)
    arguments = parser.parse_args()
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners or arguments.samples < 1:
        parser.error("give at least one corner and one sample")

    try:
        count = write_record(arguments.folder, arguments.record, arguments.image, corners, arguments.samples)
    except RecordError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    if count:
        print(f"montecarlo: {count} failed samples or sims; see {arguments.record}", file=sys.stderr)
        return 1
    print(f"montecarlo: every sample parsed; see {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
