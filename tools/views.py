"""The rows of the VGA on its schematics beside the same rows on its extraction."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.crossings import CrossingsError, includes, read_toml, toml_text  # noqa: E402
from tools.record import RecordError, duration, read_text, run_record  # noqa: E402

NAME = "vga_schematic"
TYPICAL = "tt"
VIEWS = ("schematic", "extracted")

# Keys of a [[cell]] or [library] that only a drawn cell has
LAYOUT_KEYS = ("layout", "extracted", "parasitics", "lef", "density", "joined", "row", "mag_path", "tap")

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$")
CONDITIONS = r"((?: [\w.]+=\S+)*)"
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")


class ViewsError(Exception):
    pass


def root_relative(path, root):
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(Path(path).resolve())


# Schematic configuration
def plan_configuration(config, out, root=ROOT):
    """The schematic configuration as data, and the plan that the record reads."""
    config = Path(config)
    try:
        configuration = read_toml(root / config)
        limit_files = includes(configuration)
        if len(limit_files) != 1:
            raise ViewsError(f"{config}: expected exactly one included limits file, found {len(limit_files)}")
        limits = read_toml(root / limit_files[0])
    except CrossingsError as error:
        raise ViewsError(str(error)) from None
    if "include" in limits:
        raise ViewsError(f"{limit_files[0]}: includes another file, which the schematic configuration does not follow")

    # The drawn cells go back to their schematics
    taken_out, cells = [], []
    for cell in configuration.get("cell", []):
        drawn = {key: cell[key] for key in LAYOUT_KEYS if key in cell}
        if drawn:
            taken_out.append({"name": cell.get("name"), **drawn})
        kept = {key: value for key, value in cell.items() if key not in LAYOUT_KEYS}
        if set(kept) - {"name"}:
            cells.append(kept)
    if not taken_out:
        raise ViewsError(f"{config}: no [[cell]] has a layout or an extraction, so its runs are already on the schematics")
    library = {key: value for key, value in configuration.get("library", {}).items() if key not in LAYOUT_KEYS}
    if drawn_library := [key for key in LAYOUT_KEYS if key in configuration.get("library", {})]:
        taken_out.append({"name": "[library]", **{key: configuration["library"][key] for key in drawn_library}})

    # The locked limits are included unchanged; only the project's part is rewritten
    new_configuration = {"include": limit_files[0]}
    for key, value in configuration.items():
        if key in ("include", "name", "fault", "cell", "library"):
            continue
        new_configuration[key] = value
    if library:
        new_configuration["library"] = library
    if cells:
        new_configuration["cell"] = cells

    corners = limits.get("corner", [])
    typical = [corner["name"] for corner in corners if corner.get("process") == TYPICAL]
    if len(typical) != 1:
        raise ViewsError(f"{limit_files[0]}: expected one corner of process {TYPICAL}, found {len(typical)}")
    rows = []
    for origin, source in (("specification", limits), ("project", configuration)):
        for row in source.get("spec", []):
            rows.append({"name": row.get("name"), "origin": origin, "figure": row.get("figure", ""),
                         "about": row.get("about", ""), "min": row.get("min"), "max": row.get("max"),
                         "unit": row.get("unit", ""), "samples": row.get("samples", 0),
                         "statistic": row.get("statistic", "worst"), "corners": row.get("corners", []),
                         "stretch": bool(row.get("stretch"))})
    benches = configuration.get("bench", [])
    drawn_names = {cell["name"] for cell in taken_out if cell["name"] != "[library]"}

    def holds_drawn(bench):
        held = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
        return bool(drawn_names & set(held))

    plan = {
        "config": str(config), "limits": limit_files[0],
        "schematic_config": root_relative(Path(out) / f"{NAME}.toml", root),
        "corners": [corner["name"] for corner in corners], "typical": typical[0],
        "taken_out": taken_out, "rows": rows, "faults": len(configuration.get("fault", [])),
        "benches": [bench["name"] for bench in benches],
        "schematic_in_both": [bench["name"] for bench in benches
                              if "/blocks/" in bench.get("deck", "")
                              or ("cell" in bench and not holds_drawn(bench))],
    }
    return new_configuration, plan


def write_configuration(config, out, root=ROOT):
    new_configuration, plan = plan_configuration(config, out, root)
    heading = [f"Generated by tools/views.py from {plan['config']}; do not edit.",
               f"{' and '.join(cell['name'] for cell in plan['taken_out'])} without layout or extraction, so every bench "
               "simulates the schematics, and without the planted faults.",
               "Run by `make views` and kept out of signoff/ so that CI never runs it."]
    try:
        text = toml_text(new_configuration, heading)
    except CrossingsError as error:
        raise ViewsError(str(error)) from None
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{NAME}.toml").write_text(text)
    (out / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    return plan


# Reading one run
def split_cells(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def read_table(path, rows):
    """The status word of each row in a run's spec/table.md, by row name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise ViewsError(f"{path}: no such file") from None
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise ViewsError(f"{path}: the first line is not signoff's table header")
    labels = {}
    for row in rows:
        labels.setdefault(row["about"] or row["name"], []).append(row["name"])
    found, unknown = {}, []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER) or not STATUS.match(cells[7]):
            raise ViewsError(f"{path}, line {number}: not a row of signoff's table: {line}")
        names = [name for name in labels.get(cells[0], []) if name not in found]
        if not names:
            unknown.append(cells[0])
            continue
        found[names[0]] = STATUS.match(cells[7]).group(1)
    return found, unknown


