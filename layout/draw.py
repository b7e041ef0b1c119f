# Drawing primitives of the VGA's layout scripts in SKY130: MOS islands, guard rings, resistors, rows
import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "m1pin": (68, 16), "m2pin": (69, 16), "m3pin": (70, 16), "m4pin": (71, 16), "m5pin": (72, 16),
}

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



def mirror_names(*pairs):
    """Both ways round, the nets that a mirrored row exchanges."""
    names = dict(pairs)
    names.update({value: key for key, value in pairs})
    return names



def nm(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Sheet:
    """Shapes of one cell, with the nets of its m2 tracks kept for the trunks."""

    def __init__(self, layout, name, swap=None):
        self.layout = layout
        self.swap = swap or {}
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
        # down to the 5 nm grid, towards -inf so that a cut never leaves the box on either side of 0
        start = [math.floor(value * 200 + 1e-6) / 200 for value in start]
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
            name = self.swap.get(net, net) if swap else net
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


def drop2(sheet, x, y):
    """Two vias a level from m1 up to a trunk on m3, one above the other."""
    for dy in (-0.2, 0.2):
        sheet.via1(x, y + dy)
        sheet.box("via2", x - 0.1, y + dy - 0.1, x + 0.1, y + dy + 0.1)
    sheet.box("m2", x - 0.25, y - 0.45, x + 0.25, y + 0.45)


def tap_up(sheet, x, y):
    """A supply drop from an m2 track up to a strap on m4: two via2 and two via3 on an m3 pad."""
    sheet.box("m3", x - 0.5, y - 0.25, x + 0.5, y + 0.25)
    for dx in (-0.2, 0.2):
        sheet.box("via2", x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1)
        sheet.box("via3", x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1)
