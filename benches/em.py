#!/usr/bin/env python3
"""Electromigration and IR drop of the drawn supplies, output tracks and via arrays.

The layout scripts write every such item with its drawn width or via count, and the devices whose
DC current it carries, into build/layout/vga.em.json (make layout). This bench takes those currents
from the operating point of the whole VGA at its corner, on the schematic, where the device names
exist, and compares each item with the kit's limits at 90 C (sky130_fd_sc_hd__nom.tlef).
"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from vgasim import VCM, SimulationError, command, run, testbench  # noqa: E402

ITEMS = ROOT / "build" / "layout" / "vga.em.json"

# mA per um of width for metal, mA per cut for vias
LIMITS = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17,
          "mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
# ohm per square for metal, ohm per cut for vias
RESISTANCE = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.0285,
              "mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
DEVICE = re.compile(r"^x\w+\s.*\s(sky130_fd_pr__[np]fet_01v8\w*)\s", re.I)
INSTANCE = re.compile(r"^(x\w+)\s.*\s(vga\w*)\s*$", re.I)


def hierarchy():
    """Every subcircuit of the netlists with its devices' models and its instances of other subcircuits."""
    cells = {}
    for path in sorted((ROOT / "netlist").glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {}
            elif words and words[0].lower() == ".ends":
                name = None
            elif name and (match := DEVICE.match(line)):
                cells[name][words[0]] = match.group(1)
            elif name and (match := INSTANCE.match(line)):
                cells[name][words[0]] = match.group(2)
    return cells


def model_of(cells, path):
    """The model of a device given by its instance path below vga, such as xcore.xgm56.xmpf1."""
    cell = "vga"
    *levels, device = path.split(".")
    for level in levels:
        if level not in cells.get(cell, {}):
            raise SimulationError(f"{path}: no instance {level} in {cell}")
        cell = cells[cell][level]
    model = cells.get(cell, {}).get(device)
    if model is None or not model.startswith("sky130_fd_pr__"):
        raise SimulationError(f"{path}: {cell} has no device {device}")
    return model


def currents(items):
    """Drain current magnitude in mA of every device that an item names, from one operating point."""
    cells = hierarchy()
    paths = sorted({device for item in items for device in item["current"]})
    control = ["op"]
    for k, path in enumerate(paths):
        model = model_of(cells, path)
        control.append(f"let i{k} = abs(@m.xdut.{path}.m{model}[id])")
        control.append(f'echo "current {path} $&i{k}"')
    log = run("em_op", testbench(VCM, schematic_core=True), "\n".join(control))
    found = dict(re.findall(r"^current (\S+) (\S+)$", log, re.M))
    missing = [path for path in paths if path not in found]
    if missing:
        raise SimulationError(f"no operating-point current for {', '.join(missing[:3])}")
    return {path: float(found[path]) * 1e3 for path in paths}


def main():
    if not ITEMS.is_file():
        raise SimulationError(f"{ITEMS.relative_to(ROOT)} is missing; make layout writes it")
    data = json.loads(ITEMS.read_text())
    items, paths = data["items"], data["paths"]
    current = currents(items + [segment for path in paths.values() for segment in path["segments"]])

    def load(entry):
        return sum(fraction * current[device] for device, fraction in entry["current"].items())

    ratios = []
    for item in items:
        if item["layer"] not in LIMITS:
            raise SimulationError(f"{item['item']}: no limit for layer {item['layer']}")
        size = item["width"] if "width" in item else item["count"]
        ratios.append((load(item) / (LIMITS[item["layer"]] * size), load(item), item))
    ratios.sort(key=lambda entry: -entry[0])
    for ratio, milliamps, item in ratios:
        size = f"{item['width']} um" if "width" in item else f"{item['count']} cuts"
        print(f"# {ratio:6.3f}  {milliamps * 1e3:8.1f} uA  {item['layer']:5s} {size:9s} {item['item']}")

    # IR drop: each segment of a path from a supply pin to its farthest source
    drops = {}
    for name, path in paths.items():
        total = 0.0
        for segment in path["segments"]:
            layer = segment["layer"]
            if "count" in segment:
                resistance = RESISTANCE[layer] / segment["count"]
            else:
                resistance = RESISTANCE[layer] * segment["length"] / segment["width"]
            total += load(segment) * resistance
        drops[name] = total
        print(f"# {total:6.3f} mV  {name}")

    print(f"worst_ratio = {ratios[0][0]:.4f}")
    print(f"items = {len(ratios)}")
    print(f"ir_drop_mv = {max(drops.values()):.4f}")


if __name__ == "__main__":
    command(main, "em")
