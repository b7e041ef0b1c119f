"""Crossings of the specification's corner ranges: a configuration in build/ from the locked limits, and its record."""

import argparse
import csv
import itertools
import json
import math
import re
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = "vga_crossings"

# Ranges of the specification
PROCESSES = ("ss", "ff")
PASSIVES = ("low", "high")
SUPPLIES = (1.71, 1.89)
TEMPERATURES = (-20, 85)
TYPICAL = "tt"
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}

# Main figures of the block benches: figure, what it is, unit
BLOCK_FIGURES = {
    "gm12": [("g12_ms", "Gm12 transconductance at zero input", "mS"),
             ("itail_ua", "Gm12 tail current", "uA"),
             ("idiff200_ua", "Gm12 signal current at 200 mV input", "uA")],
    "gm34": [("g34_ms", "Gm34 transconductance at zero input", "mS"),
             ("itail_ua", "Gm34 tail current", "uA"),
             ("idiff200_ua", "Gm34 signal current at 200 mV input", "uA")],
    "quad": [("aii_p200", "Quad Aii at 200 mV of VCTRL", ""),
             ("aii_09_ss", "Quad Aii at 150 mV of VCTRL", ""),
             ("aii_09_shift", "Shift of the quad split near Aii = 0.93 for a 27% tail step", "")],
    "gm56": [("vocm_v", "Output common mode, loop closed", "V"),
             ("g56_ms", "Gm56 and its loads, output conductance", "mS"),
             ("gout_ms", "Output conductance with every cell, VC = VCM", "mS")],
    "cmfb": [("vsense_bal_v", "VSENSE at balance of the loads", "V"),
             ("vref_v", "Replica level VREF", "V"),
             ("gcm_ms", "Common-mode transconductance into the loads", "mS")],
    "bias": [("vq_v", "VQ at VCM = 1.15 V", "V"),
             ("vbn_v", "VBN", "V"),
             ("idd_ua", "Bias supply current", "uA"),
             ("dvq_dvcm", "VQ tracking of VCM", ""),
             ("vq_source_margin_v", "Margin of the VQ source", "V")],
    "ctrl": [("vd075_v", "VCTRL difference at VC = 0.75 V", "V"),
             ("vd155_v", "VCTRL difference at VC = 1.55 V", "V"),
             ("vgate075_v", "Higher quad gate at VC = 0.75 V", "V"),
             ("gain_ctrl", "Control converter gain at VCM", ""),
             ("tail_margin075_v", "Margin of the VC-side tail at VC = 0.75 V", "V"),
             ("pair_margin155_v", "Margin of the VC-side device at VC = 1.55 V", "V")],
    "capbank": [("c01_pf", "Bank capacitance a side, code 01", "pF"),
                ("c10_pf", "Bank capacitance a side, code 10", "pF"),
                ("c11_pf", "Bank capacitance a side, code 11", "pF")],
}


class CrossingsError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossingsError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: not valid TOML ({error})") from None


def on_grid(value, levels):
    return any(math.isclose(value, level, abs_tol=1e-9) for level in levels)


def conditions(corner, source):
    """(process, passives, vdd, temp) of a locked corner, or None for the typical one; anything else is an error."""
    name = corner.get("name")
    if not isinstance(name, str) or not name:
        raise CrossingsError(f"{source}: a corner has no name")
    where = f"{source}: corner {name!r}"
    if extra := sorted(set(corner) - CORNER_KEYS):
        raise CrossingsError(f"{where} sets {', '.join(extra)}, which the crossings cannot carry over")
    for key in ("process", "vdd", "temp"):
        if key not in corner:
            raise CrossingsError(f"{where} has no {key}")
    process, vdd, temp = corner["process"], corner["vdd"], corner["temp"]
    for key, value in (("vdd", vdd), ("temp", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CrossingsError(f"{where}: {key} = {value!r} is not a number")

    if process == TYPICAL:
        if "res" in corner or "cap" in corner:
            raise CrossingsError(f"{where}: the typical corner sets res or cap")
        return None
    if process not in PROCESSES:
        raise CrossingsError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)} or {TYPICAL}")
    res, cap = corner.get("res"), corner.get("cap")
    if res != cap or res not in PASSIVES:
        raise CrossingsError(f"{where}: res {res!r} and cap {cap!r} must be equal and one of {', '.join(PASSIVES)}")
    if not on_grid(vdd, SUPPLIES):
        raise CrossingsError(f"{where}: vdd {vdd} is not an end of the supply range {SUPPLIES[0]} to {SUPPLIES[1]} V")
    if not on_grid(temp, TEMPERATURES):
        raise CrossingsError(f"{where}: temp {temp} is not an end of the range {TEMPERATURES[0]} to {TEMPERATURES[1]} C")
    return process, res, min(SUPPLIES, key=lambda level: abs(level - vdd)), min(TEMPERATURES, key=lambda level: abs(level - temp))


