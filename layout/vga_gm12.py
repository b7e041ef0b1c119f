#!/usr/bin/env python3
# Layout of vga_gm12 (input pair, split tails and degeneration) in SKY130, drawn with klayout.db
import sys

import klayout.db as db

from draw import HEAD, OUTSIDE, RING, Sheet, drop, dummy, half_row, mirror_names, pairs, resistor, ring

# Device sizes from vga_gm12 (W and L in um)
SIZES = {
    "m12": dict(w=154, l=0.5, nf=16),     # xm1, xm2
    "mt12": dict(w=380, l=2, nf=36),      # xmt1, xmt2
    "r12": dict(w=2.85, l=7.92),          # xr12
}

# 380 / 36 is off the 5 nm grid, so the tails are drawn at 379.98 um
TAIL_FINGER = 10.555

SWAP = mirror_names(("OUTP", "OUTM"), ("S1", "S2"), ("INP", "INM"))

# Edges of the guard rings' implants beyond their centre lines, which bound the cell
EDGE = RING / 2 + 0.125


def pair_row(layout):
    """The pair in two-finger groups a b a b | b a b a, with a dummy at each end."""
    pair = SIZES["m12"]
    assert pair["nf"] % 4 == 0
    wf, l = pair["w"] / pair["nf"], pair["l"]
    a = dict(kind="n", l=l, nets=["S1", "OUTM", "S1"], gates=[("INP", "o")] * 2)
    b = dict(a, nets=["S2", "OUTP", "S2"], gates=[("INM", "o")] * 2)
    half = [(a, b)[k % 2] for k in range(pair["nf"] // 4)]
    end = dummy("n", l, "VSS")
    far = OUTSIDE[1] + 0.4
    return half_row(layout, "vga_gm12_pair", wf, [end, *half, *half[::-1], end], {"INP": 0, "INM": 1}, None,
                    {"OUTM": 0, "OUTP": 1, "S1": 2, "S2": 3}, "VSS",
                    lambda x0, x1: {"INP": (x0 - far, None), "INM": (x0 - far, None)})


def tail_row(layout):
    """Both tails in one chain, their two-finger units taking turns, a dummy at each end."""
    tail = SIZES["mt12"]
    assert tail["nf"] % 4 == 0
    units = [("S1", "S2")[k % 2] for k in range(tail["nf"] // 2)]
    nets = ["VSS"] + [net for unit in units for net in ("VSS", unit)] + ["VSS", "VSS"]
    gates = [("VSS", "o")] + [("VBN", "o")] * 2 * len(units) + [("VSS", "o")]
    chain = dict(kind="n", l=tail["l"], nets=nets, gates=gates)
    return half_row(layout, "vga_gm12_tails", TAIL_FINGER, [chain], {"VBN": 0}, None,
                    {"VSS": 0, "S1": 1, "S2": 2}, "VSS",
                    lambda x0, x1: {"VBN": (x0 - EDGE, None)})


def vss_strap(top, x0, x1, y):
    """m3 strap under the tails' ring, with via arrays up from the ring's m1."""
    low = y - 1.7
    top.box("m1", x0, low, x1, y)
    top.box("m2", x0, low, x1, y)
    top.cuts("via", x0 + 0.1, low + 0.1, x1 - 0.1, y - 0.1, 0.15, 0.17)
    top.box("m3", x0, low, x1, y + 0.05)
    top.cuts("via2", x0 + 0.15, low + 0.15, x1 - 0.15, y - 0.15, 0.2, 0.2)
    return low


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "vga_gm12", SWAP)
    tails, pair = tail_row(layout), pair_row(layout)
    r12 = SIZES["r12"]

    # tails at the bottom, the degeneration across the gap, the pair on top
    tails_box = pairs(top, tails, 0, 0, "p")
    axis = (tails_box[0] + tails_box[2]) / 2
    gap = 0.6
    band = 3 * r12["w"] + 2 * gap + 2.4
    pair_y = tails_box[3] + band
    pair_box = pairs(top, pair, axis - (pair.ring_x[1] - pair.ring_x[0]) / 2, pair_y, "p")

    # R12 between two dummy bodies, whose heads are tied to the ring
    half = r12["l"] / 2
    ring(top, axis - half - 3.3, tails_box[3], axis + half + 3.3, pair_y, "p")
    x = axis - half
    bodies = [tails_box[3] + 1.2 + k * (r12["w"] + gap) for k in range(3)]
    for k, y in enumerate(bodies):
        heads = resistor(top, x, y, r12["w"], r12["l"], horizontal=True)
        if k == 1:
            heads12 = heads
            continue
        for hx, hy in heads:
            side = axis - half - 3.3 if hx < axis else axis + half + 3.3
            top.box("m1", min(side, hx), hy - 0.5, max(side, hx), hy + 0.5)
    low, high = bodies[0], bodies[-1] + r12["w"]
    top.box("rpm", x - HEAD - 0.2, low - 0.2, x + r12["l"] + HEAD + 0.2, high + 0.2)
    top.box("psdm", x - HEAD - 0.11, low - 0.11, x + r12["l"] + HEAD + 0.11, high + 0.11)

    # trunks in mirror pairs
    left, right = tails_box[0] - EDGE, tails_box[2] + EDGE
    every = tails_box[1], pair_box[3]
    for (hx, hy), net in zip(heads12, ("S1", "S2")):
        drop(top, hx, hy)
        top.trunk(net, hx, *every, 4)
    summit = pair_box[3] + EDGE
    for net, side in (("OUTP", -1), ("OUTM", 1)):
        cx = axis + 2 * side
        _, end = top.trunk(net, cx, pair_box[1], pair_box[3], 2)
        top.box("m3", cx - 0.25, end, cx + 0.25, summit)
        top.label("m3", net, cx - 0.25, summit - 0.5, cx + 0.25, summit)

    # inputs out to the left edge, INP over the top of INM's trunk and INM from its foot
    inp_x, inm_x = pair_box[0] - OUTSIDE[0], pair_box[0] - OUTSIDE[1]
    _, inp_top = top.trunk("INP", inp_x, pair_box[1], pair_box[3], 2)
    inm_foot, _ = top.trunk("INM", inm_x, pair_box[1], pair_box[3], 2)
    for net, cx, y0, y1 in (("INP", inp_x, inp_top - 0.35, inp_top + 0.15),
                            ("INM", inm_x, inm_foot - 0.15, inm_foot + 0.35)):
        top.box("m3", left, y0, cx + 0.25, y1)
        top.label("m3", net, left, y0, left + 0.5, y1)

    # tail gates on the left edge
    vbn_x = left + 0.25
    low_vbn, high_vbn = top.trunk("VBN", vbn_x, tails_box[1], tails_box[3], 2)
    middle = (low_vbn + high_vbn) / 2
    top.label("m3", "VBN", left, middle - 0.25, left + 0.5, middle + 0.25)

    # VSS strap across the bottom, labelled at its right end
    floor = vss_strap(top, left, right, tails_box[1])
    top.label("m3", "VSS", right - 0.5, floor, right, tails_box[1])

    # lower left corner at the origin
    bound = top.cell.dbbox()
    top.cell.transform(db.Trans(db.Vector(-int(round(bound.left * 1000)), -int(round(bound.bottom * 1000)))))
    bound = top.cell.dbbox()
    print(f"vga_gm12: {bound.width():.2f} x {bound.height():.2f} um, {bound.width() * bound.height():.0f} um2")
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
