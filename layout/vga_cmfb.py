#!/usr/bin/env python3
# Layout of vga_cmfb (the output common-mode error amplifier) in SKY130, drawn with klayout.db
import sys

import klayout.db as db

from draw import GAP, RING, SD, Sheet, dummy, island, ring

TRACK_PITCH = 0.8
TRUNK = 0.5
STRAP = 1.2

# Device sizes from vga_cmfb (W and L in um)
SIZES = {
    "pair": dict(w=16, l=0.25, nf=2),     # xm7, xm8
    "tail": dict(w=20.7, l=2, nf=3),      # xmtp
    "diode": dict(w=4.25, l=0.5),         # xm12
    "switch": dict(w=0.42, l=0.15),       # xswt, xswp
    "replica": dict(w=8.75, l=1),         # xmr
    "replica_tail": dict(w=15, l=2, nf=2),   # xmtr
    "mirror": dict(wf=0.575, l=1, nf=(7, 16)),   # xm9, xm10
    "well_cap": dict(w=3.5, l=3.5),       # xcwl
}

# Trunk x of each net, shared by both rows; the pins of the edges sit on them
TRUNKS = {"PDB": 0.4, "VBN": 1.6, "VBP": 3.0, "VCM": 4.4, "VDD": 7.5, "VREF": 10.0, "VCMFB": 12.0,
          "VSENSE": 14.0, "X": 18.6, "HOLD": 20.0, "WELL": 21.4}

# The mirror is one chain of 23 fingers that share drains in pairs. xm9 takes pairs 1, 4 and 8 and
# the last single finger, so both devices have their centroid on finger 11.
DIODE_PAIRS = (1, 4, 8)


def slots_for(wf, gates, drains):
    slots = {net: -0.52 - TRACK_PITCH * k for k, net in enumerate(gates)}
    slots.update({net: wf + 0.52 + TRACK_PITCH * k for k, net in enumerate(drains)})
    return slots


def reach(sheet, rings):
    """Each track over its own landings and out to its trunk, rail tracks out to their rings."""
    spans = {}
    for net, y, x0, x1 in sheet.landings:
        low, high = spans.get(net, (x0, x1))
        spans[net] = (min(low, x0), max(high, x1))
    for net, x in TRUNKS.items():
        if net in spans:
            low, high = spans[net]
            spans[net] = (min(low, x - 0.35), max(high, x + 0.35))
    for net, (left, right) in rings.items():
        low, high = spans[net]
        spans[net] = (min(low, left - RING / 2), max(high, right + RING / 2))
    return spans


def edges(slots):
    """Guard ring sides; the gate side keeps room for the m2 dips under the supply strap on it."""
    return min(slots.values()) - 0.16 - 1.4 - RING / 2, max(slots.values()) + 0.16 + 0.3 + RING / 2


def place_islands(sheet, x, items, wf, slots, rail, tie_to):
    for item in items:
        x = island(sheet, x, item["kind"], item.get("wf", wf), item["l"], item["nets"], item["gates"], slots,
                   rail, tie_to) + GAP
    return x - GAP


