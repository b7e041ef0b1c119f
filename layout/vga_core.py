#!/usr/bin/env python3
# Layout of vga_core (Gm34, steering quad, Gm56 and its loads) in SKY130, drawn with klayout.db
import sys

import klayout.db as db

# Device sizes from vga_gm34, vga_quad and vga_gm56 (W and L in um)
SIZES = {
    "m34": dict(w=120, l=0.5, nf=12),     # xm3, xm4
    "mt34": dict(w=360, l=2, nf=36),      # xmt3, xmt4
    "mb34": dict(w=110, l=2, nf=16),      # xmb3, xmb4
    "quad": dict(w=120, l=0.5, nf=12, lvt=True),   # xqa1, xqa2, xqb1, xqb2
    "m56": dict(w=70, l=1, nf=7),         # xm5, xm6
    "mt56": dict(w=120, l=2, nf=12),      # xmt5, xmt6
    "mpf": dict(w=456, l=2, nf=48),       # xmpf1, xmpf2
    "mpc": dict(w=12.75, l=0.5, nf=2),    # xmpc1, xmpc2
    "r34": dict(w=2.85, l=9.27),          # xr34
    "r56": dict(w=2.85, l=23.16),         # xr56a, xr56b
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "m1pin": (68, 16), "m2pin": (69, 16), "m3pin": (70, 16),
}

# m1 over the output drains covers only the end of each finger next to the tracks, to trim their
# fringe capacitance. Local interconnect carries the rest of the drain current, and the loads keep
# a longer stub for their larger current.
OUTPUT_STUBS = {"OUTP": 2.0, "OUTM": 2.0}
LOAD_STUBS = {"OUTP": 5.0, "OUTM": 5.0}

# Drawing rules in um
SD = 0.29           # source and drain length between gates
GAP = 0.45          # diffusion gap between islands
BAR = (0.35, 0.69)  # gate bar, from the diffusion edge
TRACK = 0.5         # m2 track width
PITCH = 0.8         # m2 track pitch
RING = 0.46         # tap and m1 width of a guard ring
TRUNK = 0.5         # m3 trunk width
HEAD = 2.08         # resistor contact head beyond the body
OUTSIDE = 1.0, 1.8  # port trunks beside a guard ring, from its centre line

# The second row of a pair is the first one mirrored, with these nets exchanged
SWAP = {"OUTP": "OUTM", "SA": "SB", "S3": "S4", "S5": "S6", "INP": "INM"}
SWAP.update({value: key for key, value in SWAP.items()})


def nm(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Sheet:
    """Shapes of one cell, with the nets of its m2 tracks kept for the trunks."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.tracks = []
        self.landings = []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """A centred array of square cuts that fits in the box."""
        spans = ((x0, x1), (y0, y1))
        count = [max(1, int((high - low + space) / (size + space) + 1e-6)) for low, high in spans]
        start = [low + ((high - low) - n * size - (n - 1) * space) / 2 for (low, high), n in zip(spans, count)]
        start = [int(value * 200 + 1e-6) / 200 for value in start]
        for i in range(count[0]):
            for j in range(count[1]):
                x, y = start[0] + i * (size + space), start[1] + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, net, x0, y0, x1, y1):
        pin = layer + "pin"
        self.box(pin, x0, y0, x1, y1)
        text = db.Text(net, db.Trans(db.Vector(nm((x0 + x1) / 2), nm((y0 + y1) / 2))))
        self.cell.shapes(self.layout.layer(*LAYERS[pin])).insert(text)

    def track(self, net, y, x0, x1, width=TRACK):
        self.box("m2", x0, y - width / 2, x1, y + width / 2)
        self.tracks.append((net, y, x0, x1))

    def draw_tracks(self, reach=None):
        """One m2 track for each net and height over its landings, or to the reach asked for."""
        spans = {}
        for net, y, x0, x1 in self.landings:
            low, high = spans.get((net, y), (x0, x1))
            spans[net, y] = (min(low, x0), max(high, x1))
        for (net, y), (x0, x1) in sorted(spans.items(), key=lambda item: (item[0][1], item[1][0])):
            low, high = (reach or {}).get(net, (None, None))
            self.track(net, y, x0 - 0.1 if low is None else low, x1 + 0.1 if high is None else high)
        self.landings = []

    def trunk(self, net, x, y0, y1, count):
        """A vertical m3 wire with a via2 on each of the count m2 tracks of its own net between y0 and
        y1. The wire runs from the lowest of them to the highest, and its ends are returned."""
        landings = [y for name, y, x0, x1 in self.tracks if name == net and y0 < y < y1 and x0 + 0.19 <= x <= x1 - 0.19]
        assert len(landings) == count, f"the {net} trunk at x = {x} meets {len(landings)} of its tracks, not {count}"
        for y in landings:
            self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        low, high = min(landings) - 0.35, max(landings) + 0.35
        self.box("m3", x - TRUNK / 2, low, x + TRUNK / 2, high)
        return low, high

    def via1(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def place(self, child, x, y, mirror=False, axis=0, swap=None):
        """Child's shapes at (x, y), mirrored about its line y = axis when asked. Its tracks come along,
        under the mirror pair's other names when swap (by default, when mirrored)."""
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Vector(nm(x), nm(y + (2 * axis if mirror else 0))))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))
        swap = mirror if swap is None else swap
        for net, ty, x0, x1 in child.tracks:
            name = SWAP.get(net, net) if swap else net
            self.tracks.append((name, y + 2 * axis - ty if mirror else y + ty, x + x0, x + x1))


