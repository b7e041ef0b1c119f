#!/usr/bin/env python3
# LEF abstract of the drawn VGA from its GDS: the boundary, each labelled pin of the top cell, and
# every metal layer obstructed over the whole cell, so that a router reaches the pins only from above
# or at the boundary
import sys

import klayout.db as db

LAYERS = {(67, 20): "li1", (68, 20): "met1", (69, 20): "met2", (70, 20): "met3", (71, 20): "met4", (72, 20): "met5"}
PINS = {(68, 16): "met1", (69, 16): "met2", (70, 16): "met3", (71, 16): "met4", (72, 16): "met5"}
DIRECTIONS = {"INP": "INPUT", "INM": "INPUT", "VC": "INPUT", "VCM": "INPUT", "IREF": "INPUT", "B1": "INPUT",
              "B0": "INPUT", "PD": "INPUT", "OUTP": "OUTPUT", "OUTM": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


def um(value):
    return f"{value / 1000:.3f}"


def write(gds, lef, name="vga"):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"vga_lef: {gds} has no cell {name}")
    bound = cell.bbox()
    if bound.left != 0 or bound.bottom != 0:
        sys.exit(f"vga_lef: the cell {name} must start at the origin, not at ({um(bound.left)}, {um(bound.bottom)})")

    # pins: each label of the top cell with the pin shapes under it
    pins = {}
    for (number, datatype), metal in PINS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = cell.shapes(index)
        boxes = [shape.box for shape in shapes.each() if shape.is_box()]
        for shape in shapes.each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            under = [box for box in boxes if box.contains(db.Point(point.x, point.y))]
            if not under:
                sys.exit(f"vga_lef: the label {shape.text.string} on {metal} has no pin shape under it")
            pins.setdefault(shape.text.string, []).extend((metal, box) for box in under)
    missing = sorted(set(DIRECTIONS) - set(pins))
    extra = sorted(set(pins) - set(DIRECTIONS))
    if missing or extra:
        sys.exit(f"vga_lef: pins missing {missing}, unknown {extra}")

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {name}", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;", f"  SIZE {um(bound.width())} BY {um(bound.height())} ;"]
    for net in DIRECTIONS:
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTIONS[net]} ;", f"    USE {USES.get(net, 'SIGNAL')} ;", "    PORT"]
        for metal, box in pins[net]:
            lines += [f"      LAYER {metal} ;",
                      f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"]
        lines += ["    END", f"  END {net}"]

    # obstructions: each metal that the cell uses, over the whole cell
    lines.append("  OBS")
    for (number, datatype), metal in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None or db.Region(cell.begin_shapes_rec(index)).is_empty():
            continue
        lines += [f"    LAYER {metal} ;", f"      RECT 0.000 0.000 {um(bound.width())} {um(bound.height())} ;"]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    with open(lef, "w") as out:
        out.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: vga_lef.py VGA.gds VGA.lef")
    write(*sys.argv[1:])