def pmos_row(layout):
    """Tail, diode and well switch in a VDD well; the pair (ABBA) and its well switch in a well of its own."""
    pair, tail, diode, switch = SIZES["pair"], SIZES["tail"], SIZES["diode"], SIZES["switch"]
    wf = pair["w"] / pair["nf"]
    slots = slots_for(wf, ["VSENSE", "VREF", "VBP", "PDB", "HOLD"], ["X", "VDD", "VCMFB", "TAIL", "WELL"])
    bottom, top = edges(slots)
    sheet = Sheet(layout, "vga_cmfb_pmos")

    supply = [dict(kind="p", wf=switch["w"], l=switch["l"], nets=["VDD", "WELL"], gates=[("PDB", "o")]),
              dict(kind="p", wf=diode["w"], l=diode["l"], nets=["VDD", "VCMFB"], gates=[("VCMFB", "i")]),
              dict(kind="p", wf=tail["w"] / tail["nf"], l=tail["l"], nets=["VDD", "TAIL"] * 2,
                   gates=[("VBP", "o")] * tail["nf"])]
    right = place_islands(sheet, 0, supply, wf, slots, "VDD", bottom)
    ring(sheet, -0.9, bottom, right + 0.9, top, "n")
    vdd_span = (-0.9, right + 0.9)

    # the wells stay 1.27 um apart (nwell.2a)
    start = right + 4.2
    end = dummy("p", pair["l"], "WELL")
    matched = [end, dict(kind="p", l=pair["l"], nets=["X", "TAIL", "VCMFB", "TAIL", "X"],
                         gates=[("VSENSE", "o"), ("VREF", "o"), ("VREF", "o"), ("VSENSE", "o")]), end,
               dict(kind="p", wf=switch["w"], l=switch["l"], nets=["TAIL", "WELL"], gates=[("HOLD", "o")])]
    right = place_islands(sheet, start, matched, wf, slots, "WELL", bottom)
    ring(sheet, start - 0.9, bottom, right + 0.9, top, "n")
    well_span = (start - 0.9, right + 0.9)

    span = (vdd_span[0] - RING / 2, well_span[1] + RING / 2)
    sheet.draw_tracks(reach(sheet, {"VDD": vdd_span, "WELL": well_span}))
    for net, spots in (("VDD", vdd_span), ("WELL", well_span)):
        for x in spots:
            sheet.via1(x, slots[net])
    sheet.slots, sheet.span, sheet.bottom, sheet.top = slots, span, bottom, top
    sheet.supply_span = vdd_span
    return sheet


def nmos_row(layout):
    """Replica and its tail, the mirror chain between dummies, and the well capacitor, in one p-tap ring."""
    replica, replica_tail, mirror, cap = SIZES["replica"], SIZES["replica_tail"], SIZES["mirror"], SIZES["well_cap"]
    wf = replica["w"]
    slots = slots_for(wf, ["VBN", "VCM", "WELL"], ["X", "VSS", "VCMFB", "VREF", "VDD"])
    bottom, top = edges(slots)
    sheet = Sheet(layout, "vga_cmfb_nmos")

    pairs = sum(mirror["nf"]) // 2
    nets = []
    for j in range(pairs):
        nets += ["VSS", "X" if j in DIODE_PAIRS else "VCMFB"]
    nets += ["VSS", "X"]
    assert 2 * len(DIODE_PAIRS) + 1 == mirror["nf"][0] and len(nets) == sum(mirror["nf"]) + 1
    end = dict(dummy("n", mirror["l"], "VSS"), wf=mirror["wf"])
    items = [dict(kind="n", wf=replica_tail["w"] / replica_tail["nf"], l=replica_tail["l"], nets=["VSS", "VREF", "VSS"],
                  gates=[("VBN", "o")] * replica_tail["nf"]),
             dict(kind="n", l=replica["l"], nets=["VREF", "VDD"], gates=[("VCM", "o")]),
             end, dict(kind="n", wf=mirror["wf"], l=mirror["l"], nets=nets, gates=[("X", "i")] * sum(mirror["nf"])), end,
             dict(kind="n", wf=cap["w"], l=cap["l"], nets=["VSS", "VSS"], gates=[("WELL", "o")])]
    right = place_islands(sheet, 0, items, wf, slots, "VSS", bottom)
    ring(sheet, -0.9, bottom, right + 0.9, top, "p")
    span = (-0.9 - RING / 2, right + 0.9 + RING / 2)
    sheet.draw_tracks(reach(sheet, {"VSS": (-0.9, right + 0.9)}))
    for x in (-0.9, right + 0.9):
        sheet.via1(x, slots["VSS"])
    sheet.slots, sheet.span, sheet.bottom, sheet.top = slots, span, bottom, top
    return sheet


