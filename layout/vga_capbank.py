#!/usr/bin/env python3
# Layout of vga_capbank (the bandwidth bank) in SKY130, drawn with klayout.db
import sys

import klayout.db as db

from draw import GAP, LAYERS, RING, Sheet, island, nm, ring

# Half units of cap_mim_m3_1, two for each 0.95 pF unit of the schematic
UNIT = 15.15
PLATE = 0.14        # bottom plate beyond the top plate (capm.3)
JOINED = 0.84       # between two top plates on one bottom plate (capm.2a)
APART = 1.48        # between top plates on different bottom plates (capm.2b)
CLEAR = 1.34        # from a top plate to metal3 of another net (Magic's capm.11)
LINE = 0.3          # metal3 links of the bottom plates
STRIP = 0.34        # metal4 strip that joins a column's top plates

# Side P is drawn and side M is its mirror about the channel's centre line.
LEFT = 2.1          # column A's top plates start here
CHANNEL = 8.0       # between the columns' bottom plates
CENTRE = 8.0        # between the lower and upper halves' bottom plates
WIDTH = 45.0        # the VSS strap reaches the top cell's stripe at 41 to 44 um
AXIS = LEFT + UNIT + PLATE + CHANNEL / 2

# Side P's switch row from vga_capbank: drain, gate, finger width, length and fingers
WF = 2.0
DEVICES = [("N0", "HOLD", 1.0, 0.15, 2), ("N0", "B0", 2.0, 0.15, 2), ("N1", "B1", 2.0, 0.15, 4),
           ("N1", "HOLD", 2.0, 0.15, 2), ("OUT", "HOLD", 0.42, 1.0, 1)]
GATES = {"B1": -0.52, "B0": -1.32, "HOLD": -2.12}
SOURCE = WF + 0.52      # the row's VSS track
DRAIN = WF - 0.2        # drain stacks and the metal3 over them
BRIDGE = 0.9            # half length of a metal2 bridge under a crossing


def mirror(x):
    return 2 * AXIS - x


def both(sheet, layer, x0, y0, x1, y1):
    """A shape of side P and its twin of side M."""
    sheet.box(layer, x0, y0, x1, y1)
    sheet.box(layer, mirror(x1), y0, mirror(x0), y1)


