#!/usr/bin/env python3
# Layout of vga_core (Gm34, steering quad, Gm56 and its loads) in SKY130, drawn with klayout.db
import json
import sys

import klayout.db as db

from draw import (GAP, HEAD, RING, TRUNK, Sheet, common, drop2, dummy, half_row, mirror_names, pairs, resistor,
                  ring, tap_up)

# Device sizes from vga_gm34, vga_quad and vga_gm56 (W and L in um)
SIZES = {
    "m34": dict(w=120, l=0.5, nf=12),     # xm3, xm4
    "mt34": dict(w=360, l=2, nf=36),      # xmt3, xmt4
    "mb34": dict(w=110, l=2, nf=16),      # xmb3, xmb4
    "quad": dict(w=120, l=0.5, nf=12, lvt=True),   # xqa1, xqa2, xqb1, xqb2
    "m56": dict(w=70, l=1, nf=8),         # xm5, xm6
    "mt56": dict(w=120, l=2, nf=12),      # xmt5, xmt6
    "mpf": dict(w=456, l=2, nf=48),       # xmpf1, xmpf2
    "mpc": dict(w=12.75, l=0.5, nf=2),    # xmpc1, xmpc2
    "unit": dict(w=2.85, l=2.24),         # every unit of R34 and R56
}
R34_UNITS, R56_UNITS = 3, 7

# Devices that feed the supply straps, as paths below vga_core
TAILS = ["xgm34.xmt3", "xgm34.xmt4", "xgm56.xmt5", "xgm56.xmt6"]
LOADS = ["xgm56.xmpf1", "xgm56.xmpf2", "xgm56.xmpc1", "xgm56.xmpc2", "xgm34.xmb3", "xgm34.xmb4"]

# The second row of a pair is the first one mirrored, with these nets exchanged
SWAP = mirror_names(("OUTP", "OUTM"), ("SA", "SB"), ("S3", "S4"), ("S5", "S6"), ("INP", "INM"))

# Quad chain of one row, source and drain strips from left to right (A = SA, B = SB, P = OUTP,
# M = OUTM). Its two end fingers are one VCTRLP and one VCTRLM device, so over the mirrored pair
# each of the four devices sits once at a diffusion end, and every device has the same centroid.
QUAD_STRIPS = "APAMAMBMAPBPBPAPBMBMBPAMA"
STRIP_NETS = {"A": "SA", "B": "SB", "P": "OUTP", "M": "OUTM"}

# m3 trunks beside the quad, from its ring's centre line outwards: the inputs on the left, the
# quad gates on the right
GATE_TRUNKS = {"INP": -0.9, "INM": -1.7, "VCTRLP": 0.9, "VCTRLM": 1.7}
BAND_GAP = 3.0      # ring centre lines of the quad and of a Gm56 half
STRAP = 0.5         # m4 width of a pin stub


def quad_row(layout):
    """Gm34's pair in two groups either side of the steering quad, with a dummy at each end of each."""
    pair, quad = SIZES["m34"], SIZES["quad"]
    assert pair["nf"] % 4 == 0 and quad["nf"] * 2 == len(QUAD_STRIPS) - 1
    wf, l = max(pair["w"] / pair["nf"], quad["w"] / quad["nf"]), pair["l"]
    a = dict(kind="n", wf=pair["w"] / pair["nf"], l=l, nets=["S3", "SA", "S3"], gates=[("INP", "o")] * 2)
    b = dict(a, nets=["S4", "SB", "S4"], gates=[("INM", "o")] * 2)
    groups = pair["nf"] // 4
    left = [(a, b)[k % 2] for k in range(groups)]
    right = [(b, a)[k % 2] for k in range(groups)]

    # the quad chain, with a dummy gate at each end of its own diffusion, shorted to the end strip
    nets = [STRIP_NETS[strip] for strip in QUAD_STRIPS]
    gates = []
    for source, drain in zip(nets, nets[1:]):
        pair_net = {source, drain}
        on_p = pair_net in ({"OUTP", "SA"}, {"OUTM", "SB"})
        gates.append(("VCTRLP", "o") if on_p else ("VCTRLM", "i"))
    chain = dict(kind="lvt" if quad["lvt"] else "n", wf=quad["w"] / quad["nf"], l=quad["l"],
                 nets=[nets[0]] + nets + [nets[-1]], gates=[(nets[0], "i")] + gates + [(nets[-1], "i")])
    end = dummy("n", l, "VSS")
    islands = [end, *left, end, chain, end, *right, end]
    reach = max(abs(offset) for offset in GATE_TRUNKS.values()) + 0.4
    return half_row(layout, "vga_core_quad", wf, islands, {"VCTRLP": 0, "INP": 1, "INM": 2}, "VCTRLM",
                    {"SA": 0, "OUTP": 1, "SB": 2, "OUTM": 3, "S3": 4, "S4": 5}, "VSS",
                    lambda x0, x1: {net: (x0 - reach, None) if offset < 0 else (None, x1 + reach)
                                    for net, offset in GATE_TRUNKS.items()})


