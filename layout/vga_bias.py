#!/usr/bin/env python3
# Layout of vga_bias (reference mirror, bias lines, VQ source and power-down) in SKY130, drawn with klayout.db
import sys

import klayout.db as db

from draw import BAR, GAP, LAYERS, PITCH, RING, SD, TRUNK, Sheet, island, nm, ring

# Poly resistor units, all res_high_po at w = 1.41 um: xrc in three units, xrq in two, xrn in one
RES_W = 1.41
RES_HEAD = 2.08
XRC, XRQ, XRN = 20.5, 18.78, 19.7

# Mirror units from left to right, two fingers each, the reference nearest the middle
MIRROR = ["C3", "C1", "C2", "C1", "C1", "C0", "C1", "C0", "C1", "C1", "C2", "C1", "C3"]
# Drains of the VBN diode (CN) and the replica tail (X) at 10 um, the tails' own finger. The chain
# ends on drains, one finger each, which lets three units of xmnn share their centroid with five of xmtx.
TAILS = ["CN", "X", "X", "CN", "X", "CN", "X", "X", "CN"]
# the VBQ diode (VBQ) among the VQ source (VQ)
SOURCE = ["VBQ" if k in (5, 9, 14, 18) else "VQ" for k in range(24)]

# Rows from the bottom: the VR mirror (flipped, sources down to the VSS ring) beside the VBN chain,
# the cascodes and the replica, a bus, then the PMOS diodes and their copies
BOTTOM = 3.4      # centre of the VSS ring under the mirror and the VBN chain
BUS = ["PD", "PDB", "ENABLE", "HOLD", "VBT"]
STRAP = 1.5       # width of the VDD and VSS straps


def mos(name, kind, l, nets, gates, wf=None, gap=0.0):
    return dict(name=name, kind=kind, l=l, nets=nets, gates=gates, wf=wf, gap=gap)


def positions(items):
    """Left edge of every island, and the right edge of the last."""
    edges, x = {}, 0.9 - GAP
    for item in items:
        x += GAP + item["gap"]
        edges[item["name"]] = x
        x += len(item["nets"]) * SD + len(item["gates"]) * item["l"]
    return edges, x


def on(net, count):
    """Gate fingers on a net, named apart from its sources and drains so that a diode's gate and drain
    keep their own tracks and no drain current runs in the gate's local interconnect."""
    return [(net + ":g", "o")] * count


def chain(units, rail):
    return [rail] + [net for unit in units for net in (rail, unit)] + [rail, rail]


def row(layout, name, wf, items, rail, tracks, reach=None):
    """Islands from left to right with their gate bars below, on tracks at -0.52 um, and their sources and
    drains on the tracks above. Contacts on the rail run on m1 up to the ring above the tracks."""
    sheet = Sheet(layout, name)
    sheet.ring_y = -BAR[1] - 0.3 - RING / 2
    sheet.level = [wf + 0.52 + PITCH * k for k in range(max(tracks.values(), default=0) + 1)]
    sheet.top = sheet.level[-1] + 0.69
    slots = {net: sheet.level[k] for net, k in tracks.items()}
    slots.update({net: -0.52 for item in items for net, side in item["gates"] if net != rail})
    slots[rail] = sheet.top
    edges, end = positions(items)
    sheet.items = {}
    for item in items:
        x, l, count = edges[item["name"]], item["l"], len(item["nets"])
        sheet.items[item["name"]] = [x + j * (SD + l) + SD / 2 for j in range(count)]
        sheet.items[item["name"]].append(x + count * SD + len(item["gates"]) * l)
        island(sheet, x, item["kind"], item["wf"] or wf, l, item["nets"], item["gates"], slots, rail, sheet.ring_y)
    sheet.width = end + 0.9

    # implant across gaps too narrow to leave clear (nsdm.1, psdm.1)
    for left, right in zip(items, items[1:]):
        x0, x1 = sheet.items[left["name"]][-1], edges[right["name"]]
        if GAP < x1 - x0 < GAP + 0.38 + 0.03:
            implant = "psdm" if left["kind"] == "p" else "nsdm"
            height = min(left["wf"] or wf, right["wf"] or wf)
            sheet.box(implant, x0, -0.125, x1, height + 0.125)

    # the rail's contacts end on the ring's m1, with no via above them
    vias = sheet.cell.shapes(layout.layer(*LAYERS["via"]))
    for shape in [s for s in vias.each() if abs(s.box.center().y - nm(sheet.top)) < 10]:
        vias.erase(shape)
    spans = {}
    for net, y, x0, x1 in sheet.landings:
        if net != rail:
            low, high = spans.get((net, y), (x0 - 0.1, x1 + 0.1))
            spans[net, y] = min(low, x0 - 0.1), max(high, x1 + 0.1)
    for (net, y), (x0, x1) in spans.items():
        low, high = (reach or {}).get(net, (None, None))
        sheet.track(net, y, min(x0, x0 if low is None else low), max(x1, x1 if high is None else high))
    sheet.landings = []
    return sheet