def parse_where(text, corners):
    """(corner, conditions, kind, count) of a values.csv place: a plain point, a sample or a statistic."""
    if found := re.fullmatch(rf"(\w+){CONDITIONS} sample (\d+)", text):
        corner, conditions, kind, count = found.group(1), found.group(2), "sample", 1
    elif found := re.fullmatch(rf"(\w+){CONDITIONS}, ({'|'.join(map(re.escape, STATISTICS))}) of (\d+) samples", text):
        corner, conditions, kind, count = found.group(1), found.group(2), found.group(3), int(found.group(4))
    elif found := re.fullmatch(rf"(\w+){CONDITIONS}", text):
        corner, conditions, kind, count = found.group(1), found.group(2), "plain", 0
    else:
        return None
    if corner not in corners:
        return None
    return corner, conditions.strip(), kind, count


def read_values(path, corners):
    """Every value in a run's spec/values.csv, by row name."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError:
        raise ViewsError(f"{path}: no such file") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise ViewsError(f"{path}: the first line is not signoff's header {','.join(VALUES_HEADER)}")
    values = {}
    for number, entry in enumerate(lines[1:], 2):
        if len(entry) != len(VALUES_HEADER) or entry[4] not in ("schematic", "configured", "layout"):
            raise ViewsError(f"{path}, line {number}: not a line of signoff's values: {','.join(entry)}")
        place = parse_where(entry[1], corners)
        try:
            value = float(entry[2])
        except ValueError:
            value = None
        if place is None or value is None:
            raise ViewsError(f"{path}, line {number}: cannot read {entry[1]!r} = {entry[2]!r}")
        corner, conditions, kind, count = place
        values.setdefault(entry[0], []).append({"corner": corner, "conditions": conditions, "kind": kind,
                                                "count": count, "value": value})
    return values


def read_report(path):
    """Verdict, left-out checks, spec items and stretch notes, and inputs of a run's report.json."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError:
        raise ViewsError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise ViewsError(f"{path}: not valid JSON ({error})") from None
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or "items" not in spec:
        raise ViewsError(f"{path}: the report has no spec check")
    items = {item["name"]: item for item in spec["items"]}
    stretch = {}
    for note in spec.get("notes", []):
        if found := re.match(r"^stretch row ([\w.+-]+), ([^:]+): (.*)$", note):
            stretch[found.group(1)] = {"status": found.group(2), "text": found.group(3)}
    return {"verdict": report.get("verdict", "none"), "name": report.get("name"), "not_run": report.get("not_run", []),
            "spec_status": spec.get("status"), "items": items, "stretch": stretch, "inputs": report.get("inputs", {})}


