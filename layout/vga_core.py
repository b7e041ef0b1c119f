#!/usr/bin/env python3
# Layout of vga_core (Gm34, steering quad, Gm56 and its loads) in SKY130, drawn with klayout.db
import sys

import klayout.db as db

from draw import (GAP, HEAD, OUTSIDE, RING, SD, TRUNK, Sheet, common, drop, dummy, half_row, mirror_names,
                  pairs, resistor, ring)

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

# m1 over the output drains covers only the end of each finger next to the tracks, to trim their
# fringe capacitance. Local interconnect carries the rest of the drain current, and the loads keep
# a longer stub for their larger current.
OUTPUT_STUBS = {"OUTP": 2.0, "OUTM": 2.0}
LOAD_STUBS = {"OUTP": 5.0, "OUTM": 5.0}

# The second row of a pair is the first one mirrored, with these nets exchanged
SWAP = mirror_names(("OUTP", "OUTM"), ("SA", "SB"), ("S3", "S4"), ("S5", "S6"), ("INP", "INM"))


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


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "vga_core", SWAP)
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