def crossing_name(process, passives, vdd, temp):
    return f"{process}_{passives}_{round(vdd * 100)}_{'cold' if temp == min(TEMPERATURES) else 'hot'}"


def crossing_corners(locked, source="limits"):
    """Every process, passives, supply and temperature combination that no locked corner already covers."""
    if not isinstance(locked, list) or not locked or not all(isinstance(corner, dict) for corner in locked):
        raise CrossingsError(f"{source}: the corners are not a list of [[corner]] tables")
    taken, names = set(), set()
    for corner in locked:
        key = conditions(corner, source)
        if corner["name"] in names:
            raise CrossingsError(f"{source}: corner {corner['name']!r} is given twice")
        names.add(corner["name"])
        if key is not None:
            taken.add(key)
    if TYPICAL not in [corner["process"] for corner in locked]:
        raise CrossingsError(f"{source}: no typical corner")

    corners = []
    for process, passives, vdd, temp in itertools.product(PROCESSES, PASSIVES, SUPPLIES, TEMPERATURES):
        if (process, passives, vdd, temp) in taken:
            continue
        name = crossing_name(process, passives, vdd, temp)
        if name in names:
            raise CrossingsError(f"{source}: corner {name!r} would be both locked and a crossing")
        corners.append({"name": name, "process": process, "vdd": vdd, "temp": temp, "res": passives, "cap": passives})
    return corners


# TOML writing, for the subset that configurations use
def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if math.isnan(value):
            return "nan"
        if math.isinf(value):
            return "inf" if value > 0 else "-inf"
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingsError(f"cannot write {value!r} as TOML")


def toml_text(data, heading):
    lines = [f"# {line}" if line else "#" for line in heading]
    lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in data.items()
              if not isinstance(value, dict) and not (isinstance(value, list) and value and isinstance(value[0], dict))]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{toml_key(key)}]"] + [f"{toml_key(name)} = {toml_value(item)}" for name, item in value.items()]
    for key, value in data.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            for entry in value:
                lines += ["", f"[[{toml_key(key)}]]"] + [f"{toml_key(name)} = {toml_value(item)}" for name, item in entry.items()]
    text = "\n".join(lines) + "\n"
    if tomllib.loads(text) != data:
        raise CrossingsError("the written TOML does not read back as the data it came from")
    return text


def includes(configuration):
    value = configuration.get("include", [])
    return [value] if isinstance(value, str) else list(value)


def bench_of(row):
    figure = row.get("figure", "")
    return figure.split(".", 1)[0] if "." in figure else None