def read_view(folder, plan, view):
    folder = Path(folder)
    statuses, unknown = read_table(folder / "spec" / "table.md", plan["rows"])
    values = read_values(folder / "spec" / "values.csv", plan["corners"])
    report = read_report(folder / "report.json")
    if "spec" in report["not_run"]:
        raise ViewsError(f"{folder}: the {view} run left out the spec check")
    names = {row["name"] for row in plan["rows"]}
    extra = sorted(({*values} | {name for name in report["items"] if name != "corners" and "/" not in name}
                    | {*report["stretch"]}) - names)
    return {"folder": folder, "statuses": statuses, "values": values, "report": report,
            "extra": extra, "unknown": unknown}


# One row in one view
def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"at least {row['min']:g}{unit}"
    if row["max"] is not None:
        return f"at most {row['max']:g}{unit}"
    return "no limit"


def margin(row, value):
    bounds = [value - row["min"]] if row["min"] is not None else []
    bounds += [row["max"] - value] if row["max"] is not None else []
    return min(bounds, default=0.0)


def shown(row, entry, corner=True):
    where = " ".join(part for part in (entry["corner"] if corner else "", entry["conditions"]) if part)
    return f"{entry['value']:.4g}" + f" ({where})" * bool(where) + " outside" * (margin(row, entry["value"]) < 0)


def verdict(row, view):
    """pass, fail or absent for one row in one view, with the words signoff gave."""
    name, report = row["name"], view["report"]
    if name not in view["statuses"]:
        return "absent", f"the {view['name']} run has no row {name}"
    if row["stretch"]:
        note = report["stretch"].get(name)
        if note is None:
            raise ViewsError(f"{view['folder'] / 'report.json'}: no note for the stretch row {name}")
        held = note["status"].startswith(("met", "measured"))
        return "pass" if held else "fail", f"{note['status']}: {note['text']}"
    item = report["items"].get(name)
    if item is None:
        raise ViewsError(f"{view['folder'] / 'report.json'}: the spec check has no item {name}")
    text = item.get("text", "")
    if item.get("pending"):
        text += f" (open item: {item['pending']})"
    return ("pass" if item["status"] == "pass" else "fail"), text


def figures(row, view, typical):
    """The typical figure, the range over the corners and the sampled figure of a row, or why each is missing."""
    entries = view["values"].get(row["name"], [])
    status = view["statuses"].get(row["name"])
    if status is None:
        return None, f"the {view['name']} run has no row {row['name']}"
    if not entries and status == "not measured":
        return None, "not measured"
    if not entries or status == "not measured":
        raise ViewsError(f"{view['folder'] / 'spec'}: the table calls {row['name']} {status} and values.csv holds "
                         f"{len(entries)} values of it")
    plain = [entry for entry in entries if entry["kind"] == "plain"]
    sampled = [entry for entry in entries if entry["kind"] != "plain"]
    if bool(row["samples"]) != bool(sampled) or row["samples"] and plain:
        raise ViewsError(f"{view['folder'] / 'spec' / 'values.csv'}: {len(plain)} plain and {len(sampled)} sampled "
                         f"values of {row['name']}, which has {row['samples']} samples")

    if row["samples"]:
        corners = sorted({entry["corner"] for entry in sampled})
        worst = min(sampled, key=lambda entry: margin(row, entry["value"]))
        if worst["kind"] == "sample":
            words = f"worst of {len(sampled)} samples at {', '.join(corners)}"
        else:
            words = f"{worst['kind']} of {worst['count']} samples at {', '.join(corners)}"
        value = f"{worst['value']:.4g}" + " outside" * (margin(row, worst["value"]) < 0)
        return {"typical": "sampled only", "corners": "sampled only", "samples": f"{value} ({words})"}, ""

    at_typical = [entry for entry in plain if entry["corner"] == typical]
    if at_typical:
        worst = min(at_typical, key=lambda entry: margin(row, entry["value"]))
        typical_text = shown(row, worst, corner=False)
    elif row["corners"] and typical not in row["corners"]:
        typical_text = f"not held at {typical}"
    else:
        raise ViewsError(f"{view['folder'] / 'spec' / 'values.csv'}: no value of {row['name']} at {typical}")
    if {entry["corner"] for entry in plain} == {typical}:
        corners_text = f"{typical} only"
    else:
        lowest = min(plain, key=lambda entry: entry["value"])
        highest = max(plain, key=lambda entry: entry["value"])
        corners_text = f"{shown(row, lowest)} to {shown(row, highest)}"
    return {"typical": typical_text, "corners": corners_text, "samples": "not sampled"}, ""