def at(sheet, x, item, contact):
    """Absolute x of a contact of an item in a row placed at x; -1 is the item's right edge."""
    return x + sheet.items[item][contact]


def wire(top, net, x, count, extra=()):
    """A vertical m3 trunk with a via2 on each m2 track of the net (gate tracks included) that it crosses."""
    x = round(x / 0.005) * 0.005
    ys = [y for name, y, x0, x1 in top.tracks if name.split(":")[0] == net and x0 + 0.19 <= x <= x1 - 0.19]
    assert len(ys) == count, f"the {net} trunk at x = {x:.3f} meets {len(ys)} of its tracks, not {count}"
    for y in ys:
        top.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    ends = ys + list(extra)
    top.box("m3", x - TRUNK / 2, min(ends) - 0.35, x + TRUNK / 2, max(ends) + 0.35)


def pad(top, net, x, y, x0=None, x1=None):
    """A via1 and an m2 pad on m1 at (x, y), kept as a track for a trunk; x0 and x1 stretch it on m2."""
    top.via1(x, y)
    x0, x1 = min(x - 0.25, x0 if x0 is not None else x), max(x + 0.25, x1 if x1 is not None else x)
    top.box("m2", x0, y - 0.25, x1, y + 0.25)
    top.tracks.append((net, y, x0, x1))


def resistor(top, x, y, l):
    """res_high_po at w = 1.41 um, its body from x to x + l along y = y, drawn as the kit's generator does:
    two 0.19 by 2.0 um slots in each head, along the body. Returns the head centres on m1."""
    half = RES_W / 2
    top.box("poly", x - RES_HEAD, y - half, x + l + RES_HEAD, y + half)
    top.box("polyres", x, y - half, x + l, y + half)
    heads = []
    for edge, out in ((x, -1), (x + l, 1)):
        for side in (-1, 1):
            top.box("licon", min(edge, edge + 2.0 * out), y + side * 0.26, max(edge, edge + 2.0 * out), y + side * 0.45)
        top.box("li", min(edge - 0.08 * out, edge + RES_HEAD * out), y - half,
                max(edge - 0.08 * out, edge + RES_HEAD * out), y + half)
        top.box("m1", min(edge - 0.055 * out, edge + 2.05 * out), y - 0.655,
                max(edge - 0.055 * out, edge + 2.05 * out), y + 0.655)
        for k in range(6):
            u = edge + out * (0.015 + 0.36 * k)
            for v in (-0.625, -0.265, 0.095, 0.455):
                top.box("mcon", min(u, u + 0.17 * out), y + v, max(u, u + 0.17 * out), y + v + 0.17)
        heads.append((edge + out * 1.0, y))
    return heads


