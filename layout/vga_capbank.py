#!/usr/bin/env python3
# Layout of vga_capbank (the bandwidth bank) in SKY130, drawn with klayout.db
import sys

import klayout.db as db

from draw import GAP, RING, Sheet, island, ring

# Half units of cap_mim_m3_1, two for each 0.95 pF unit of the schematic
UNIT = 15.15
PLATE = 0.2         # bottom plate beyond the top plate
ROW_GAP = 1.6       # between top plates in a column
CHANNEL = 4.5       # between the columns, for the crossing of OUTP and OUTM
PITCH = 0.8         # margin lane pitch
LANE = 0.5

# Column A from the bottom up; column B is its mirror with the sides exchanged. Each side's B0 pair
# and B1 quad then sit on the array's centre, and the upper half mirrors the lower one about the axis.
COLUMN_A = [("P", 1), ("P", 0), ("P", 1), ("M", 1), ("M", 0), ("M", 1)]
OTHER = {"P": "M", "M": "P"}

# Switch sizes from vga_capbank (W and L in um)
SWITCHES = [("xspdp", "OUT", "HOLD", 0.42, 1.0, 1), ("xsh1p", "N1", "HOLD", 4, 0.15, 1),
            ("xs1p", "N1", "B1", 20, 0.15, 2), ("xs0p", "N0", "B0", 10, 0.15, 2),
            ("xsh0p", "N0", "HOLD", 2, 0.15, 1)]

# Track heights of the switch row above its diffusion top and below its origin
ABOVE = {"VSS": 0.52, "OUT": 1.32, "N1": 2.12, "N0": 2.92}
BELOW = {"B1": -0.52, "B0": -1.32, "HOLD": -2.12}


def unit(sheet, x, y):
    """One half unit: top plate on capm with via3 up to met4, bottom plate on met3."""
    sheet.box("m3", x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE)
    sheet.box("capm", x, y, x + UNIT, y + UNIT)
    sheet.cuts("via3", x + 0.2, y + 0.2, x + UNIT - 0.2, y + UNIT - 0.2, 0.2, 0.2)


