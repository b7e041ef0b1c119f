#!/usr/bin/env python3
# Layout of vga_ctrl (control converter: pair, tails, degeneration and loads) in SKY130, drawn with klayout.db
import sys

import klayout.db as db

from draw import GAP, HEAD, RING, SD, Sheet, drop, dummy, half_row, ring

# Device sizes from vga_ctrl (W and L in um); resistors as the units of each series string
SIZES = {
    "mc": dict(w=10, l=0.5, nf=2),        # xmc1, xmc2
    "mt": dict(w=25, l=2, nf=6),          # xmt1, xmt2
    "rl": dict(w=1.41, l=13.375),         # xrl1a, xrl1b, xrl2a, xrl2b
    "rc": dict(w=1.41, l=10.63),          # xrca to xrcd
}

# 25 / 6 is off the 5 nm grid, so the tails are drawn at 24.99 um
TAIL_FINGER = 4.165

EDGE = RING / 2 + 0.125
PITCH = 2.01      # resistor bodies, 0.6 um apart
MARGIN = 1.2      # resistor heads to their guard ring


def narrow_resistor(sheet, x, y, w, l):
    """Vertical res_high_po from (x, y) for w under 2 um, where the 2.0 um slots run along the body,
    two of them side by side in each head. Returns the centres of its lower and upper heads."""
    sheet.box("poly", x, y - HEAD, x + w, y + l + HEAD)
    sheet.box("polyres", x, y, x + w, y + l)
    sheet.box("npc", x - 0.095, y - HEAD - 0.095, x + w + 0.095, y + l + HEAD + 0.095)
    sheet.box("psdm", x - 0.11, y - HEAD - 0.11, x + w + 0.11, y + l + HEAD + 0.11)
    sheet.box("rpm", x - 0.2, y - HEAD - 0.2, x + w + 0.2, y + l + HEAD + 0.2)
    slots = [x + (w - 0.9) / 2, x + (w - 0.9) / 2 + 0.71]
    heads = []
    for v0, v1 in ((y - 2.0, y), (y + l, y + l + 2.0)):
        for u in slots:
            sheet.box("licon", u, v0, u + 0.19, v1)
        u0, u1 = slots[0] - 0.08, slots[1] + 0.27
        sheet.box("li", u0, v0 - 0.08, u1, v1 + 0.08)
        sheet.box("m1", u0, v0 - 0.08, u1, v1 + 0.08)
        sheet.cuts("mcon", u0 + 0.06, v0 - 0.02, u1 - 0.06, v1 + 0.02, 0.17, 0.19)
        heads.append((x + w / 2, (v0 + v1) / 2))
    return heads