def gm56_row(layout):
    """One half of Gm56's pair, each gate tied to its drain on the bar above, two fingers an island.
    The two halves sit either side of the quad, so every device's centroid lies on the quad's axis."""
    pair = SIZES["m56"]
    assert pair["nf"] == 8
    wf, l = pair["w"] / pair["nf"], pair["l"]
    a = dict(kind="n", l=l, nets=["S5", "OUTP", "S5"], gates=[("OUTP", "i")] * 2)
    b = dict(kind="n", l=l, nets=["S6", "OUTM", "S6"], gates=[("OUTM", "i")] * 2)
    end = dummy("n", l, "VSS")
    return half_row(layout, "vga_core_gm56", wf, [end, a, b, end], {}, None,
                    {"OUTP": 0, "S5": 1, "OUTM": 2, "S6": 3}, "VSS",
                    lambda x0, x1: {net: (x0 + 0.9, x1 - 0.9) for net in ("OUTP", "OUTM", "S5", "S6")})


def tail_row(layout, reach):
    """All four tails with every source on VSS, Gm56's units in one chain and Gm34's in another.
    Every source track runs the whole row, so that the trunks can stand where the resistors are."""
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
    return half_row(layout, "vga_core_tails", wf, chains, {"VBN": 0}, None,
                    {"VSS": 0, "S5": 1, "S6": 2, "S3": 3, "S4": 4}, "VSS",
                    lambda x0, x1: dict({net: (x0 - 0.5, x1 + 0.5) for net in ("S3", "S4", "S5", "S6")},
                                        VBN=(x0 - reach, None)))


def load_row(layout, reach):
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
                    lambda x0, x1: dict({net: (x0 - reach, x1 + reach) for net in ("VBP", "VCMFB")},
                                        **{net: (x0 + 0.6, x1 - 0.6) for net in ("OUTP", "OUTM", "SA", "SB")}),
                    shield=True)