def via3_stack(sheet, x, y):
    """met2 lane up to met4 at one point, with met3 pads."""
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    sheet.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def switch_row(layout):
    """The switches of side P in one row, sources on VSS, drains and gates on tracks."""
    sheet = Sheet(layout, "vga_capbank_switches")
    wf = max(w / nf for _, _, _, w, _, nf in SWITCHES)
    slots = {net: wf + y for net, y in ABOVE.items()}
    slots.update(BELOW)
    x = 0
    for name, drain, gate, w, l, nf in SWITCHES:
        nets = ["VSS", drain, "VSS"][:nf + 1]
        x = island(sheet, x, "n", w / nf, l, nets, [(gate, "o")] * nf, slots, "VSS") + GAP
    span = (-0.9, x - GAP + 0.9)
    sheet.draw_tracks({net: (span[0] - RING / 2, span[1] + RING / 2) for net in slots})
    bottom = min(BELOW.values()) - 0.16 - 0.3 - RING / 2
    top = max(slots.values()) + 0.16 + 0.3 + RING / 2
    ring(sheet, span[0], bottom, span[1], top, "p")
    for x in span:
        sheet.via1(x, slots["VSS"])
    sheet.slots, sheet.span, sheet.bottom, sheet.top = slots, span, bottom, top
    return sheet


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "vga_capbank")
    pitch = UNIT + ROW_GAP
    column_b = UNIT + CHANNEL
    axis = 3 * pitch - ROW_GAP / 2

    # array
    cells = {}
    for row, (side, code) in enumerate(COLUMN_A):
        cells["A", row] = (side, code)
        cells["B", row] = (OTHER[side], code)
    origin = {"A": 0.0, "B": column_b}
    for (column, row) in cells:
        unit(top, origin[column], row * pitch)

    # top plates on met4, one piece for each stack of three
    for column in ("A", "B"):
        for rows in ((0, 1, 2), (3, 4, 5)):
            x = origin[column]
            top.box("m4", x + 0.1, rows[0] * pitch + 0.1, x + UNIT - 0.1, rows[-1] * pitch + UNIT - 0.1)

    # The stacks on the diagonals meet in the channel. P stays on met4 and M dips to met3 under it;
    # both paths are 11.7 um long.
    near, far = UNIT + 1.7, UNIT + 3.2
    low, high = axis - 2.0, axis + 4.0
    top.box("m4", UNIT - 0.1, low - 0.5, far + 0.5, low + 0.5)
    top.box("m4", far - 0.5, low - 0.5, far + 0.5, high + 0.5)
    top.box("m4", far - 0.5, high - 0.5, column_b + 0.1, high + 0.5)
    m_low, m_high = 2 * axis - high, 2 * axis - low
    top.box("m4", UNIT - 0.1, m_high - 0.5, near + 0.5, m_high + 0.5)
    top.box("m4", near - 0.5, low + 0.9, near + 0.5, m_high + 0.5)
    top.box("m4", near - 0.5, m_low - 0.5, near + 0.5, low - 0.9)
    top.box("m4", near - 0.5, m_low - 0.5, column_b + 0.1, m_low + 0.5)
    top.box("m3", near - 0.25, low - 1.3, near + 0.25, low + 1.3)
    for y in (low - 1.1, low + 1.1):
        top.box("via3", near - 0.1, y - 0.1, near + 0.1, y + 0.1)

    # margin lanes on met2, tabs on met3 from each bottom plate
    left_lanes = {0: -2.0, 1: -2.0 - PITCH, "OUT": -2.0 - 2 * PITCH}
    gates = {"B1": -2.0 - 3 * PITCH, "B0": -2.0 - 4 * PITCH, "HOLD": -2.0 - 5 * PITCH}
    edge = gates["HOLD"] - LANE / 2 - 0.35
    right_edge = 2 * UNIT + CHANNEL
    # The long lanes of the right margin go in pairs between VSS shields, so that each net of a pair
    # has the same neighbours as its twin.
    order = ["VSS", ("P", 0), ("M", 0), "VSS", ("P", 1), ("M", 1), "VSS"]
    right_lanes = {key: right_edge + 2.0 + k * PITCH for k, key in enumerate(order) if key != "VSS"}
    shields = [right_edge + 2.0 + k * PITCH for k, key in enumerate(order) if key == "VSS"]
    strap_x = right_edge + 2.0 + len(order) * PITCH + 0.2
    lanes = {}
    for (column, row), (side, code) in cells.items():
        y = row * pitch + UNIT / 2
        if column == "A":
            x = left_lanes[code]
            top.box("m3", x - 0.3, y - 0.3, -PLATE, y + 0.3)
        else:
            x = right_lanes[side, code]
            top.box("m3", right_edge + PLATE, y - 0.3, x + 0.3, y + 0.3)
        top.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        lanes.setdefault((side, code, x), []).append(y)

    # switch rows, side P below the array and side M above it as its mirror
    row = switch_row(layout)
    row_x = 1.5 - row.span[0]
    row_y = -ROW_GAP - PLATE - 0.15 - row.top - RING / 2
    top.place(row, row_x, row_y)
    top.place(row, row_x, 2 * axis - row_y, mirror=True, axis=0)

    def level(side, y):
        return row_y + y if side == "P" else 2 * axis - row_y - y

    # lanes down or up to the row of their side, tracks out to them
    for (side, code, x), ys in lanes.items():
        net = f"N{code}"
        ty = level(side, row.slots[net])
        top.box("m2", x - LANE / 2, min(ys + [ty]) - 0.25, x + LANE / 2, max(ys + [ty]) + 0.25)
        inner = row_x + (row.span[0] if x < 0 else row.span[1])
        top.box("m2", min(x, inner), ty - 0.25, max(x, inner), ty + 0.25)
    pins = {}
    for side in ("P", "M"):
        sign = 1 if side == "P" else -1
        y_out = axis - sign * (axis - pitch - UNIT / 2)
        ty = level(side, row.slots["OUT"])
        x = left_lanes["OUT"]
        top.box("m2", x - LANE / 2, min(y_out, ty) - 0.25, x + LANE / 2, max(y_out, ty) + 0.25)
        top.box("m2", x - LANE / 2, ty - 0.25, row_x + row.span[0], ty + 0.25)
        via3_stack(top, x, y_out)
        top.box("m4", edge, y_out - 1.0, 0.1, y_out + 1.0)
        top.box("m3", edge, y_out - 0.3, x, y_out + 0.3)
        for k in range(4):
            cx = edge + 0.3 + k * 0.5
            top.box("via3", cx - 0.1, y_out - 0.1, cx + 0.1, y_out + 0.1)
        pins["OUT" + side] = (edge, y_out)

    # gate lines up the left margin, gate pins on the bottom edge
    bottom = row_y + row.bottom - RING / 2 - 0.35
    for net, x in gates.items():
        low_y, high_y = level("P", BELOW[net]), level("M", BELOW[net])
        top.box("m2", x - LANE / 2, low_y - 0.25, x + LANE / 2, high_y + 0.25)
        for ty in (low_y, high_y):
            top.box("m2", x - LANE / 2, ty - 0.25, row_x + row.span[0], ty + 0.25)
        top.box("via2", x - 0.1, low_y - 0.1, x + 0.1, low_y + 0.1)
        top.box("m3", x - LANE / 2, bottom, x + LANE / 2, low_y + 0.3)
        top.label("m3", net, x - LANE / 2, bottom, x + LANE / 2, bottom + 0.5)

    # VSS straps over each row's source track, joined down the right edge
    strap = 1.2
    for side in ("P", "M"):
        ty = level(side, row.slots["VSS"])
        top.box("m3", edge, ty - strap / 2, strap_x + 0.5, ty + strap / 2)
        top.cuts("via2", row_x + row.span[0] + 0.5, ty - 0.1, row_x + row.span[1] - 0.5, ty + 0.1, 0.2, 0.4)
    y_p, y_m = level("P", row.slots["VSS"]), level("M", row.slots["VSS"])
    top.box("m3", strap_x - 0.5, y_p - strap / 2, strap_x + 0.5, y_m + strap / 2)
    top.box("m3", shields[0] - 0.3, axis - 0.3, strap_x, axis + 0.3)
    for x in shields:
        top.box("m2", x - LANE / 2, -PLATE, x + LANE / 2, 2 * axis + PLATE)
        top.box("via2", x - 0.1, axis - 0.1, x + 0.1, axis + 0.1)
    top.label("m3", "VSS", edge, y_p - strap / 2, edge + 0.5, y_p + strap / 2)

    for net, (x, y) in pins.items():
        top.label("m3", net, x, y - 0.3, x + 0.5, y + 0.3)

    # origin at the lower left corner, for the top cell
    corner = top.cell.bbox()
    top.cell.transform(db.Trans(db.Vector(-corner.left, -corner.bottom)))
    bound = top.cell.dbbox()
    print(f"vga_capbank: {bound.width():.2f} x {bound.height():.2f} um, {bound.width() * bound.height():.0f} um2")
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
