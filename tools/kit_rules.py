"""The kit's layout rules that the sign-off's KLayout deck (sky130A_mr.drc) leaves out, on every drawn cell.

licon.15, as the kit's full KLayout deck (sky130A.lydrc) states it: npc encloses every poly contact
(licon over poly) by 0.1 um, measured euclidean. A poly contact wholly or partly outside npc counts as a
miss too.

    python tools/kit_rules.py build/layout/vga_core.gds [more.gds ...]

Prints one line for each cell and rule, CELL/RULE: MISSES of CONTACTS, and exits 1 on any miss, on a GDS
that is missing or unreadable, on more than one top cell, and on a cell with no poly contact to judge
(which means the layer numbers are wrong)."""
import sys
from pathlib import Path

import klayout.db as db

POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
LICON_15 = 0.1   # um, npc enclosure of a poly contact


def rule_licon_15(path):
    """(cell name, poly contacts, contacts that miss, up to three of their centres in um) of one GDS."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    npc = region(NPC)
    contacts = region(LICON) & region(POLY)
    enclosure = npc.enclosing_check(contacts, int(round(LICON_15 / layout.dbu)), False, db.Metrics.Euclidian)
    # a contact misses once, however many of its edges are short of npc or outside it
    misses = (contacts.interacting(enclosure.second_edges()) + contacts.not_inside(npc)).merged()
    where = [polygon.bbox().center() for polygon in list(misses.each())[:3]]
    where = [(round(p.x * layout.dbu, 3), round(p.y * layout.dbu, 3)) for p in where]
    return top.name, contacts.count(), misses.count(), where


def main(paths):
    if not paths:
        print("kit_rules: no GDS given", file=sys.stderr)
        return 1
    status = 0
    for path in map(Path, paths):
        if not path.is_file():
            print(f"kit_rules: {path} is missing", file=sys.stderr)
            status = 1
            continue
        try:
            name, contacts, misses, where = rule_licon_15(path)
        except (RuntimeError, ValueError) as error:
            print(f"kit_rules: {path} cannot be read: {error}", file=sys.stderr)
            status = 1
            continue
        line = f"{name}/licon.15: {misses} of {contacts} poly contacts enclosed by npc less than {LICON_15} um"
        if misses:
            line += " at " + ", ".join(f"({x}, {y})" for x, y in where) + (" and more" if misses > 3 else "")
            status = 1
        if contacts == 0:
            line += "; no poly contact to judge"
            status = 1
        print(line)
    print("kit rules: " + ("FAIL" if status else "PASS"))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