def resistor_marks(top, x0, y0, x1, y1):
    """Implant, nitride cut and resistor marker over a stack of units whose poly spans the box."""
    top.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    top.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    top.box("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def bridge(top, a, b):
    """Two resistor heads joined on m1."""
    (xa, ya), (xb, yb) = a, b
    top.box("m1", min(xa, xb) - 0.6, min(ya, yb), max(xa, xb) + 0.6, max(ya, yb))


def mirror_items():
    d = "VSS"
    return [
        mos("mirror", "n", 2, chain(MIRROR, d), [(d, "o")] + on("VR", 26) + [(d, "o")]),
        mos("xsc01", "n", 0.15, ["C0", d, "C1"], on("PD", 2), wf=0.42),
        mos("xsc23", "n", 0.15, ["C2", d, "C3"], on("PD", 2), wf=0.42),
        mos("xsref", "n", 0.15, ["IREF", d, "ENABLE"], on("PD", 2), wf=2),
        mos("xmni", "n", 0.15, [d, "PDB"], on("PD", 1), wf=0.5),
        mos("xscn", "n", 0.15, ["CN", d], on("PD", 1), wf=0.42),
        mos("xsbn", "n", 2, ["VBN", d], on("PD", 1), wf=0.42),
        mos("xmnnc", "n", 2, ["CN", "VBN"] * 6 + ["CN"], on("DN", 12)),
    ]


# CN and X sit on the levels of the VBN chain's tracks, so that both run straight into it
MIRROR_TRACKS = {"C0": 0, "C1": 1, "C2": 2, "C3": 3, "IREF": 0, "ENABLE": 0, "PDB": 0, "VBN": 1, "CN": 2}


def tail_items():
    d = "VSS"
    end = mos("end", "n", 2, [d, d], [(d, "o")])
    nets = [net for unit in TAILS for net in (unit, d)][:-1]
    return [
        dict(end, name="end_l"),
        mos("tails", "n", 2, nets, on("VBN", len(nets) - 1)),
        dict(end, name="end_r"),
        mos("xmhn", "n", 4, [d, "HOLD"], on("VBN", 1), wf=0.42),
    ]


TAIL_TRACKS = {"CN": 0, "HOLD": 0, "X": 1}


def cascode_items(x_start):
    """The cascodes with a dummy at each end, then the replica pair from x_start; xrq and xrn follow."""
    d = "VSS"
    end = mos("end", "n", 2, [d, d], [(d, "o")], wf=5)
    items = [
        dict(end, name="end_l"),
        mos("xmnc", "n", 2, ["C0", "VR"] * 2 + ["C0"], on("IREF", 4), wf=5),
        mos("xmn1c", "n", 2, ["C1", "VBP"] * 7 + ["C1"], on("IREF", 14), wf=5),
        mos("xmn3c", "n", 2, ["C3", "VBT"] * 2 + ["C3"], on("IREF", 4), wf=5),
        mos("xmn2c", "n", 2, ["C2", "VBQ"] * 2 + ["C2"], on("IREF", 4), wf=5),
        dict(end, name="end_r"),
        mos("xm3r", "n", 0.5, ["X", "VDD"] * 2, on("VCM", 3), wf=5),
        # lvtn reaches 0.235 um past the island, so the lvt replica keeps clear of xm3r's gates
        mos("xmqr", "lvt", 0.5, ["Y", "VQ"] * 3 + ["Y"], on("VQ", 6), wf=5.5, gap=0.6),
    ]
    edges, _ = positions(items)
    items[6]["gap"] = x_start - edges["xm3r"]
    return items


CASCODE_TRACKS = {"C0": 0, "C1": 0, "C2": 0, "C3": 0, "X": 0, "Y": 0,
                  "VR": 1, "VBP": 1, "VBT": 1, "VBQ": 1, "VDD": 1, "VQ": 1}


def cap_items():
    d = "VSS"
    return [
        mos("xcen", "n", 5, [d, d, d], on("ENABLE", 2), wf=2.5),
        mos("xchd", "n", 3.3, [d, d, d], on("HOLD", 2), wf=1.65),
    ]


def source_items():
    v = "VDD"
    return [
        mos("xmp0", "p", 2, [v, v] + ["VBP", v] * 3 + ["VBP", "VBP"], [(v, "o")] + on("VBP", 8), wf=6.665),
        mos("xsbp", "p", 0.15, ["VBP", v], on("ENABLE", 1), wf=4),
        mos("xmhp", "p", 0.15, [v, "HOLD"], on("ENABLE", 1), wf=1),
        mos("source", "p", 1, chain(SOURCE, v), [(v, "o")] + on("VBQ", 48) + [(v, "o")]),
        mos("xsbq", "p", 0.15, ["VBQ", v, "VBT"], on("PDB", 2), wf=1),
        mos("xmpi", "p", 0.15, ["PDB", v], on("PD", 1), wf=1),
        mos("xmpn_l", "p", 2, [v, v, "DN", v, "DN"], [(v, "o")] + on("VBT", 3), wf=6.74),
        mos("xmpt", "p", 2, [v, "VBT", v], on("VBT", 2), wf=6.665),
        mos("xmpn_r", "p", 2, ["DN", v, "DN", v, v], on("VBT", 3) + [(v, "o")], wf=6.74),
        mos("xmen", "p", 4, [v, "ENABLE"], on("VBT", 1), wf=0.42),
    ]


SOURCE_TRACKS = {"VBP": 0, "HOLD": 0, "VBQ": 0, "VBT": 0, "ENABLE": 0, "DN": 1, "PDB": 1, "VQ": 1}


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "vga_bias")

    # positions that rows below depend on
    mirror_edges, mirror_end = positions(mirror_items())
    x_iref = mirror_edges["xsref"] + SD / 2
    x_enable = x_iref + 2 * (SD + 0.15)
    x_pdb_low = mirror_edges["xmni"] + 1.5 * SD + 0.15
    items = cascode_items(x_pdb_low + 0.7)
    edges, cascode_end = positions(items)
    res_x = cascode_end + 1.5 + RES_HEAD
    res_end = res_x + max(XRQ, XRN) + RES_HEAD
    split = max(mirror_end, res_end) + 1.2
    x_vbn, x_dn_res, x_x_res = res_x - 1.0, res_x + XRN + 1.0, res_x + XRQ + 1.0
    x_m3r = edges["xm3r"]
    x_x_m3r = x_m3r + 1.2

    # PMOS row positions, for the DN trunk that comes down to the mirror row
    rc_x = 1.2 + RES_HEAD
    pmos_x = rc_x + XRC + RES_HEAD + 1.2 + 1.4
    source_edges, _ = positions(source_items())
    x_dn = pmos_x + source_edges["xmpn_l"] + 2 * (SD + 2) + SD / 2
    x_pdb = pmos_x + source_edges["xsbq"] + 0.65

    # mirror row and VBN chain, both flipped so that their sources reach the VSS ring at the bottom
    mirror = row(layout, "vga_bias_mirror", 5, mirror_items(), "VSS", MIRROR_TRACKS,
                 {"C0": (3.7, None), "CN": (None, split + 1.0), "DN:g": (None, x_dn + 0.3)})
    top.place(mirror, 0, BOTTOM + mirror.top, mirror=True)
    y_mid = BOTTOM + mirror.top - mirror.ring_y
    tails = row(layout, "vga_bias_tails", 10, tail_items(), "VSS", TAIL_TRACKS,
                {"CN": (-1.0, None), "X": (x_x_m3r - split - 0.3, None), "VBN:g": (x_vbn - split - 0.3, None)})
    assert abs(tails.top - tails.level[0] - (mirror.top - mirror.level[2])) < 1e-6, "CN changes level"
    top.place(tails, split, BOTTOM + tails.top, mirror=True)
    y_tails = BOTTOM + tails.top - tails.ring_y
    width = split + tails.width
    ring(top, 0, BOTTOM, split, y_mid, "p")
    ring(top, split, BOTTOM, width, y_tails, "p")

    # cascode row, with xrq and xrn after the replica pair
    res_y = [0.8 + 2.0 * k for k in range(3)]
    cascode = row(layout, "vga_bias_cascodes", 5.5, items, "VSS", CASCODE_TRACKS,
                  {"IREF:g": (None, x_iref + 0.3), "Y": (None, x_x_res + 0.3)})
    y2 = y_mid - cascode.ring_y
    top.place(cascode, 0, y2)
    y_bus = y2 + cascode.top
    ring(top, 0, y_mid, split, y_bus, "p")

    # xrn at the bottom of the stack, xrq above it
    rn = resistor(top, res_x, y2 + res_y[0], XRN)
    qa = resistor(top, res_x, y2 + res_y[1], XRQ)
    qb = resistor(top, res_x, y2 + res_y[2], XRQ)
    resistor_marks(top, res_x - RES_HEAD, y2 + res_y[0] - RES_W / 2, res_end, y2 + res_y[2] + RES_W / 2)
    bridge(top, qa[0], qb[0])
    pad(top, "VBN", *rn[0])
    pad(top, "DN", *rn[1])
    pad(top, "X", *qa[1])
    x, y = qb[1]
    top.box("m1", x - 0.15, y, x + 0.15, y2 + cascode.level[0] + 0.16)
    top.via1(x, y2 + cascode.level[0])

    # MOS capacitors above the VBN chain
    caps = row(layout, "vga_bias_caps", 2.5, cap_items(), "VSS", {})
    top.place(caps, split, y_tails - caps.ring_y)
    ring(top, split, y_tails, width, y_tails - caps.ring_y + caps.top, "p")

    # bus between the cascode ring and the PMOS ring
    bus = {net: y_bus + 0.11 + PITCH * k for k, net in enumerate(BUS)}
    y3 = bus[BUS[-1]] + PITCH + 0.52
    y_pring = y3 - 0.52 - 0.7

    # xrc beside the PMOS row, in its own ring tied to the cascode ring on m1
    rc_ring = (0, y_pring, rc_x + XRC + RES_HEAD + 1.2, y_pring + 8.0)
    ring(top, *rc_ring, "p")
    for x in (rc_ring[2] * 0.45, rc_ring[2] * 0.65):
        top.box("m1", x - 0.23, y_bus, x + 0.23, rc_ring[1])
    rc = [resistor(top, rc_x, rc_ring[1] + 1.6 + 2.0 * k, XRC) for k in range(3)]
    resistor_marks(top, rc_x - RES_HEAD, rc[0][0][1] - RES_W / 2, rc_x + XRC + RES_HEAD, rc[2][0][1] + RES_W / 2)
    bridge(top, rc[0][1], rc[1][1])
    bridge(top, rc[1][0], rc[2][0])
    x_vr = at(cascode, 0, "xmnc", 1)
    pad(top, "VR", *rc[0][0], x1=x_vr + 0.25)
    pad(top, "IREF", *rc[2][1])

    # PMOS row
    x_vbq = at(cascode, 0, "xmn2c", 1)
    sources = row(layout, "vga_bias_sources", 10, source_items(), "VDD", SOURCE_TRACKS,
                  {"VBQ": (x_vbq - pmos_x - 0.3, None), "PDB": (x_pdb - pmos_x - 0.3, None)})
    top.place(sources, pmos_x, y3)
    y_top = y3 + sources.top
    ring(top, pmos_x, y3 + sources.ring_y, pmos_x + sources.width, y_top, "n")

    # supplies: VSS strap below the bottom rings, VDD strap above the PMOS ring
    left, right = -0.355, max(width + 0.355, pmos_x + sources.width + 0.53)
    vss = (1.2, 1.2 + STRAP)
    vdd = (y_top + 0.6, y_top + 0.6 + STRAP)
    top.box("m3", left, vss[0], right, vss[1])
    top.box("m3", left, vdd[0], right, vdd[1])
    top.label("m3", "VSS", left, vss[0], left + 1.0, vss[1])
    top.label("m3", "VDD", left, vdd[0], left + 1.0, vdd[1])

    # pins: m3 stubs at the edges, then m2 under the straps to a via2 for the trunk
    def c(item, k):
        return at(cascode, 0, item, k)

    def m(item, k):
        return at(mirror, 0, item, k)

    def t(item, k):
        return at(tails, split, item, k)

    def s(item, k):
        return at(sources, pmos_x, item, k)

    def p(item, k):
        return at(caps, split, item, k)

    y_high = vdd[1] + 0.3 + 1.0
    bottom_pins = {"PD": m("xsc01", 1), "IREF": x_iref, "VCM": x_m3r + 0.3}
    top_pins = {"VBP": c("xmn1c", 13), "VQ": c("xmqr", 3), "PDB": x_pdb, "VBN": x_vbn, "HOLD": t("xmhn", 1)}
    for net, x in bottom_pins.items():
        top.box("m3", x - 0.25, 0, x + 0.25, 0.9)
        top.label("m3", net, x - 0.25, 0, x + 0.25, 0.9)
        top.box("via2", x - 0.1, 0.5, x + 0.1, 0.7)
        top.box("m2", x - 0.25, 0.35, x + 0.25, 3.6)
        top.tracks.append((net, 3.35, x - 0.25, x + 0.25))
    y_low = y_top - 0.05
    for net, x in top_pins.items():
        top.box("m3", x - 0.25, y_high - 1.0, x + 0.25, y_high)
        top.label("m3", net, x - 0.25, y_high - 1.0, x + 0.25, y_high)
        top.box("via2", x - 0.1, y_high - 0.85, x + 0.1, y_high - 0.65)
        top.box("m2", x - 0.25, y_low - 0.25, x + 0.25, y_high - 0.5)
        top.tracks.append((net, y_low, x - 0.25, x + 0.25))

    # via posts from the rings to the straps, clear of the pins' m2
    pins = list(bottom_pins.values()) + list(top_pins.values())
    for ring_y, (s0, s1), x0, x1 in ((BOTTOM, vss, 0, width), (y_top, vdd, pmos_x, pmos_x + sources.width)):
        x = x0 + 1.0
        while x < x1 - 0.8:
            if all(abs(x - pin) > 1.2 for pin in pins):
                top.via1(x, ring_y)
                top.box("m2", x - 0.25, min(ring_y - 0.25, s0 + 0.1), x + 0.25, max(ring_y + 0.25, s1 - 0.1))
                for k in range(3):
                    y = (s0 + s1) / 2 + (k - 1) * 0.4
                    top.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            x += 4.0

    # trunks
    trunks = [
        ("C0", c("xmnc", 0), 2), ("VR", x_vr, 3), ("C1", c("xmn1c", 0), 2), ("IREF", rc[2][1][0], 2),
        ("VBP", top_pins["VBP"], 4), ("VBT", c("xmn3c", 1), 2), ("C3", c("xmn3c", 2), 2),
        ("C2", c("xmn2c", 0), 2), ("VBQ", x_vbq, 3), ("PD", bottom_pins["PD"], 3), ("IREF", x_iref, 3),
        ("ENABLE", x_enable, 2), ("PDB", x_pdb_low, 2), ("VCM", bottom_pins["VCM"], 2), ("X", x_x_m3r, 2),
        ("VQ", top_pins["VQ"], 4), ("VBN", x_vbn, 4), ("X", x_x_res, 2), ("DN", x_dn_res, 2),
        ("ENABLE", p("xcen", 1), 2), ("HOLD", p("xchd", 1), 2), ("HOLD", top_pins["HOLD"], 3),
        ("ENABLE", s("xsbp", 0) + 0.35, 2), ("HOLD", s("xmhp", 1), 2), ("PDB", x_pdb, 4),
        ("PD", (s("xmpi", 0) + s("xmpi", -1)) / 2 + 0.05, 2), ("DN", x_dn, 2), ("VBT", s("xmpt", 1), 3),
        ("ENABLE", s("xmen", 1), 2),
    ]
    for net, y in bus.items():
        reach = [x for name, x, count in trunks if name == net]
        top.track(net, y, min(reach) - 0.5, max(reach) + 0.5)
    for net, x, count in trunks:
        wire(top, net, x, count)
    wire(top, "VDD", x_m3r + 2.1, 1, extra=[sum(vdd) / 2])

    bound = top.cell.dbbox()
    top.cell.transform(db.DTrans(db.DVector(-bound.left, -bound.bottom)))
    bound = top.cell.dbbox()
    print(f"vga_bias: {bound.width():.2f} x {bound.height():.2f} um, {bound.width() * bound.height():.0f} um2")
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