def island(sheet, x, kind, wf, l, nets, gates, slots, rail, tie_to=None, stubs=None):
    """One diffusion with fingers from left to right. nets has a net for every source and drain, gates a
    (net, side) for every finger, side "o" for the bar below the diffusion and "i" for the bar above.
    slots maps a net to the y of its m2 track, stubs a net to the length of its m1 over the diffusion
    when that is not the whole finger. Returns the right edge of the diffusion."""
    width = len(nets) * SD + len(gates) * l
    implant = {"n": "nsdm", "lvt": "nsdm", "p": "psdm"}[kind]
    sheet.box("diff", x, 0, x + width, wf)
    # implants reach halfway across the gaps, so that neighbours merge
    sheet.box(implant, x - GAP / 2 - 0.01, -0.125, x + width + GAP / 2 + 0.01, wf + 0.125)
    if kind == "lvt":
        sheet.box("lvtn", x - GAP / 2 - 0.01, -0.18, x + width + GAP / 2 + 0.01, wf + 0.18)
    centres = [x + j * (SD + l) + SD / 2 for j in range(len(nets))]
    fingers = [x + SD + k * (SD + l) for k in range(len(gates))]

    # gate fingers and their bars
    bars = {"o": (-BAR[1], -BAR[0]), "i": (wf + BAR[0], wf + BAR[1])}
    for gx, (net, side) in zip(fingers, gates):
        low, high = (-BAR[1], wf + 0.13) if side == "o" else (-0.13, wf + BAR[1])
        sheet.box("poly", gx, low, gx + l, high)
    for side, (y0, y1) in bars.items():
        on_side = [k for k, (net, s) in enumerate(gates) if s == side]
        if not on_side:
            continue
        sheet.box("npc", x, y0 - 0.015, x + width, y1 + 0.015)
        runs = []
        for k in on_side:
            if runs and gates[runs[-1][-1]][0] == gates[k][0]:
                runs[-1].append(k)
            else:
                runs.append([k])
        for run in runs:
            net = gates[run[0]][0]
            x0 = x if run[0] == 0 else fingers[run[0]]
            x1 = x + width if run[-1] == len(gates) - 1 else fingers[run[-1]] + l
            middle, level = (x0 + x1) / 2, (y0 + y1) / 2
            sheet.box("poly", x0, y0, x1, y1)
            sheet.cuts("licon", x0 + 0.1, y0 + 0.085, x1 - 0.1, y1 - 0.085, 0.17, 0.17)
            sheet.box("li", x0, y0 + 0.005, x1, y1 - 0.005)

            # sources and drains on the gate's own net (dummies, diode-connected pairs)
            for cx in [cx for cx, sd in zip(centres, nets) if sd == net and x0 < cx < x1]:
                low, high = (y1 - 0.01, 0.1) if side == "o" else (wf - 0.1, y0 + 0.01)
                sheet.box("li", cx - 0.085, low, cx + 0.085, high)

            # dummy bar down to the guard ring
            if net == rail:
                sheet.box("li", middle - 0.165, tie_to, middle + 0.165, y0 + 0.01)

            # outer bar, with m1 along it and vias to the track above it or a stub to one further out
            elif net in slots and side == "o":
                ty = slots[net]
                sheet.box("m1", x0, y0, x1, y1)
                sheet.cuts("mcon", x0 + 0.1, y0 + 0.085, x1 - 0.1, y1 - 0.085, 0.17, 0.19)
                if abs(ty - level) < 0.01:
                    sheet.cuts("via", x0 + 0.15, ty - 0.075, x1 - 0.15, ty + 0.075, 0.15, 0.45)
                else:
                    sheet.box("m1", middle - 0.13, ty - 0.16, middle + 0.13, y1)
                    sheet.via1(middle, ty)
                sheet.landings.append((net, ty, x0, x1))

            # inner bar, with a pad between the drain strips at each finger under the bar's own track
            elif net in slots and abs(slots[net] - level) < 0.01:
                for k in run:
                    gx = fingers[k] + l / 2
                    sheet.box("m1", gx - 0.13, y0, gx + 0.13, y1)
                    sheet.box("mcon", gx - 0.085, level - 0.085, gx + 0.085, level + 0.085)
                    sheet.via1(gx, level)
                sheet.landings.append((net, level, x0, x1))

    # sources and drains
    for cx, net in zip(centres, nets):
        sheet.cuts("licon", cx - 0.085, 0.06, cx + 0.085, wf - 0.06, 0.17, 0.17)
        sheet.box("li", cx - 0.085, -0.02, cx + 0.085, wf + 0.02)
        if net not in slots:
            continue
        low = max(0.0, wf - (stubs or {}).get(net, wf))
        sheet.cuts("mcon", cx - 0.085, low + 0.06, cx + 0.085, wf - 0.06, 0.17, 0.19)
        ty = slots[net]
        sheet.box("m1", cx - 0.115, low, cx + 0.115, max(wf, ty + 0.16))
        sheet.box("m1", cx - 0.145, ty - 0.16, cx + 0.145, ty + 0.16)
        sheet.via1(cx, ty)
        sheet.landings.append((net, ty, cx - 0.145, cx + 0.145))
    return x + width