def mos_row(layout):
    """Tails | pair A B B A | tails in one row, with a dummy at each end of every array. Each tail half
    is one chain of drains SC1 SC2 SC1 SC2, single fingers at its ends, and its mirror image on the
    other side gives both tails one centroid."""
    pair, tail = SIZES["mc"], SIZES["mt"]
    assert pair["nf"] == 2 and tail["nf"] % 4 == 2
    drains = [("SC1", "SC2")[k % 2] for k in range(tail["nf"] // 2 + 1)]
    nets = [net for drain in drains for net in (drain, "VSS")][:-1]
    tails = dict(kind="n", wf=TAIL_FINGER, l=tail["l"], nets=nets, gates=[("VBN", "o")] * (len(nets) - 1))
    mirrored = dict(tails, nets=nets[::-1])
    stop = dict(dummy("n", tail["l"], "VSS"), wf=TAIL_FINGER)
    wf = pair["w"] / pair["nf"]
    a = dict(kind="lvt", wf=wf, l=pair["l"], nets=["SC1", "VCTRLP"], gates=[("VC", "o")])
    b = dict(a, nets=["VCTRLM", "SC2"], gates=[("VCM", "o")])
    end = dict(dummy("lvt", pair["l"], "VSS"), wf=wf)
    islands = [stop, tails, stop, end, a, b, dict(b, nets=b["nets"][::-1]), dict(a, nets=a["nets"][::-1]), end,
               stop, mirrored, stop]

    # VCM's track spans VC's, and both output tracks reach the loads' outer units
    pair_span = 2 * (2 * SD + pair["l"]) + 1.5 * GAP + 0.1
    outer = 3.5 * PITCH + 0.35

    def reach(x0, x1):
        axis = (x0 + x1) / 2
        return {"VBN": (x0 - EDGE, None), "VCM": (axis - pair_span, axis + pair_span),
                "VCTRLP": (axis - outer, axis + outer), "VCTRLM": (axis - outer, axis + outer)}

    return half_row(layout, "vga_ctrl_mos", wf, islands, {"VC": 0, "VCM": 1, "VBN": 2}, None,
                    {"SC1": 0, "VCTRLP": 1, "VSS": 2, "VCTRLM": 3, "SC2": 4}, "VSS", reach)



def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "vga_ctrl")
    row = mos_row(layout)
    rl, rc = SIZES["rl"], SIZES["rc"]

    # MOS row at the bottom in its own ring
    left = 0.0
    ox, oy = left - row.ring_x[0], -row.ring_y
    top.place(row, ox, oy)
    right = left + row.ring_x[1] - row.ring_x[0]
    roof = oy + row.mid + 0.4
    ring(top, left, 0, right, roof, "p")
    axis = (left + right) / 2

    # resistors above: dummy, load 1, degeneration, load 2, dummy
    order = ["D", "L1a", "L1b", "C1", "C2", "C3", "C4", "L2b", "L2a", "D"]
    base = roof + MARGIN + HEAD
    heads = {}
    for k, name in enumerate(order):
        x = axis + (k - len(order) / 2) * PITCH + (PITCH - rl["w"]) / 2
        size = rc if name.startswith("C") else rl
        heads[name if name != "D" else f"D{k}"] = narrow_resistor(top, x, base, size["w"], size["l"])
    span = len(order) / 2 * PITCH - (PITCH - rl["w"]) / 2 + MARGIN
    summit_ring = base + rl["l"] + HEAD + MARGIN
    ring(top, axis - span, roof, axis + span, summit_ring, "p")
    top.box("rpm", axis - span + MARGIN - 0.2, base - HEAD - 0.2, axis + span - MARGIN + 0.2,
            base + rl["l"] + HEAD + 0.2)
    top.box("psdm", axis - span + MARGIN - 0.11, base - HEAD - 0.11, axis + span - MARGIN + 0.11,
            base + rl["l"] + HEAD + 0.11)

    # dummies' heads to the ring
    for name, side in (("D0", -1), (f"D{len(order) - 1}", 1)):
        for hx, hy in heads[name]:
            edge = axis + side * span
            top.box("m1", min(edge, hx), hy - 0.5, max(edge, hx), hy + 0.5)

    # series joints on m1 between neighbouring heads
    def bridge(first, second, end):
        (x0, y0), (x1, _) = heads[first][end], heads[second][end]
        top.box("m1", min(x0, x1), y0 - 0.5, max(x0, x1), y0 + 0.5)

    for first, second, end in (("L1a", "L1b", 0), ("L2a", "L2b", 0), ("C1", "C2", 1), ("C2", "C3", 0),
                               ("C3", "C4", 1)):
        bridge(first, second, end)

    # VQ joins the loads' inner upper heads on m2 and leaves on the top edge
    summit = summit_ring + EDGE
    (qx0, qy), (qx1, _) = heads["L1b"][1], heads["L2b"][1]
    top.via1(qx0, qy)
    top.via1(qx1, qy)
    top.box("m2", qx0 - 0.25, qy - 0.25, qx1 + 0.25, qy + 0.25)
    top.box("via2", axis - 0.1, qy - 0.1, axis + 0.1, qy + 0.1)
    top.box("m3", axis - 0.25, qy - 0.35, axis + 0.25, summit)
    top.label("m3", "VQ", axis - 0.25, summit - 0.5, axis + 0.25, summit)

    # outputs from the pair's drains to the loads' outer upper heads and on to the top edge
    for net, name in (("VCTRLP", "L1a"), ("VCTRLM", "L2a")):
        hx, hy = heads[name][1]
        drop(top, hx, hy)
        _, high = top.trunk(net, hx, 0, roof, 1)
        top.box("m3", hx - 0.25, high, hx + 0.25, summit)
        top.label("m3", net, hx - 0.25, summit - 0.5, hx + 0.25, summit)

    # pair sources to the degeneration's outer lower heads
    for net, name in (("SC1", "C1"), ("SC2", "C4")):
        hx, hy = heads[name][0]
        drop(top, hx, hy)
        _, high = top.trunk(net, hx, 0, roof, 1)
        top.box("m3", hx - 0.25, high, hx + 0.25, hy + 0.35)

    # control inputs down to the bottom edge
    floor = -EDGE
    for net, side in (("VC", -1), ("VCM", 1)):
        cx = axis + 0.5 * side
        low, _ = top.trunk(net, cx, 0, roof, 1)
        top.box("m3", cx - 0.25, floor, cx + 0.25, low)
        top.label("m3", net, cx - 0.25, floor, cx + 0.25, floor + 0.5)

    # tail gates on the left edge
    vbn_x = left - EDGE + 0.25
    low, high = top.trunk("VBN", vbn_x, 0, roof, 1)
    top.label("m3", "VBN", left - EDGE, low, left - EDGE + 0.5, high)

    # VSS strap up the right edge over the ring's right side, with via arrays from its m1
    x0, x1 = right - RING / 2, right + EDGE
    top.box("m2", x0, -RING / 2, right + RING / 2, roof + RING / 2)
    rail = [oy + y for net, y, _, _ in row.tracks if net == "VSS"][0]
    for y0, y1 in ((-RING / 2, rail - 0.45), (rail + 0.45, roof + RING / 2)):
        top.cuts("via", x0 + 0.08, y0 + 0.1, right + RING / 2 - 0.08, y1 - 0.1, 0.15, 0.17)
    top.box("m3", x1 - 1.0, floor, x1, summit)
    top.cuts("via2", x0 + 0.05, 0.1 - RING / 2, right + RING / 2 - 0.05, roof + RING / 2 - 0.1, 0.2, 0.2)
    top.label("m3", "VSS", x1 - 1.0, floor, x1, floor + 0.5)

    # lower left corner at the origin
    bound = top.cell.dbbox()
    top.cell.transform(db.Trans(db.Vector(-int(round(bound.left * 1000)), -int(round(bound.bottom * 1000)))))
    bound = top.cell.dbbox()
    print(f"vga_ctrl: {bound.width():.2f} x {bound.height():.2f} um, {bound.width() * bound.height():.0f} um2")
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