def plan_configuration(config, out, root=ROOT):
    """The crossings' configuration and limits as data, and the plan that the record reads."""
    config = Path(config)
    configuration = read_toml(root / config)
    limit_files = includes(configuration)
    if len(limit_files) != 1:
        raise CrossingsError(f"{config}: expected exactly one included limits file, found {len(limit_files)}")
    limits_path = limit_files[0]
    limits = read_toml(root / limits_path)
    if "include" in limits:
        raise CrossingsError(f"{limits_path}: includes another file, which the crossings do not follow")
    if "corner" in configuration:
        raise CrossingsError(f"{config}: sets corners of its own, which the crossings would hide")
    corners = crossing_corners(limits.get("corner", []), limits_path)
    names = [corner["name"] for corner in corners]

    # Rows held at fewer corners keep their figure as stretch rows, because signoff refuses a row whose
    # corner is missing from the configuration.
    rows, plan_rows = {"specification": [], "project": []}, []
    for origin, source in (("specification", limits), ("project", configuration)):
        for row in source.get("spec", []):
            entry = dict(row)
            held = "every crossing"
            # each crossing fixes its own supply, which a row's own supply points would override
            if "vdd" in row.get("at", {}):
                entry["at"] = {key: value for key, value in row["at"].items() if key != "vdd"}
                if not entry["at"]:
                    entry.pop("at")
            if "corners" in row:
                if set(row["corners"]) & set(names):
                    raise CrossingsError(f"row {row.get('name')!r} names a crossing among its corners")
                held = "only at " + ", ".join(row["corners"])
                entry.pop("corners")
                entry.pop("reason", None)
                entry["stretch"] = True
            if "samples" in row:
                held = "only over mismatch at " + ", ".join(row.get("corners", ["typical"]))
            elif "corners" in row:
                pass
            elif row.get("stretch"):
                held = "as a stretch row"
            rows[origin].append(entry)
            plan_rows.append({"name": row.get("name"), "origin": origin, "figure": row.get("figure", ""),
                              "bench": bench_of(row), "min": row.get("min"), "max": row.get("max"),
                              "unit": row.get("unit", ""), "about": row.get("about", ""), "held": held})

    # Benches: every block bench, and every other bench that a row reads
    benches = [bench["name"] for bench in configuration.get("bench", [])]
    blocks = [bench["name"] for bench in configuration.get("bench", []) if "/blocks/" in bench.get("deck", "")]
    read = {row["bench"] for row in plan_rows if row["bench"]}
    whole = [name for name in benches if name in read and name not in blocks]
    if missing := sorted(set(blocks) - set(BLOCK_FIGURES)):
        raise CrossingsError(f"block benches {', '.join(missing)} have no main figures listed in tools/crossings.py")
    if not blocks or not whole:
        raise CrossingsError(f"{config}: found {len(blocks)} block benches and {len(whole)} whole-VGA benches with rows")

    new_limits = {key: value for key, value in limits.items() if key not in ("corner", "spec")}
    new_limits["corner"] = corners
    new_limits["spec"] = rows["specification"]
    limits_out = Path(out) / f"{NAME}.limits.toml"
    try:
        include = str(limits_out.resolve().relative_to(root.resolve()))
    except ValueError:
        include = str(limits_out.resolve())
    new_configuration = {"include": include}
    new_configuration.update((key, value) for key, value in configuration.items()
                             if key not in ("include", "name", "fault"))
    if rows["project"]:
        new_configuration["spec"] = rows["project"]

    drawn = sorted(cell["name"] for cell in configuration.get("cell", []) if cell.get("layout"))
    plan = {"config": str(config), "limits": limits_path, "corners": corners, "rows": plan_rows, "drawn": drawn,
            "benches": whole + blocks, "blocks": {name: BLOCK_FIGURES[name] for name in blocks},
            "not_run": sorted(set(benches) - set(whole) - set(blocks)),
            "faults": len(configuration.get("fault", []))}
    return new_limits, new_configuration, plan