def resistors(top, axis, y, pitch):
    """R56a, R34 and R56b as one row of equal units in one orientation, a dummy at each end, joined
    head to head on m1. Returns the heads that the trunks and VSENSE meet."""
    unit = SIZES["unit"]
    count = 2 * R56_UNITS + R34_UNITS + 2
    heads = []
    for k in range(count):
        x = round((axis + (k - (count - 1) / 2) * pitch - unit["w"] / 2) * 200) / 200
        heads.append(resistor(top, x, y + HEAD, unit["w"], unit["l"]))

    # one implant window over the whole row, since the units stand closer than the rpm spacing
    first, last = heads[0][0][0] - unit["w"] / 2, heads[-1][0][0] + unit["w"] / 2
    top.box("rpm", first - 0.2, y - 0.2, last + 0.2, y + unit["l"] + 2 * HEAD + 0.2)

    def join(k, end):
        (xa, ya), (xb, _) = heads[k][end], heads[k + 1][end]
        top.box("m1", xa, ya - 0.885, xb, ya + 0.885)

    # serpentines: R56a from S5 (bottom) to VSENSE (top), R34 from S3 (bottom) to S4 (top), R56b mirrored
    groups = [(1, R56_UNITS), (1 + R56_UNITS, R34_UNITS), (1 + R56_UNITS + R34_UNITS, R56_UNITS)]
    for number, (first, length) in enumerate(groups):
        last = first + length - 1
        for k in range(first, last):
            # R56b is R56a mirrored, so its joins count from its far end
            steps = (last - 1 - k) if number == 2 else (k - first)
            join(k, 1 if steps % 2 == 0 else 0)
    a, r34, b = groups
    return dict(S5=heads[1][0], S3=heads[r34[0]][0], S4=heads[r34[0] + R34_UNITS - 1][1], S6=heads[count - 2][0],
                VSENSE=(heads[a[0] + R56_UNITS - 1][1], heads[b[0]][1]), dummies=(heads[0], heads[count - 1]))


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "vga_core", SWAP)
    side = 1.4
    tails, core, gm56, loads = tail_row(layout, side), quad_row(layout), gm56_row(layout), load_row(layout, side)
    unit = SIZES["unit"]

    # the loads on top set the width; the quad and its axis are centred under them
    loads_w = loads.ring_x[1] - loads.ring_x[0]
    core_w = core.ring_x[1] - core.ring_x[0]
    gm56_w = gm56.ring_x[1] - gm56.ring_x[0]
    axis = loads_w / 2
    core_x = axis - core_w / 2

    # R56's end heads stand on the Gm56 halves' S5 and S6 trunks, 0.5 um inside their centres
    offset = core_w / 2 + BAND_GAP + gm56_w / 2
    pitch = (offset - 0.5) / (R56_UNITS + (R34_UNITS - 1) / 2)
    tails_w = tails.ring_x[1] - tails.ring_x[0]
    tails_box = pairs(top, tails, axis - tails_w / 2, 0, "p", count=2)

    # resistor row over the tails, in a ring of its own
    count = 2 * R56_UNITS + R34_UNITS + 2
    band = (axis - count * pitch / 2 - 0.8, tails_box[3], axis + count * pitch / 2 + 0.8)
    r_y = tails_box[3] + 1.3
    core_y = r_y + unit["l"] + 2 * HEAD + 1.3
    ring(top, band[0], band[1], band[2], core_y, "p")
    heads = resistors(top, axis, r_y, pitch)

    # quad in the middle, a Gm56 half either side
    core_box = pairs(top, core, core_x, core_y, "p")
    gm56_h = 2 * (gm56.mid - gm56.ring_y)
    halves = [axis - offset, axis + offset]
    for centre in halves:
        pairs(top, gm56, centre - gm56_w / 2, core_y, "p")
    middle_top = max(core_box[3], core_y + gm56_h)
    loads_box = pairs(top, loads, 0, middle_top + 2.0, "n", count=2)
    every = tails_box[1] - 1, loads_box[3] + 1

    # dummy resistors shorted to the ring
    for dummy_heads in heads["dummies"]:
        for x, y in dummy_heads:
            top.box("m1", x - 1.08, y - 0.885, x + 1.08, y + 0.885)
    for dummy_heads, edge in zip(heads["dummies"], (band[0], band[2])):
        for x, y in dummy_heads:
            top.box("m1", min(x, edge), y - 0.3, max(x, edge), y + 0.3)

    # VSENSE across the top of R34 on m2, then on m4 to the right edge
    (xa, ya), (xb, _) = heads["VSENSE"]
    bottom = tails_box[1] - RING / 2 - 1.5
    left_edge, right_edge = loads_box[0] - side - 0.6, loads_box[2] + side + 0.6
    for x in (xa, xb):
        for dx in (-0.3, 0.3):
            top.via1(x + dx, ya + 0.5)
    top.box("m2", xa - 0.6, ya + 0.25, xb + 0.6, ya + 0.75)
    for dx in (-0.2, 0.2):
        top.box("via2", axis + dx - 0.1, ya + 0.4, axis + dx + 0.1, ya + 0.6)
    top.box("m3", axis - 0.5, ya + 0.25, axis + 0.5, ya + 0.75)
    ports = {}
    stub(top, "VSENSE", axis, ya + 0.5, right_edge, ports, pair=True)

    # degeneration nodes
    for net in ("S3", "S4"):
        x, y = heads[net]
        drop2(top, x, y - 0.4 if net == "S4" else y)
        top.trunk(net, x, *every, 6)
    for centre, (outer, inner) in zip(halves, (("S5", "S6"), ("S6", "S5"))):
        sign = 1 if outer == "S5" else -1
        x, y = heads[outer]
        assert abs(x - (centre + sign * 0.5)) < 0.01, "R56's end heads must meet the Gm56 source trunks"
        drop2(top, x, y)
        top.trunk(outer, x, *every, 6)
        top.trunk(inner, centre - sign * 0.5, *every, 6)
        for net, dx in (("OUTP", -1.5), ("OUTM", 1.5)):
            top.trunk(net, centre + dx, core_y, every[1], 6)

    # quad sources and outputs; the outputs run on to the bottom edge for Gm12
    for net, dx in (("SA", -1), ("SB", 1)):
        top.trunk(net, axis + dx, *every, 6)
    for net, dx in (("OUTP", -2), ("OUTM", 2)):
        low, high = top.trunk(net, axis + dx, *every, 6)
        top.box("m3", axis + dx - TRUNK / 2, bottom, axis + dx + TRUNK / 2, low)
        top.label("m3", net, axis + dx - TRUNK / 2, bottom, axis + dx + TRUNK / 2, bottom + 0.5)

    # gate trunks beside the quad, each with an m4 stub to its own edge, the inputs side by side
    # on the left and the quad gates on the right
    mid = (core_box[1] + core_box[3]) / 2
    for k, (net, offset) in enumerate(GATE_TRUNKS.items()):
        x = core_box[0] + offset if offset < 0 else core_box[2] + offset
        low, high = top.trunk(net, x, *every, 2)
        y = mid + (-0.4 if k % 2 == 0 else 0.4)
        assert low + 0.3 < y < high - 0.3
        stub(top, net, x, y, left_edge if offset < 0 else right_edge, ports)

    # output stubs to the right edge, 4 um apart to keep their coupling down
    for net, dx, dy in (("OUTP", -2, -2.0), ("OUTM", 2, 2.0)):
        stub(top, net, axis + dx, mid + dy, right_edge, ports)

    # bias trunks down the sides to the bottom edge, and VCMFB down to a stub on the right edge
    for net, x, count in (("VBN", tails_box[0] - 1.0, 4), ("VBP", loads_box[0] - 1.0, 4)):
        low, high = top.trunk(net, x, *every, count)
        top.box("m3", x - TRUNK / 2, bottom, x + TRUNK / 2, low)
        ports[net] = ("m3", x - TRUNK / 2, bottom, x + TRUNK / 2, bottom + 0.5)
    x = loads_box[2] + 1.0
    low, high = top.trunk("VCMFB", x, *every, 4)
    top.box("m3", x - TRUNK / 2, mid + 3.0, x + TRUNK / 2, low)
    stub(top, "VCMFB", x, mid + 3.2, right_edge, ports)

    # supplies: an m4 strap over each pair of rows, fed from every rail track between the trunks
    metal3 = m3_boxes(top)
    em = []
    for rail, box, devices in (("VSS", tails_box, TAILS), ("VDD", loads_box, LOADS)):
        height = (box[3] - box[1]) / 2
        for k in range(2):
            y0, y1 = box[1] + k * height, box[1] + (k + 1) * height
            tracks = [(y, x0, x1) for net, y, x0, x1 in top.tracks if net == rail and y0 < y < y1]
            low, high = min(y for y, *_ in tracks) - 0.4, max(y for y, *_ in tracks) + 0.4
            top.box("m4", left_edge, low, right_edge, high)
            counts = []
            for y, x0, x1 in tracks:
                x, count = x0 + 0.8, 0
                while x < x1 - 0.8:
                    if all(x + 0.8 < left or x - 0.8 > right or y + 0.55 < bottom_y or y - 0.55 > top_y
                           for left, bottom_y, right, top_y in metal3):
                        tap_up(top, x, y)
                        count += 1
                        x += 4.0
                    else:
                        x += 0.2
                counts.append(count)
            if k == 0:
                ports[rail] = ("m4", left_edge, low, left_edge + 1.0, high)

            # a pair of rows carries half of its devices' current; each row a quarter, shared by its taps
            half = {device: 0.5 for device in devices}
            quarter = {device: 0.25 for device in devices}
            em.append(dict(item=f"core {rail} strap {k + 1}", layer="m4", width=round(high - low, 3), current=half))
            em.append(dict(item=f"core {rail} rail track, row pair {k + 1}", layer="m2", width=0.5, current=quarter))
            share = {device: 0.25 / min(counts) for device in devices}
            em.append(dict(item=f"core {rail} tap via2, row pair {k + 1}", layer="via2", count=2, current=share))
            em.append(dict(item=f"core {rail} tap via3, row pair {k + 1}", layer="via3", count=2, current=share))

    # strips and output tracks: a shared strip carries two fingers
    for item, devices in (("load source strip", {"xgm56.xmpf1": 1 / 48, "xgm56.xmpf2": 1 / 48}),
                          ("load drain strip", {"xgm56.xmpf1": 2 / 48}),
                          ("Gm34 tail source strip", {"xgm34.xmt3": 2 / 36}),
                          ("Gm56 tail source strip", {"xgm56.xmt5": 1 / 12, "xgm56.xmt6": 1 / 12}),
                          ("Gm34 pair drain strip", {"xgm34.xm3": 2 / 12}),
                          ("quad drain strip", {"xquad.xqa1": 1 / 12, "xquad.xqb2": 1 / 12}),
                          ("bleed drain strip", {"xgm34.xmb3": 1 / 16})):
        em.append(dict(item=f"core {item}", layer="via", count=1, current=devices))
        em.append(dict(item=f"core {item}", layer="m1", width=0.23, current=devices))
    output = {"xgm56.xmpf1": 1, "xgm56.xmpc1": 1}
    em.append(dict(item="core OUTP load track, one row", layer="m2", width=0.5,
                   current={device: 0.25 for device in output}))
    em.append(dict(item="core OUTP trunk landing on a load row", layer="via2", count=1,
                   current={device: 0.25 for device in output}))
    em.append(dict(item="core OUTP trunk", layer="m3", width=TRUNK, current=output))
    for net, (layer, x0, y0, x1, y1) in ports.items():
        top.label(layer, net, x0, y0, x1, y1)

    bound = top.cell.dbbox()
    print(f"vga_core: {bound.width():.2f} x {bound.height():.2f} um, {bound.width() * bound.height():.0f} um2")
    layout.write(path)
    with open(path.rsplit(".", 1)[0] + ".em.json", "w") as out:
        json.dump(em, out, indent=1)


def stub(top, net, x, y, edge, ports, pair=False):
    """A pin of the core on m4, from its trunk to the core's edge, on two via3 side by side where the
    m3 below is wide enough."""
    top.box("m3", x - TRUNK / 2, y - 0.25, x + TRUNK / 2, y + 0.25)
    for dx in (-0.2, 0.2) if pair else (0,):
        top.box("via3", x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1)
    reach = 0.45 if pair else 0.25
    top.box("m4", min(x - reach, edge), y - STRAP / 2, max(x + reach, edge), y + STRAP / 2)
    end = min(x, edge) if edge < x else max(x, edge) - 0.5
    ports[net] = ("m4", end, y - STRAP / 2, end + 0.5, y + STRAP / 2)


def m3_boxes(top):
    """Every m3 shape drawn in the cell so far, in um."""
    layer = top.layout.layer(70, 20)
    return [(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
            for box in (shape.box for shape in top.cell.shapes(layer).each())]


if __name__ == "__main__":
    build(sys.argv[1])