def ring(sheet, x0, y0, x1, y1, kind):
    """Guard ring centred on the box edges, of p+ taps in the substrate or n+ taps in an n-well."""
    half = RING / 2
    sides = [(x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
             (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)]
    implant = "psdm" if kind == "p" else "nsdm"
    for bx0, by0, bx1, by1 in sides:
        sheet.box("tap", bx0, by0, bx1, by1)
        sheet.box(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        sheet.box("li", bx0 + 0.065, by0 + 0.065, bx1 - 0.065, by1 - 0.065)
        sheet.box("m1", bx0, by0, bx1, by1)
    # cuts sit on a fixed pitch from the origin, so that rings sharing a side draw the same cuts
    for bx0, by0, bx1, by1 in sides:
        along = 0 if (bx1 - bx0) > (by1 - by0) else 1
        low, high = ((bx0, bx1), (by0, by1))[along]
        across = ((by0, by1), (bx0, bx1))[along][0] + half - 0.085
        for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
            start = (int((low + 0.6) / pitch) + 1) * pitch
            spots = [start + k * pitch for k in range(int((high - 0.6 - 0.17 - start) / pitch) + 1)]
            for spot in spots:
                u, v = (spot, across) if along == 0 else (across, spot)
                sheet.box(layer, u, v, u + 0.17, v + 0.17)
    if kind == "n":
        sheet.box("nwell", x0 - half - 0.3, y0 - half - 0.3, x1 + half + 0.3, y1 + half + 0.3)


def resistor(sheet, x, y, w, l, horizontal=False):
    """res_high_po from (x, y), its body of length l between the inner edges of the contact slots.
    Returns the centres of its two heads on m1."""
    def box(layer, u0, v0, u1, v1):
        if horizontal:
            sheet.box(layer, x + v0, y + u0, x + v1, y + u1)
        else:
            sheet.box(layer, x + u0, y + v0, x + u1, y + v1)

    # Magic reads each contact head 0.08 um into the body and wants it 2.16 um long (licon.1c + li.5).
    # The slots start at the body's edge, so the extracted l is the drawn one.
    box("poly", 0, -HEAD, w, l + HEAD)
    box("polyres", 0, 0, w, l)
    box("npc", -0.095, -HEAD - 0.095, w + 0.095, l + HEAD + 0.095)
    box("psdm", -0.11, -HEAD - 0.11, w + 0.11, l + HEAD + 0.11)
    box("rpm", -0.2, -HEAD - 0.2, w + 0.2, l + HEAD + 0.2)
    heads = []
    for v0, v1, step in ((-1.61, 0, -0.71), (l, l + 1.61, 0.71)):
        start = v1 - 0.19 if step < 0 else v0
        for k in range(3):
            box("licon", w / 2 - 1.0, start + k * step, w / 2 + 1.0, start + k * step + 0.19)
        box("li", w / 2 - 1.08, v0 - 0.08, w / 2 + 1.08, v1 + 0.08)
        box("m1", w / 2 - 1.08, v0 - 0.08, w / 2 + 1.08, v1 + 0.08)
        for i in range(4):
            for j in range(4):
                u, v = w / 2 - 0.925 + i * 0.5, v0 + 0.015 + j * 0.4
                box("mcon", u, v, u + 0.17, v + 0.17)
        heads.append((x + (v0 + v1) / 2, y + w / 2) if horizontal else (x + w / 2, y + (v0 + v1) / 2))
    return heads


def half_row(layout, name, wf, islands, outer, inner, sd, rail, reach, shield=False, stubs=None):
    """One row of a mirrored pair, with its islands, the gate tracks below them and the source and drain
    tracks above, up to the pair's axis. reach gives, from the ring's x, the extent of some tracks.
    shield adds a rail track next to the axis, between a track and its mirror twin."""
    sheet = Sheet(layout, name)
    has_inner = any(side == "i" for item in islands for _, side in item["gates"])
    slots = {net: -0.52 - PITCH * k for net, k in outer.items()}
    if inner:
        slots[inner] = wf + 0.52
    slots.update({net: wf + 0.52 + PITCH * (k + has_inner) for net, k in sd.items()})
    deepest = max(outer.values(), default=0)
    sheet.ring_y = (-BAR[1] if deepest == 0 else -0.52 - PITCH * deepest - 0.16) - 0.3 - RING / 2
    last = wf + 0.52 + PITCH * (max(sd.values()) + has_inner + shield)
    sheet.mid = last + 0.4
    x = 0
    for item in islands:
        x = island(sheet, x, item["kind"], item.get("wf", wf), item["l"], item["nets"], item["gates"],
                   slots, rail, sheet.ring_y, stubs) + GAP
    sheet.width = x - GAP
    left, right = -0.9, sheet.width + 0.9
    sheet.ring_x = (left, right)
    extents = {net: (left - RING / 2, right + RING / 2) for net in sd if net == rail}
    extents.update(reach(left, right))
    sheet.draw_tracks(extents)
    if shield:
        sheet.track(rail, last, left - RING / 2, right + RING / 2)
    for y in [slots[net] for net in sd if net == rail] + [last] * shield:
        for x in (left, right):
            sheet.via1(x, y)
    return sheet


def dummy(kind, l, rail):
    return dict(kind=kind, l=l, nets=[rail, rail], gates=[(rail, "o")])


def quad_row(layout):
    """Gm34's pair in two groups either side of the steering quad, with a dummy at each end of each."""
    pair, quad = SIZES["m34"], SIZES["quad"]
    assert pair["nf"] % 4 == 0 and quad["nf"] % 4 == 0
    wf, l = max(pair["w"] / pair["nf"], quad["w"] / quad["nf"]), pair["l"]
    a = dict(kind="n", wf=pair["w"] / pair["nf"], l=l, nets=["S3", "SA", "S3"], gates=[("INP", "o")] * 2)
    b = dict(a, nets=["S4", "SB", "S4"], gates=[("INM", "o")] * 2)
    groups = pair["nf"] // 4
    left = [(a, b)[k % 2] for k in range(groups)]
    right = [(b, a)[k % 2] for k in range(groups)]

    # a1 a2 b1 b2 to the middle, then the mirror image
    periods = quad["nf"] // 4
    nets = ["OUTP"] + ["SA", "OUTM", "SB", "OUTP"] * periods
    gates = [("VCTRLP", "o"), ("VCTRLM", "i")] * 2 * periods
    chain = dict(kind="lvt" if quad["lvt"] else "n", wf=quad["w"] / quad["nf"], l=quad["l"],
                 nets=nets + nets[-2::-1], gates=gates + gates[::-1])
    end = dummy("n", l, "VSS")
    islands = [end, *left, end, chain, end, *right, end]
    near, far = OUTSIDE[0] + 0.4, OUTSIDE[1] + 0.4
    return half_row(layout, "vga_core_quad", wf, islands, {"VCTRLP": 0, "INP": 1, "INM": 2}, "VCTRLM",
                    {"SA": 0, "OUTP": 1, "SB": 2, "OUTM": 3, "S3": 4, "S4": 5}, "VSS",
                    lambda x0, x1: {"INP": (x0 - near, x1 + near), "INM": (x0 - near, x1 + near),
                                    "VCTRLP": (x0 - far, None), "VCTRLM": (None, x1 + far)},
                    stubs=OUTPUT_STUBS)


def gm56_row(layout):
    """Gm56's pair, each gate tied to its drain on the bar above, drains shared between two fingers."""
    pair = SIZES["m56"]
    wf, l = pair["w"] / pair["nf"], pair["l"]
    counts = {"A": (pair["nf"] + 1) // 2, "B": pair["nf"] // 2}
    # A and B take turns, two fingers an island
    islands, turn = [], "A"
    while counts["A"] + counts["B"]:
        fingers = min(2, counts[turn])
        counts[turn] -= fingers
        drain, source = ("OUTP", "S5") if turn == "A" else ("OUTM", "S6")
        nets = [source, drain, source][:fingers + 1]
        islands.append(dict(kind="n", l=l, nets=nets, gates=[(drain, "i")] * fingers))
        turn = "B" if turn == "A" and counts["B"] else "A" if counts["A"] else "B"
    end = dummy("n", l, "VSS")
    return half_row(layout, "vga_core_gm56", wf, [end, *islands, end], {}, None,
                    {"OUTP": 0, "S5": 1, "OUTM": 2, "S6": 3}, "VSS",
                    lambda x0, x1: {net: (x0 + 0.9, x1 - 0.9) for net in ("OUTP", "OUTM", "S5", "S6")},
                    stubs=OUTPUT_STUBS)


def tail_row(layout):
    """All four tails with every source on VSS, Gm56's units in one chain and Gm34's in another."""
    big, small = SIZES["mt34"], SIZES["mt56"]
    assert big["nf"] % 4 == 0 and small["nf"] % 4 == 0
    chains = []
    for size, pair, first in ((small, ("S5", "S6"), True), (big, ("S3", "S4"), False)):
        units = [pair[k % 2] for k in range(size["nf"] // 4)]
        nets = [net for unit in units for net in ("VSS", unit)] + ["VSS"]
        gates = [("VBN", "o")] * 2 * len(units)
        nets, gates = (["VSS"] + nets, [("VSS", "o")] + gates) if first else (nets + ["VSS"], gates + [("VSS", "o")])
        chains.append(dict(kind="n", wf=size["w"] / size["nf"], l=size["l"], nets=nets, gates=gates))
    wf = max(chain["wf"] for chain in chains)

    # Gm34's source tracks start together at their chain, so that both reach R34's heads
    start = len(chains[0]["nets"]) * SD + len(chains[0]["gates"]) * small["l"] + GAP
    return half_row(layout, "vga_core_tails", wf, chains, {"VBN": 0}, None,
                    {"VSS": 0, "S5": 1, "S3": 1, "S6": 2, "S4": 2}, "VSS",
                    lambda x0, x1: {"VBN": (x0 - OUTSIDE[0] - 0.4, None),
                                    "S5": (x0 - 6.5, None), "S6": (x0 - 6.5, None),
                                    "S3": (start, None), "S4": (start, None)})


def load_row(layout):
    """The PMOS loads, fixed ones in two chains either side of the common-mode ones, and Gm34's bleed
    at the right end."""
    fixed, controlled, bleed = SIZES["mpf"], SIZES["mpc"], SIZES["mb34"]
    assert fixed["nf"] % 16 == 0 and controlled["nf"] % 2 == 0 and bleed["nf"] % 16 == 0
    nets = ["VDD", "VDD"] + ["OUTP", "VDD", "OUTM", "VDD"] * (fixed["nf"] // 16)
    gates = [("VDD", "o")] + [("VBP", "o")] * (len(nets) - 2)
    left = dict(kind="p", wf=fixed["w"] / fixed["nf"], l=fixed["l"], nets=nets, gates=gates)
    right = dict(left, nets=nets[::-1], gates=gates[::-1])

    # one finger of xmpc1 or xmpc2 a row, in the middle
    fingers = controlled["nf"] // 2
    middle = dict(kind="p", wf=controlled["w"] / controlled["nf"], l=controlled["l"],
                  nets=(["OUTP", "VDD"] * fingers)[:fingers + 1], gates=[("VCMFB", "o")] * fingers)

    # bleed fingers SA SB SB SA in every row, dummies at both ends
    units = ["SA", "SB", "SB", "SA"] * (bleed["nf"] // 16)
    nets = ["VDD", "VDD"] + [net for unit in units for net in (unit, "VDD")] + ["VDD"]
    gates = [("VDD", "o")] + [("VBP", "o")] * 2 * len(units) + [("VDD", "o")]
    side = dict(kind="p", wf=bleed["w"] / bleed["nf"], l=bleed["l"], nets=nets, gates=gates)
    wf = max(left["wf"], middle["wf"], side["wf"])
    return half_row(layout, "vga_core_loads", wf, [left, middle, right, side], {"VBP": 0, "VCMFB": 1},
                    None, {"OUTP": 0, "VDD": 1, "OUTM": 2, "SA": 3, "SB": 4}, "VDD",
                    lambda x0, x1: {"VBP": (x0 - OUTSIDE[0] - 0.4, x1 + OUTSIDE[0] + 0.4),
                                    "VCMFB": (x0 - OUTSIDE[0] - 0.4, x1 + OUTSIDE[0] + 0.4),
                                    "OUTP": (x0 + 0.6, x1 - 0.6), "OUTM": (x0 + 0.6, x1 - 0.6),
                                    "SA": (x0 + 0.6, x1 - 0.6), "SB": (x0 + 0.6, x1 - 0.6)},
                    shield=True, stubs=LOAD_STUBS)


def pairs(top, row, x, y, kind, count=1):
    """count mirrored pairs of a row stacked from (x, y), the lower left centre of their guard ring.
    A second pair is the first one mirrored, so that a device split over one finger a row still
    shares its centroid with its twin. Draws a guard ring round each pair and returns the outer corners."""
    height = 2 * (row.mid - row.ring_y)
    ox, oy = x - row.ring_x[0], y - row.ring_y
    top.place(row, ox, oy)
    top.place(row, ox, oy, mirror=True, axis=row.mid)
    if count == 2:
        split = y + height
        top.place(row, ox, 2 * split - oy - 2 * row.mid, swap=True)
        top.place(row, ox, 2 * split - oy, mirror=True, swap=False)
    right = x + row.ring_x[1] - row.ring_x[0]
    for k in range(count):
        ring(top, x, y + k * height, right, y + (k + 1) * height, kind)
    return x, y, right, y + count * height


def common(row, *nets):
    """The x range, in the row's own coordinates, that tracks of all the nets cover."""
    spans = [(x0, x1) for net, y, x0, x1 in row.tracks if net in nets]
    return max(x0 for x0, x1 in spans), min(x1 for x0, x1 in spans)


def drop(sheet, x, y):
    """Stacked vias from m1 up to a trunk on m3."""
    sheet.via1(x, y)
    sheet.box("m2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "vga_core")
    tails, core, gm56, loads = tail_row(layout), quad_row(layout), gm56_row(layout), load_row(layout)
    r34, r56 = SIZES["r34"], SIZES["r56"]

    # tails at the bottom, Gm56 and the core above them, the loads on top
    gm56_x = 0
    axis56 = gm56_x - gm56.ring_x[0] + sum(common(gm56, "S5", "S6")) / 2
    tails_x = axis56 + r56["w"] + 1.75
    tails_box = pairs(top, tails, tails_x, 0, "p", count=2)
    core_y = tails_box[3] + r34["w"] + 2.4
    core_x = gm56_x + gm56.ring_x[1] - gm56.ring_x[0] + 3.2
    core_box = pairs(top, core, core_x, core_y, "p")
    gm56_y = core_box[3] - 2 * (gm56.mid - gm56.ring_y)
    pairs(top, gm56, gm56_x, gm56_y, "p")
    loads_box = pairs(top, loads, 0.25, core_box[3] + 2.0, "n", count=2)

    # R56 halves side by side under Gm56, VSENSE joining their lower heads
    r56_y = gm56_y - 1.2 - r56["l"] - 2 * HEAD
    ring(top, axis56 - r56["w"] - 1.75, r56_y - 1.2, tails_x, gm56_y, "p")
    heads_a = resistor(top, axis56 - r56["w"] - 0.3, r56_y + HEAD, r56["w"], r56["l"])
    heads_b = resistor(top, axis56 + 0.3, r56_y + HEAD, r56["w"], r56["l"])
    top.box("rpm", axis56 - 0.4, r56_y - 0.2, axis56 + 0.4, r56_y + r56["l"] + 2 * HEAD + 0.2)
    (xa, ya), (xb, _) = heads_a[0], heads_b[0]
    top.box("m1", xa, ya - 0.885, xb, ya + 0.885)
    top.label("m1", "VSENSE", axis56 - 0.3, ya - 0.3, axis56 + 0.3, ya + 0.3)

    # R34 across the gap between the tails and the core, centred on the quad
    axis34 = core_x - core.ring_x[0] + sum(common(core, "OUTP", "OUTM")) / 2
    ring(top, axis34 - r34["l"] / 2 - 3.3, tails_box[3], axis34 + r34["l"] / 2 + 3.3, core_y, "p")
    heads34 = resistor(top, axis34 - r34["l"] / 2, tails_box[3] + 1.2, r34["w"], r34["l"], horizontal=True)

    # trunks in mirror pairs
    ports = {}
    every = tails_box[1], loads_box[3]
    for (x, y), net in zip(heads34, ("S3", "S4")):
        drop(top, x, y)
        top.trunk(net, x, *every, 6)
    for (x, y), net, side in ((heads_a[1], "S5", -1), (heads_b[1], "S6", 1)):
        drop(top, axis56 + side, y)
        top.trunk(net, axis56 + side, *every, 6)
    for net, side in (("SA", -1), ("SB", 1)):
        top.trunk(net, axis34 + side, *every, 6)
    for net, side in (("OUTP", -1), ("OUTM", 1)):
        ports[net] = top.trunk(net, axis34 + 2 * side, *every, 6)[1] - 0.6, axis34 + 2 * side
        top.trunk(net, axis56 + 2 * side, gm56_y, (loads_box[1] + loads_box[3]) / 2, 4)
    for net, x in (("VCTRLP", core_box[0] - OUTSIDE[1]), ("INP", core_box[0] - OUTSIDE[0]),
                   ("INM", core_box[2] + OUTSIDE[0]), ("VCTRLM", core_box[2] + OUTSIDE[1]),
                   ("VBN", tails_x - OUTSIDE[0]), ("VBP", loads_box[0] - OUTSIDE[0]),
                   ("VCMFB", loads_box[2] + OUTSIDE[0])):
        ports[net] = top.trunk(net, x, *every, 4 if net in ("VBN", "VBP", "VCMFB") else 2)[0], x

    # ports
    for net, (y, x) in ports.items():
        top.label("m3", net, x - TRUNK / 2, y + 0.1, x + TRUNK / 2, y + 0.6)
    top.label("m1", "VDD", loads_box[0] - RING / 2, loads_box[3] - 3, loads_box[0] + RING / 2, loads_box[3] - 2.5)
    top.label("m1", "VSS", tails_box[0] - RING / 2, 3, tails_box[0] + RING / 2, 3.5)

    bound = top.cell.dbbox()
    print(f"vga_core: {bound.width():.2f} x {bound.height():.2f} um, {bound.width() * bound.height():.0f} um2")
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