# Record
def describe_inputs(runs, plan):
    """Refuse two runs of different designs, and runs that did not simulate what their view says."""
    schematic, extracted = (runs[view]["report"]["inputs"] for view in VIEWS)
    changed = sorted(path for path in set(schematic) & set(extracted) if schematic[path] != extracted[path])
    if changed:
        raise ViewsError(f"the two runs read different versions of {', '.join(changed)}; rerun make signoff or make views")
    files = [cell[key] for cell in plan["taken_out"] for key in ("extracted", "layout") if key in cell]
    extraction = [cell["extracted"] for cell in plan["taken_out"] if "extracted" in cell]
    if read := [path for path in files if path in schematic]:
        raise ViewsError(f"the schematic run read {', '.join(read)}")
    if unread := [path for path in extraction if path not in extracted]:
        raise ViewsError(f"the extracted run did not read {', '.join(unread)}, so it did not simulate the extraction")
    return extraction


def write_record(views_folder, extracted_folder, record):
    views_folder, extracted_folder = Path(views_folder), Path(extracted_folder)
    try:
        plan = json.loads(read_text(views_folder / "plan.json", "the plan that tools/views.py config writes"))
        schematic_run = run_record(views_folder)
        command = read_text(views_folder / "command.txt", "the schematic run's command")
        extracted_design = read_text(extracted_folder / "design.txt", "the design label that make signoff writes")
    except RecordError as error:
        raise ViewsError(str(error)) from None
    if not extracted_design:
        raise ViewsError(f"{extracted_folder / 'design.txt'} is empty")

    runs = {}
    for view, folder in (("schematic", views_folder / "run"), ("extracted", extracted_folder)):
        runs[view] = read_view(folder, plan, view) | {"name": view}
    config_name = Path(plan["config"]).stem
    if runs["extracted"]["report"]["name"] != config_name:
        raise ViewsError(f"{extracted_folder / 'report.json'} is a run of {runs['extracted']['report']['name']}, "
                         f"not of {plan['config']}")
    extraction = describe_inputs(runs, plan)

    header = ["Row", "Of", "Limit"] + [f"{view.capitalize()} {column}" for view in VIEWS
                                       for column in ("typical", "corners", "samples")] + ["Passes"]
    table = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    notes, misses, count = [], [], 0
    for row in plan["rows"]:
        cells, passing = [], []
        for view in VIEWS:
            found, reason = figures(row, runs[view], plan["typical"])
            state, words = verdict(row, runs[view])
            if found is None:
                notes.append(f"{row['name']}, {view}: {reason}" + f". {words}" * (state != "absent"))
                cells += [f"missing, note {len(notes)}"] * 3
            else:
                cells += [found["typical"], found["corners"], found["samples"]]
            if state == "pass":
                passing.append(view)
            else:
                misses.append(f"{row['name']} ({'stretch, ' * row['stretch']}{view}): {words}")
                count += not row["stretch"]
        passes = " and ".join(passing) if len(passing) < 2 else "both"
        passes = (passes or "neither") + " (stretch)" * row["stretch"]
        table.append("| " + " | ".join([row["name"], row["origin"], limit_text(row), *cells, passes]).replace("\n", " ") + " |")

    extras = [f"The {view} run holds rows that the plan does not: {', '.join(runs[view]['extra'] + runs[view]['unknown'])}."
              for view in VIEWS if runs[view]["extra"] or runs[view]["unknown"]]
    drawn = ", ".join(cell["name"] for cell in plan["taken_out"])
    extracted_command = f"signoff run {plan['config']}"
    verdicts = {view: runs[view]["report"]["verdict"] for view in VIEWS}
    left_out = runs["extracted"]["report"]["not_run"]
    lines = [
        f"<!-- Generated by tools/views.py (`make views`) from the schematic run `{command}` of `{schematic_run['design']}` "
        f"and the extracted run `{extracted_command}` of `{extracted_design}` (the last `make signoff`, "
        f"{extracted_folder}); edit the generator, not this file. -->",
        "",
        "# Rows on the schematics and on the extraction",
        "",
        f"The whole VGA is drawn, so the sign-off ({extracted_command}) simulates its extraction "
        f"({', '.join(extraction)}) in every whole-VGA bench. To see what the layout costs, `make views` runs every "
        f"row again with {drawn} taken back to the schematics. It writes {plan['schematic_config']} from "
        f"{plan['config']}, without the layout, the extraction and the planted faults, and runs it in full. "
        "The benches that never hold the drawn cell see the same netlists in both views "
        f"({', '.join(plan['schematic_in_both'])}).",
        "",
        f"The schematic run took {duration(schematic_run['seconds'])} and ended in SIGNOFF {verdicts['schematic']} "
        f"(exit status {schematic_run['status']}). The extracted run is read from {extracted_folder} and ended in "
        f"SIGNOFF {verdicts['extracted']}"
        + (f", with {', '.join(left_out)} left out" if left_out else "") + "."
        + (f" The two runs carry different design labels, but every file that both of them read is the same."
           if schematic_run["design"] != extracted_design else ""),
        "",
        "## Rows",
        "",
        f"Typical is the figure at {plan['typical']} (the worst of its points where a row sets several). Corners is the "
        "lowest and the highest figure over the corners that the row is held at, each with its corner. Samples is "
        "the worst mismatch sample, or the statistic that the row is held to. A figure beyond its limit is marked "
        "outside. Passes names the views in which signoff judged the row met, and a stretch row gates nothing.",
        "",
        *table,
        "",
    ]
    if notes:
        lines += ["## Missing figures", "", *[f"{number}. {note}" for number, note in enumerate(notes, 1)], ""]
    lines += ["## Misses", "",
              "Each line gives signoff's own words for the row. Note that signoff calls every row of a configuration "
              "of kind models \"on the schematic\", even where a cell is extracted.", ""]
    lines += [f"- {miss}" for miss in misses] or ["Every row was met in both views."]
    lines += [""]
    if extras:
        lines += extras + [""]
    lines += [
        "## Not run",
        "",
        f"The planted faults ({plan['faults']}) are left out of the schematic run, because they test the benches "
        "and the rows rather than the view, and the sign-off runs them. The benches that no row reads run in "
        "neither view.",
        "",
    ]
    Path(record).write_text("\n".join(lines))
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    config_command = commands.add_parser("config", help="write the schematic configuration")
    config_command.add_argument("config")
    config_command.add_argument("out")
    record_command = commands.add_parser("record", help="write the record of both runs")
    record_command.add_argument("views", help="the folder of make views")
    record_command.add_argument("extracted", help="the folder of the extracted sign-off run")
    record_command.add_argument("record")
    arguments = parser.parse_args()

    try:
        if arguments.command == "config":
            plan = write_configuration(arguments.config, arguments.out)
            print(f"views: {plan['schematic_config']} with {', '.join(cell['name'] for cell in plan['taken_out'])} "
                  f"on the schematics, {len(plan['rows'])} rows")
            return 0
        count = write_record(arguments.views, arguments.extracted, arguments.record)
    except ViewsError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    if count:
        print(f"views: {count} binding rows missed or not measured in a view; see {arguments.record}", file=sys.stderr)
        return 1
    print(f"views: every binding row met in both views; see {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