def via_stack(sheet, x, y):
    """m1 up to m3 at one spot."""
    sheet.via1(x, y)
    sheet.box("m2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "vga_cmfb")
    nmos, pmos = nmos_row(layout), pmos_row(layout)

    # the n-channel row at the bottom, the p-channel row above it mirrored, drains facing
    top.place(nmos, 0, 0)
    mirror_y = nmos.top + RING + 1.8 + pmos.top
    px = 0.0
    top.place(pmos, px, mirror_y, mirror=True, axis=0)

    def n_level(net):
        return nmos.slots[net]

    def p_level(net):
        return mirror_y - pmos.slots[net]

    vss_y, vdd_y = nmos.bottom, mirror_y - pmos.bottom
    low, high = vss_y - STRAP / 2 - 1.5, vdd_y + STRAP / 2 + 1.5
    reach = STRAP / 2 + 0.465

    def trunk(x, levels, down=False, up=False, net=None):
        """A vertical m3 wire with a via2 on each level, to the bottom or top edge when asked; it passes
        under the supply strap there on m2."""
        for y in levels:
            top.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        y0, y1 = min(levels) - 0.35, max(levels) + 0.35
        for wanted, strap_y, edge in ((down, vss_y, low), (up, vdd_y, high)):
            if not wanted:
                continue
            dip = (strap_y - reach, strap_y + reach)
            if edge < strap_y:
                y0 = strap_y + STRAP / 2 + 0.3
            else:
                y1 = strap_y - STRAP / 2 - 0.3
            top.box("m2", x - 0.2, dip[0] - 0.245, x + 0.2, dip[1] + 0.245)
            for y in dip:
                top.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            far = strap_y - STRAP / 2 - 0.3 if edge < strap_y else strap_y + STRAP / 2 + 0.3
            top.box("m3", x - TRUNK / 2, min(edge, far), x + TRUNK / 2, max(edge, far))
            top.label("m3", net, x - TRUNK / 2, min(edge, edge + (0.5 if edge < strap_y else -0.5)),
                      x + TRUNK / 2, max(edge, edge + (0.5 if edge < strap_y else -0.5)))
        top.box("m3", x - TRUNK / 2, y0, x + TRUNK / 2, y1)

    # trunks between the rows and out to the pins
    runs = [("VBP", [p_level("VBP")], True, False), ("PDB", [p_level("PDB")], True, False),
            ("HOLD", [p_level("HOLD")], True, False), ("VDD", [p_level("VDD"), n_level("VDD")], False, False),
            ("VREF", [p_level("VREF"), n_level("VREF")], False, False),
            ("VSENSE", [p_level("VSENSE")], False, True),
            ("X", [p_level("X"), n_level("X")], False, False),
            ("VCMFB", [p_level("VCMFB"), n_level("VCMFB")], False, True),
            ("WELL", [p_level("WELL"), n_level("WELL")], False, False),
            ("VCM", [n_level("VCM")], True, False), ("VBN", [n_level("VBN")], True, False)]
    trunks = []
    for net, levels, down, up in runs:
        trunk(TRUNKS[net], levels, down, up, net)
        trunks.append(TRUNKS[net])

    # supply straps over the outer sides of the rings, with stacks down to the taps
    left, right = nmos.span[0] - 0.3, nmos.span[1] + 0.3
    for y, span in ((vss_y, nmos.span), (vdd_y, (px + pmos.supply_span[0], px + pmos.supply_span[1]))):
        top.box("m3", left, y - STRAP / 2, right, y + STRAP / 2)
        spot = span[0] + 0.6
        while spot < span[1] - 0.5:
            if all(abs(spot - t) > 0.8 for t in trunks):
                via_stack(top, spot, y)
            spot += 1.0
    top.label("m3", "VSS", right - 0.5, vss_y - STRAP / 2, right, vss_y + STRAP / 2)
    top.label("m3", "VDD", right - 0.5, vdd_y - STRAP / 2, right, vdd_y + STRAP / 2)

    # origin at the lower left corner, for the top cell
    corner = top.cell.bbox()
    top.cell.transform(db.Trans(db.Vector(-corner.left, -corner.bottom)))
    bound = top.cell.dbbox()
    print(f"vga_cmfb: {bound.width():.2f} x {bound.height():.2f} um, {bound.width() * bound.height():.0f} um2")
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