def pad(sheet, cut, x, y, size=0.4):
    """A via2 or via3 with square pads on the layers either side of it."""
    below, above = {"via2": ("m2", "m3"), "via3": ("m3", "m4")}[cut]
    for layer in (below, above):
        sheet.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    sheet.box(cut, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def box(x0, y0, x1, y1):
    return db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


def wire(sheet, layer, points, width=LINE):
    """Horizontal and vertical segments through the points, square ended."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        sheet.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def route(sheet, layer, points, crossings=(), width=LINE):
    """A path on metal3 or metal4 that bridges on metal2 under each of the crossings. Bridges on
    one segment that would overlap become one."""
    half = width / 2
    segments = list(zip(points, points[1:]))
    cuts = {}
    for cx, cy in crossings:
        for k, ((x0, y0), (x1, y1)) in enumerate(segments):
            if (x0 == x1 == cx and min(y0, y1) <= cy <= max(y0, y1)) or \
               (y0 == y1 == cy and min(x0, x1) <= cx <= max(x0, x1)):
                cuts.setdefault(k, []).append(cy if x0 == x1 else cx)
                break
        else:
            raise AssertionError(f"no segment holds the crossing at ({cx}, {cy})")
    metal = db.Region()
    for (x0, y0), (x1, y1) in segments:
        metal.insert(box(x0 - half, y0 - half, x1 + half, y1 + half))
    bridges = []
    for k, spots in cuts.items():
        (x0, y0), (x1, y1) = segments[k]
        spans = []
        for spot in sorted(spots):
            if spans and spot - BRIDGE <= spans[-1][1] + 0.6:
                spans[-1][1] = spot + BRIDGE
            else:
                spans.append([spot - BRIDGE, spot + BRIDGE])
        for start, end in spans:
            if x0 == x1:
                metal -= db.Region(box(x0 - width, start + 0.2, x0 + width, end - 0.2))
                bridges.append(((x0, start), (x0, end)))
            else:
                metal -= db.Region(box(start + 0.2, y0 - width, end - 0.2, y0 + width))
                bridges.append(((start, y0), (end, y0)))
    sheet.cell.shapes(sheet.layout.layer(*LAYERS[layer])).insert(metal)
    for ends in bridges:
        wire(sheet, "m2", ends)
        for x, y in ends:
            pad(sheet, "via2", x, y)
            if layer == "m4":
                pad(sheet, "via3", x, y, 0.5)


def drain_stack(sheet, x, y):
    """From a drain's local interconnect up to a via2: mcon, via and via2 stacked."""
    sheet.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.box("m1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
    sheet.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def switch_row(layout, out_x):
    """Side P's switches, plate holds and output pull-down, the pull-down's drain at out_x. The
    devices are aligned at the top, so that every drain stack sits at one height under the bottom
    plates. Returns the row and the x of each drain net's stacks."""
    row = Sheet(layout, "vga_capbank_switches")
    slots = dict(GATES, VSS=SOURCE)
    drains = {}
    x = 0.0
    for drain, gate, wf, l, nf in DEVICES:
        nets = ["VSS", drain] * (nf // 2) + ["VSS"] if nf > 1 else ["VSS", drain]
        if drain == "OUT":
            x = out_x - ((len(nets) - 1) * (0.29 + l) + 0.145)
        # Source metal1 covers only the top 0.5 um of each finger. The switches carry no DC, and
        # metal1 along the whole finger would couple the drains to VSS.
        lift = WF - wf
        device = Sheet(layout, f"vga_capbank_{drain.lower()}_{gate.lower()}")
        end = island(device, 0, "n", wf, l, nets, [(gate, "o")] * nf,
                     {net: y - lift for net, y in slots.items()}, "VSS", stubs={"VSS": 0.5})
        device.draw_tracks()
        for j, net in enumerate(nets):
            if net == drain:
                cx = j * (0.29 + l) + 0.145
                drain_stack(device, cx, wf - 0.2)
                drains.setdefault(drain, []).append(x + cx)
        row.place(device, x, lift)
        x += end + GAP
    span = (-0.9, x - GAP + 0.9)
    row.track("VSS", SOURCE, span[0] - RING / 2, span[1] + RING / 2)
    for edge in span:
        row.via1(edge, SOURCE)
    row.bottom = min(GATES.values()) - 0.16 - 0.3 - RING / 2
    row.top = SOURCE + 0.16 + 0.3 + RING / 2
    ring(row, span[0], row.bottom, span[1], row.top, "p")
    row.span = span
    return row, drains


def unit(sheet, x, y, strip, reach=UNIT):
    """One half unit's top plate, with via3 under its column's metal4 strip up to reach."""
    sheet.box("capm", x, y, x + UNIT, y + UNIT)
    sheet.cuts("via3", strip - 0.1, y + 0.3, strip + 0.1, y + min(reach, UNIT - 0.3), 0.2, 0.2)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "vga_capbank")

    # switch row and the heights of the half units
    a0, a1 = LEFT, LEFT + UNIT
    edge = a1 + PLATE
    strips = {"low": a1 - 1.85, "high": a1 - 4.25}
    row_x = LEFT - 0.2
    row, drains = switch_row(layout, strips["low"] - row_x)
    row_y = 0.6 - row.bottom
    floor = row_y + row.top + RING / 2 + 0.11 + PLATE
    low = [floor, floor + UNIT + JOINED, floor + 2 * UNIT + JOINED + APART]
    g0 = low[2] + UNIT + PLATE
    g1 = g0 + CENTRE
    high = [g1 + PLATE, g1 + PLATE + UNIT + APART, g1 + PLATE + 2 * UNIT + APART + JOINED]

    # Column A from the bottom: N1P's plate under two top plates, N0P, then N0M and N1M's plate
    # under two. Column B mirrors it with the sides exchanged, so each code's half units share
    # the array's centre.
    for x0, rows, strip in ((a0, low, strips["low"]), (a0, high, strips["high"]),
                            (mirror(a1), low, mirror(strips["low"])), (mirror(a1), high, mirror(strips["high"]))):
        for y in rows:
            unit(top, x0, y, strip, 1.9 if y == high[2] else UNIT)
    for y0, y1 in ((low[0], low[1] + UNIT), (low[2], low[2] + UNIT), (high[0], high[0] + UNIT),
                   (high[1], high[2] + UNIT)):
        both(top, "m3", a0 - PLATE, y0 - PLATE, edge, y1 + PLATE)

    # Each column's top plates are joined by one narrow metal4 strip. Magic books metal4 over a
    # top plate as coupled both to the bottom plate and to the substrate: a full plate of metal4
    # puts about 2.1 fF from the output to the substrate for every half unit, a strip about 0.7 fF.
    # For the same reason the upper strips stop 2 um into their last half unit.
    stack = row_y + DRAIN
    both(top, "m4", strips["low"] - STRIP / 2, stack - 0.2, strips["low"] + STRIP / 2, low[2] + UNIT - 0.1)
    both(top, "m4", strips["high"] - STRIP / 2, high[0] + 0.1, strips["high"] + STRIP / 2, high[2] + 2.0)

    # switch rows, side M mirrored
    top.place(row, row_x, row_y)
    trans = db.Trans(db.Trans.M90, db.Vector(nm(mirror(row_x)), nm(row_y)))
    top.cell.insert(db.CellInstArray(row.cell.cell_index(), trans))

    # drains: N1P up into its plate, N0P out to the left margin, OUTP up to the strip
    n1 = [row_x + x for x in drains["N1"]]
    n0 = [row_x + x for x in drains["N0"]]
    margin = a0 - CLEAR - LINE / 2
    both(top, "m3", n1[0] - 0.2, stack - 0.2, n1[-1] + 0.2, stack + 0.2)
    both(top, "m3", n1[-1] - 0.25, stack, n1[-1] + 0.25, floor)
    both(top, "m3", margin - LINE / 2, stack - 0.2, n0[-1] + 0.2, stack + 0.2)
    for x in (strips["low"], mirror(strips["low"])):
        pad(top, "via3", x, stack, 0.5)

    # N0P up the left margin to its plate, N1P up the channel past N0P's plate
    channel = edge + CLEAR - PLATE + LINE / 2 + 0.05
    tab = low[1] + UNIT + PLATE - 0.3
    for x in (margin, mirror(margin)):
        x_plate = a0 if x < AXIS else mirror(a0)
        wire(top, "m3", [(x, stack), (x, low[2] + 0.25), (x_plate, low[2] + 0.25)])
    both(top, "m3", edge, tab - 0.25, channel + LINE / 2, tab + 0.25)

    # VSS shields down the channel between the two sides' links, joined on metal1 under the crossing
    top.box("m3", AXIS - LINE / 2, 0.5, AXIS + LINE / 2, g0 - 0.4)
    top.box("m3", AXIS - LINE / 2, g1 + 0.4, AXIS + LINE / 2, high[2] + UNIT)
    top.box("m1", AXIS - 0.15, g0 - 0.85, AXIS + 0.15, g1 + 0.85)
    for y in (g0 - 0.6, g1 + 0.6):
        pad(top, "via2", AXIS, y)
        top.via1(AXIS, y)

    # the crossing between the halves
    hub(top, low, high, g0, g1, strips, channel, edge)

    # gate tracks under both rows from the pins on the bottom edge
    pins = {"HOLD": 0.6, "B0": 1.4, "B1": 2.2}
    reach = mirror(row_x + row.span[0]) + RING / 2
    for net, x in pins.items():
        ty = row_y + GATES[net]
        top.box("m2", pins["HOLD"] - 0.25, ty - 0.25, reach, ty + 0.25)
        top.box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
        top.box("m3", x - 0.25, 0, x + 0.25, ty + 0.2)
        top.label("m3", net, x - 0.25, 0, x + 0.25, 0.5)

    # VSS strap under both rows, tied to the lower side of each row's ring
    start = 3.0
    top.box("m3", start, 0, WIDTH, 1.2)
    top.label("m3", "VSS", start, 0, start + 0.5, 1.2)
    ring_y = row_y + row.bottom
    for left, right in ((row_x + row.span[0], row_x + row.span[1]),
                        (mirror(row_x + row.span[1]), mirror(row_x + row.span[0]))):
        x = max(left, start) + 0.5
        while x < right - 0.4:
            top.via1(x, ring_y)
            top.box("m2", x - 0.14, ring_y - 0.185, x + 0.14, ring_y + 0.185)
            top.box("via2", x - 0.1, ring_y - 0.1, x + 0.1, ring_y + 0.1)
            x += 1.0

    # output pins on the left edge, each onto a strip of column A
    y_p = low[2] + UNIT / 2 + 2.0
    for net, y, strip in (("OUTP", y_p, strips["low"]), ("OUTM", g0 + g1 - y_p, strips["high"])):
        top.box("m3", 0, y - 0.3, 0.5, y + 0.3)
        top.box("via3", 0.15, y - 0.1, 0.35, y + 0.1)
        top.box("m4", 0.05, y - STRIP / 2, strip + STRIP / 2, y + STRIP / 2)
        top.label("m3", net, 0, y - 0.3, 0.5, y + 0.3)

    corner = top.cell.dbbox()
    assert abs(corner.left) < 1e-6 and abs(corner.bottom) < 1e-6, f"the cell starts at {corner.left}, {corner.bottom}"
    print(f"vga_capbank: {corner.width():.2f} x {corner.height():.2f} um, {corner.width() * corner.height():.0f} um2")
    layout.write(path)


def hub(top, low, high, g0, g1, strips, channel, edge):
    """The crossing between the halves. Side P's lines run from the lower left to the upper right on
    their own layers, and side M's run the other way and bridge under them on metal2, so that
    no line of one side runs along one of the other. Each side also crosses itself once."""
    jog = 2.0
    n1p, n1m = channel, mirror(channel)
    n0p, n0m = strips["low"] + 0.8, mirror(strips["low"] + 0.8)
    p0, p1 = g0 + 2.4, g0 + 3.4         # side P: N0P with OUTP over it, then N1P
    m1, m0 = g1 - 2.6, g1 - 1.6         # side M: N1M, then N0M with OUTM over it
    turn = g1 - 0.8
    entry = high[1] - PLATE + 0.3       # N1's links into the upper plates

    # side P
    route(top, "m3", [(n0p, g0 - 0.3), (n0p, p0), (mirror(strips["high"]), p0), (mirror(strips["high"]), g1 + 0.3)],
          [(n1p, p0)])
    route(top, "m4", [(strips["low"], g0 - 0.5), (strips["low"], p0), (mirror(strips["high"]), p0),
                      (mirror(strips["high"]), high[0] + 0.5)], width=STRIP)
    route(top, "m3", [(n1p, low[1] + UNIT), (n1p, p1), (n1m - jog, p1), (n1m - jog, turn), (n1m, turn),
                      (n1m, entry)])

    # side M
    route(top, "m3", [(n0m, g0 - 0.3), (n0m, m0), (strips["high"], m0), (strips["high"], g1 + 0.3)],
          [(n0m, p0), (n1m - jog, m0), (n1p + jog, m0)])
    route(top, "m4", [(mirror(strips["low"]), g0 - 0.5), (mirror(strips["low"]), m0), (strips["high"], m0),
                      (strips["high"], high[0] + 0.5)], [(mirror(strips["low"]), p0)], STRIP)
    route(top, "m3", [(n1m, low[1] + UNIT), (n1m, m1), (n1p + jog, m1), (n1p + jog, turn), (n1p, turn),
                      (n1p, entry)], [(n1m, p0), (n1m - jog, m1)])
    both(top, "m3", edge, entry - 0.25, channel + LINE / 2, entry + 0.25)


if __name__ == "__main__":
    build(sys.argv[1])
