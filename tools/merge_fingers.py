#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one multi-finger device each.

Magic extracts every gate finger as a device of its own, which makes the whole-VGA benches
about 20 times slower than the schematic. Fingers of one model, length and finger width whose
terminals join the same nets (drain and source either way round) become one device with the
summed width, nf and junction geometry, as a schematic writes it. Every other line is kept.
A net inside a child cell keeps its extracted name, CHILD_net (CHILD_GRANDCHILD_net two levels
down), onto which signoff maps a deck's probe v(xdut.xcore.xgm34.s3) of the listed cell.

    python3 tools/merge_fingers.py build/extracted/vga_core.spice build/extracted/vga_core.merged.spice
"""

import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|t|g|k|m|u|n|p|f|a)?$", re.I)
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(token, where):
    match = NUMBER.match(token)
    if not match:
        raise NetlistError(f"{where}: {token!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX[(match.group(2) or "").lower()]


def logical_lines(text):
    lines = []
    for number_, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_, line))
    return lines


def finger(tokens, where):
    """Terminals, model and parameters of one extracted MOS line, or None for any other line."""
    if len(tokens) < 6 or not tokens[0].lower().startswith("x") or not MOS.match(tokens[5]):
        return None
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"{where}: {token!r} is not a parameter")
        name, value = token.split("=", 1)
        parameters[name.lower()] = number(value, where)
    missing = [name for name in ("w", "l", *GEOMETRY) if name not in parameters]
    if missing:
        raise NetlistError(f"{where}: {tokens[0]} has no {', '.join(missing)}")
    if parameters.get("nf", 1) != 1 or parameters.get("m", 1) != 1:
        raise NetlistError(f"{where}: {tokens[0]} is already a multiple device")
    drain, gate, source, body = tokens[1:5]
    return dict(drain=drain, gate=gate, source=source, body=body, model=tokens[5], **parameters)


def merge(text):
    """The netlist with the parallel fingers of each subcircuit merged."""
    out, groups, order = [], {}, []
    count = [0]

    def flush():
        for key in order:
            group = groups[key]
            first = group[0]
            total = {name: 0.0 for name in ("w", *GEOMETRY)}
            for device in group:
                total["w"] += device["w"]
                flipped = (device["drain"], device["source"]) != (first["drain"], first["source"])
                total["ad"] += device["as" if flipped else "ad"]
                total["as"] += device["ad" if flipped else "as"]
                total["pd"] += device["ps" if flipped else "pd"]
                total["ps"] += device["pd" if flipped else "ps"]
            count[0] += 1
            out.append(f"XM{count[0]} {first['drain']} {first['gate']} {first['source']} {first['body']} {first['model']} "
                       f"w={total['w']:.6g} l={first['l']:.6g} nf={len(group)} "
                       + " ".join(f"{name}={total[name]:.6g}" for name in GEOMETRY))
        groups.clear()
        order.clear()

    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        tokens = line.split()
        if tokens and tokens[0].lower() == ".ends":
            flush()
        device = finger(tokens, where) if tokens else None
        if device is None:
            out.append(line)
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["body"], ends, round(device["l"], 6), round(device["w"], 6))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    if order:
        raise NetlistError("a device lies outside any .subckt ... .ends")
    return "\n".join(out) + "\n"


def main(source, target):
    try:
        text = Path(source).read_text()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    Path(target).write_text(merged)
    before = sum(1 for _, line in logical_lines(text) if finger(line.split(), "") is not None)
    after = sum(1 for line in merged.splitlines() if line.startswith("XM"))
    print(f"merge_fingers: {before} fingers into {after} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    main(*sys.argv[1:])