def write_configuration(config, out, root=ROOT):
    new_limits, new_configuration, plan = plan_configuration(config, out, root)
    heading = [f"Generated by tools/crossings.py from {plan['config']} and {plan['limits']}; do not edit.",
               "The crossings of the corner ranges, run by `make crossings` and kept out of signoff/ so that CI never runs them."]
    limits_text = toml_text(new_limits, heading)
    configuration_text = toml_text(new_configuration, heading)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{NAME}.limits.toml").write_text(limits_text)
    (out / f"{NAME}.toml").write_text(configuration_text)
    (out / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    (out / "corners.txt").write_text("\n".join(corner["name"] for corner in plan["corners"]) + "\n")
    (out / "benches.txt").write_text(" ".join(plan["benches"]) + "\n")
    return plan


# Reading signoff sim's output
def read_run(folder, corner, benches):
    """Figures and errors of each bench, and each row's status, from one corner's signoff sim log."""
    log_path, status_path = folder / f"{corner}.log", folder / f"{corner}.status"
    if not log_path.is_file():
        return {"error": f"no log of signoff sim at {corner}"}
    log = log_path.read_text(errors="replace")
    status = status_path.read_text().strip() if status_path.is_file() else "unknown"

    figures, errors, rows = {}, {}, {}
    bench_line = re.compile(rf"^({'|'.join(map(re.escape, benches))}) {re.escape(corner)}: (.*)$")
    figure_item = re.compile(r"^([\w.+-]+)=(\S+)$")
    for line in log.splitlines():
        if found := bench_line.match(line):
            bench, text = found.groups()
            # signoff shortens a long figure line to its first items and " and N more"
            items = re.sub(r" and \d+ more$", "", text).split(", ")
            parsed = [figure_item.match(item) for item in items]
            if all(parsed):
                figures[bench] = {match.group(1): match.group(2) for match in parsed}
            else:
                errors[bench] = text
        elif found := re.match(r"^row ([\w.+-]+), ([^:]+): (.*)$", line):
            rows[found.group(1)] = (found.group(2), found.group(3))

    values = {}
    table = folder / corner / "spec" / "values.csv"
    if table.is_file():
        with open(table, newline="") as handle:
            for entry in csv.DictReader(handle):
                if entry["where"] == corner:
                    values[entry["row"]] = entry["value"]
    first = next((line for line in log.splitlines() if line.strip()), "empty log")
    return {"figures": figures, "errors": errors, "rows": rows, "values": values, "status": status, "first": first,
            "folder": folder / corner / "spec"}


def first_error(run, bench, corner):
    """The first error line of a bench's own log, for a figure that signoff printed as none."""
    for name in ("run.log", "command.log"):
        path = run["folder"] / bench / corner / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if re.search(r"\berror\b", line, re.I):
                    return line.strip()
    return "no error line in the bench's log"


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def show(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def margin(row, value):
    bounds = [value - row["min"]] if row["min"] is not None else []
    bounds += [row["max"] - value] if row["max"] is not None else []
    return min(bounds, default=0.0)


def row_cell(row, run):
    """One row at one crossing: its figure (or None) and its verdict."""
    if "error" in run:
        return None, "failed"
    if row["held"].startswith("only over mismatch"):
        return None, "not run (mismatch)"
    if row["bench"] not in run["benches"]:
        return None, f"not run (no bench {row['bench']})"
    if row["bench"] in run["errors"]:
        return None, "failed"
    status, text = run["rows"].get(row["name"], ("", ""))
    value = number(run["values"].get(row["name"]))
    if not status or status == "not measured" or value is None:
        return None, "failed"
    if row["held"].startswith("only at"):
        return value, "not held here"
    if status.startswith("met"):
        return value, "met"
    if status.startswith("missed"):
        return value, "missed (stretch)" if row["held"] == "as a stretch row" else "missed"
    return value, f"failed: signoff printed {status!r}"


def netlists(drawn):
    """How the benches saw the cells: the drawn ones extracted, the others as schematics."""
    if not drawn:
        return "every block as its schematic"
    return (f"{', '.join(drawn)} extracted from {'its' if len(drawn) == 1 else 'their'} layout and the other blocks "
            "as schematics (the noise and margins benches build the core from its schematics)")


def write_record(folder, record, elapsed=None):
    folder = Path(folder)
    if not (folder / "plan.json").is_file():
        raise CrossingsError(f"{folder / 'plan.json'}: no such file; write the configuration first")
    plan = json.loads((folder / "plan.json").read_text())
    design = (folder / "design.txt").read_text().strip() if (folder / "design.txt").is_file() else ""
    if not design:
        raise CrossingsError(f"{folder / 'design.txt'} does not name the design's commit")
    corners = [corner["name"] for corner in plan["corners"]]
    runs = {}
    for corner in corners:
        run = read_run(folder / "runs", corner, plan["benches"])
        if "error" not in run:
            run["benches"] = plan["benches"]
        runs[corner] = run

    header = ["Row", "Figure", "Limit", "Worst"] + corners
    table = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    failures, misses, trouble = {}, [], {corner: 0 for corner in corners}

    # Rows of the specification and the project
    for row in plan["rows"]:
        cells, worst = [], None
        for corner in corners:
            run = runs[corner]
            value, verdict = row_cell(row, run)
            if verdict == "failed" and "error" not in run:
                if row["bench"] in run["errors"]:
                    failures[(corner, row["bench"])] = run["errors"][row["bench"]]
                else:
                    status, text = run["rows"].get(row["name"], ("no result", "signoff printed no line for this row"))
                    failures[(corner, f"row {row['name']}")] = f"{status}: {text}"
            if verdict.startswith(("missed", "failed")):
                trouble[corner] += 1
            if verdict.startswith("missed"):
                misses.append(f"Row {row['name']} {verdict} at {corner}: {show(value)} {row['unit']} against {limit_text(row)}.")
            if verdict == "failed" and "error" not in run:
                verdict = f"failed ({row['bench']})"
            cells.append(verdict if value is None else f"{show(value)}, {verdict}")
            if value is not None and (worst is None or margin(row, value) < margin(row, worst[0])):
                worst = (value, corner)
        label = row["about"] + (" (project)" if row["origin"] == "project" else "")
        if row["held"] != "every crossing":
            label += f" (held {row['held']})"
        if worst:
            worst_text = f"{show(worst[0])} ({worst[1]})"
        else:
            worst_text = "not run" if all(cell.startswith("not run") for cell in cells) else "no figure"
        if lost := sum(cell.startswith("failed") for cell in cells):
            worst_text += f", {lost} failed"
        table.append("| " + " | ".join([label, row["figure"], limit_text(row), worst_text] + cells) + " |")

    # Main figures of the block benches
    for bench, figures in plan["blocks"].items():
        for figure, about, unit in figures:
            cells, values = [], []
            for corner in corners:
                run = runs[corner]
                if "error" in run:
                    cells.append("failed")
                elif bench in run["errors"]:
                    failures[(corner, bench)] = run["errors"][bench]
                    trouble[corner] += 1
                    cells.append(f"failed ({bench})")
                elif (value := number(printed := run["figures"].get(bench, {}).get(figure))) is None:
                    lost = [name for name, _, _ in figures if number(run["figures"].get(bench, {}).get(name)) is None]
                    failures[(corner, bench)] = (f"{', '.join(lost)} printed as none or not at all; "
                                                 f"{first_error(run, bench, corner)}")
                    trouble[corner] += 1
                    cells.append(f"failed ({printed or 'absent'})")
                else:
                    cells.append(show(value))
                    values.append(value)
            label = about + (f" ({unit})" if unit else "")
            spread = f"{show(min(values))} to {show(max(values))}" if values else "none"
            table.append("| " + " | ".join([label, f"{bench}.{figure}", "no row", spread] + cells) + " |")

    # A run that went wrong without a failed bench or row still counts
    for corner in corners:
        run = runs[corner]
        if "error" in run:
            failures[(corner, "signoff sim")] = run["error"]
        elif run["status"] not in ("0", "1") or (run["status"] == "1" and not trouble[corner]):
            failures[(corner, "signoff sim")] = f"exit status {run['status']}; the log begins: {run['first']}"

    crossings = ["| Crossing | Process | Passives | Supply (V) | Temperature (C) |", "|---|---|---|---|---|"]
    crossings += [f"| {corner['name']} | {corner['process']} | {corner['res']} | {corner['vdd']} | {corner['temp']} |"
                  for corner in plan["corners"]]

    held_elsewhere = [row["name"] for row in plan["rows"] if row["held"].startswith("only at")]
    mismatch = [row["name"] for row in plan["rows"] if row["held"].startswith("only over mismatch")]
    absent = sorted({row["bench"] for row in plan["rows"] if row["bench"] and row["bench"] not in plan["benches"]})
    lines = [
        "<!-- Generated by `make crossings` (tools/crossings.py); edit the generator, not this file. -->",
        "",
        "# Crossings of the corner ranges",
        "",
        f"The design at commit `{design}` was run at the twelve crossings of the specification's ranges that are not "
        "already locked corners: process ss or ff, passives (res and cap together) low or high, supply 1.71 or 1.89 V "
        "and temperature -20 or 85 C. The locked corners are tt, ss_cold, ss_hot, ff_cold and ff_hot.",
        "",
        "`make crossings` writes a configuration into build/crossings/ from the project's own configuration and the "
        "locked limits, with the same cells, benches and rows but these twelve corners, and checks it with "
        "`signoff validate`. It then runs `signoff sim` once at each crossing, three crossings at a time, on every "
        f"block bench and on each whole-VGA bench that a row reads ({', '.join(plan['benches'])}), with "
        f"`--samples 0`, with {netlists(plan.get('drawn', []))}. Each verdict is the one that signoff printed for "
        "that crossing."
        + (f" The whole target took {elapsed / 60:.1f} minutes." if elapsed else ""),
        "",
        "## Crossings",
        "",
        *crossings,
        "",
        "## Results",
        "",
        "A cell gives the figure and whether it meets the limit. A row that the specification holds at fewer corners is "
        "run as a stretch row and marked \"not held here\". A bench that failed to run marks its cells \"failed\", "
        "and its error is listed below the table. The worst figure is the one nearest to or furthest beyond the limit, over the crossings where the bench ran. "
        "Block benches carry no row, so their figures stand alone with their range over the crossings.",
        "",
        *table,
        "",
        "## Failures and misses",
        "",
    ]
    if failures:
        lines += ["Runs that failed, with the first line of their error:", "",
                  "| Crossing | Bench | Error |", "|---|---|---|",
                  *[f"| {corner} | {bench} | {text.replace('|', '/')} |" for (corner, bench), text in sorted(failures.items())], ""]
    else:
        lines += ["Every bench ran at every crossing.", ""]
    lines += [f"- {miss}" for miss in misses] or ["No row missed its limit at any crossing."]
    lines += [
        "",
        "## Not run",
        "",
        f"The mismatch rows ({', '.join(mismatch)}) are sampled at typical only and were left out with `--samples 0`. "
        f"The rows held at typical only ({', '.join(held_elsewhere)}) were run as stretch rows, because signoff refuses "
        "a configuration with a row limited to a corner that it lacks (\"SIGNOFF ERROR: there is no corner tt; there "
        "are ss_low_171_cold, ...\")."
        + "".join(f" The rows that read the {bench} bench "
                  f"({', '.join(row['name'] for row in plan['rows'] if row['bench'] == bench)}) were not run, "
                  "because that bench does not exist yet." for bench in absent)
        + "".join(f" The {bench} bench carries no row and was not run." for bench in plan["not_run"])
        + f" The {plan['faults']} planted faults and the lock check are left to the sign-off in CI.",
        "",
    ]
    Path(record).write_text("\n".join(lines))
    return len(failures) + sum("stretch" not in miss for miss in misses)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    config_command = commands.add_parser("config", help="write the crossings' configuration")
    config_command.add_argument("config")
    config_command.add_argument("out")
    record_command = commands.add_parser("record", help="write the record from the runs")
    record_command.add_argument("folder")
    record_command.add_argument("record")
    arguments = parser.parse_args()

    try:
        if arguments.command == "config":
            plan = write_configuration(arguments.config, arguments.out)
            print(f"crossings: {len(plan['corners'])} corners, benches {' '.join(plan['benches'])}")
            return 0
        started = Path(arguments.folder) / "started.txt"
        elapsed = time.time() - float(started.read_text()) if started.is_file() else None
        count = write_record(arguments.folder, arguments.record, elapsed)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if count:
        print(f"crossings: {count} failures and misses; see {arguments.record}", file=sys.stderr)
        return 1
    print(f"crossings: every row held at every crossing; see {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
