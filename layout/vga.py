#!/usr/bin/env python3
# Top cell of the VGA in SKY130: the drawn blocks placed, the wiring between them, the supply stripes
# and the pins on the boundary, drawn with klayout.db
import json
import sys
from pathlib import Path

import klayout.db as db

from draw import LAYERS, nm

BLOCKS = ["vga_core", "vga_gm12", "vga_ctrl", "vga_cmfb", "vga_bias", "vga_capbank"]
INSTANCES = {"vga_core": "xcore", "vga_gm12": "xgm12", "vga_ctrl": "xctrl", "vga_cmfb": "xcmfb",
             "vga_bias": "xbias", "vga_capbank": "xbank"}
PIN_LAYERS = {(70, 16): "m3", (71, 16): "m4"}

WIDE = 0.5          # m3 and m4 signal width
PITCH = 1.0         # signal pitch in the channels
LEFT = 3.5          # left channel: the inputs and VBN to Gm12
CHANNEL = 6.6       # horizontal channel over the bias
STRIPE = 3.2        # m5 supply stripe width
GAP = 2.0           # between blocks


def snap(value):
    """um on the 5 nm grid."""
    return round(value * 200) / 200


class Top:
    """The top cell, with the placed blocks' pins and every wire drawn."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("vga")
        self.pins = {}
        self.boxes = {}
        self.em = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def place(self, name, x, y):
        """The block with the lower left corner of its bounding box at (x, y); its pins and box in top
        coordinates."""
        cell = self.layout.cell(name)
        bound = cell.dbbox()
        x, y = snap(x), snap(y)
        dx, dy = x - bound.left, y - bound.bottom
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(nm(dx), nm(dy)))))
        self.boxes[name] = (x, y, x + bound.width(), y + bound.height())
        pins = {}
        for (number, datatype), metal in PIN_LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            shapes = [shape for shape in cell.shapes(index).each()]
            boxes = [shape.dbox for shape in shapes if shape.is_box()]
            for shape in shapes:
                if shape.is_text():
                    point = shape.dtext.trans.disp
                    under = [box for box in boxes if box.contains(db.DPoint(point.x, point.y))]
                    assert under, f"{name}: label {shape.dtext.string} has no pin shape"
                    box = under[0].moved(dx, dy)
                    pins.setdefault(shape.dtext.string, []).append((metal, box))
        self.pins[name] = pins
        return self.boxes[name]

    def pin(self, block, net, layer=None):
        """Centre and box of a block's pin."""
        found = [(metal, box) for metal, box in self.pins[block][net] if layer in (None, metal)]
        assert len(found) == 1, f"{block} has {len(found)} pins {net} on {layer}"
        metal, box = found[0]
        return metal, box.center().x, box.center().y, box

    def via(self, cut, x, y, count=1):
        """count cuts of via2, via3 or via4 in a row along x, centred on (x, y)."""
        size, space = {"via2": (0.2, 0.2), "via3": (0.2, 0.2), "via4": (0.8, 0.8)}[cut]
        x, y = snap(x), snap(y)
        start = snap(x - (count * size + (count - 1) * space) / 2)
        for k in range(count):
            left = start + k * (size + space)
            self.box(cut, left, y - size / 2, left + size, y + size / 2)

    def wire(self, layer, points, width=WIDE):
        """A path of horizontal and vertical segments, square ended, through the points."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            assert x0 == x1 or y0 == y1, f"wire segment ({x0}, {y0}) to ({x1}, {y1}) is not straight"
            half = width / 2
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def up(self, x, y):
        """m3 to m4 at (x, y), with landing pads on both."""
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.via("via3", x, y)

    def label(self, layer, net, x0, y0, x1, y1):
        self.box(layer + "pin", x0, y0, x1, y1)
        text = db.Text(net, db.Trans(db.Vector(nm((x0 + x1) / 2), nm((y0 + y1) / 2))))
        self.cell.shapes(self.layout.layer(*LAYERS[layer + "pin"])).insert(text)


def supply_stack(top, x, strap, strap_layer):
    """A stripe on m5 at x down to a strap of its net that it crosses: via4 through an m4 pad, and via3
    below it when the strap is on m3. A strap along the stripe gets a stack 3 um long. Returns the
    via counts."""
    x0, y0, x1, y1 = strap
    left, right = max(x0, x - STRIPE / 2), min(x1, x + STRIPE / 2)
    middle = snap((y0 + y1) / 2)
    if y1 - y0 > 3.0 and x1 - x0 < STRIPE:
        y0, y1 = (y0 + y1) / 2 - 1.5, (y0 + y1) / 2 + 1.5
    rows = max(1, int((y1 - y0 - 0.38 + 0.8) / 1.6))
    for k in range(rows):
        y = middle + (k - (rows - 1) / 2) * 1.6
        top.via("via4", x, y, count=2)
    counts = {"via4": 2 * rows}
    if strap_layer == "m3":
        top.box("m4", x - STRIPE / 2 + 0.1, y0, x + STRIPE / 2 - 0.1, y1)
        rows3 = max(1, int((y1 - y0 - 0.18 + 0.2) / 0.4))
        columns = max(1, int((min(right - left - 0.12, STRIPE - 0.2 - 0.13) + 0.2) / 0.4))
        for k in range(rows3):
            y = middle + (k - (rows3 - 1) / 2) * 0.4
            top.via("via3", snap((left + right) / 2), y, count=columns)
        counts["via3"] = columns * rows3
    return counts


def build(folder, path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in BLOCKS:
        layout.read(str(Path(folder) / f"{name}.gds"))
    top = Top(layout)

    # bias along the bottom with the channel over it; Gm12 above it on the left, and the core above
    # Gm12 on the same axis, so that both reach the outputs along equal paths
    bias = top.place("vga_bias", 0, 0)
    gm12 = top.place("vga_gm12", LEFT + 0.5, bias[3] + CHANNEL)
    gm12_axis = (top.pin("vga_gm12", "OUTP")[1] + top.pin("vga_gm12", "OUTM")[1]) / 2
    core_axis = sum(box.center().x for net in ("OUTP", "OUTM") for metal, box in block_pins(layout, "vga_core")[net]
                    if metal == "m3") / 2
    core = top.place("vga_core", gm12_axis - (core_axis - layout.cell("vga_core").dbbox().left), gm12[3] + GAP)

    # right column: the control converter and the error amplifier over the channel, the bank
    # beside the core with its pins either side of the core's output pins
    # tracks in the order of the pins that they turn into, so that no two jogs cross
    ctrl_pins, cmfb_pins = block_pins(layout, "vga_ctrl"), block_pins(layout, "vga_cmfb")
    order = sorted(("VCTRLP", "VCTRLM"), key=lambda net: ctrl_pins[net][0][1].center().x)
    order += sorted(("VSENSE", "VCMFB"), key=lambda net: cmfb_pins[net][0][1].center().x)
    tracks = {net: core[2] + 1.0 + k * PITCH for k, net in enumerate(order + ["OUTP", "OUTM"])}
    column = max(tracks.values()) + 1.0
    ctrl = top.place("vga_ctrl", column, bias[3] + CHANNEL + 0.5)
    cmfb = top.place("vga_cmfb", column, ctrl[3] + 5.0)
    outputs = (top.pin("vga_core", "OUTP", "m4")[2] + top.pin("vga_core", "OUTM", "m4")[2]) / 2
    bank_pins = block_pins(layout, "vga_capbank")
    bank_mid = sum(box.center().y for net in ("OUTP", "OUTM") for metal, box in bank_pins[net]) / 2
    # the bank's bottom pins rise over the error amplifier, one m4 pitch right of its bottom pins
    bank_left = min(box.left for net in ("B0", "B1", "HOLD") for metal, box in bank_pins[net]) - \
        layout.cell("vga_capbank").dbbox().left
    cmfb_right = max(box.right for net in ("PDB", "VBN", "VBP", "VCM") for metal, box in cmfb_pins[net]) - \
        layout.cell("vga_cmfb").dbbox().left
    bank = top.place("vga_capbank", column + cmfb_right + 0.3 - bank_left, outputs - (bank_mid - layout.cell("vga_capbank").dbbox().bottom))
    assert bank[1] > cmfb[3] + 5.0, "the bank overlaps the error amplifier"

    # inputs: side by side on the left edge at the core's pins, down the left channel to Gm12
    for net, x in (("INP", 2.0), ("INM", 1.0)):
        _, px, py, box = top.pin("vga_core", net)
        top.wire("m4", [(WIDE / 2, py), (box.left, py)])
        top.up(x, py)
        _, gx, gy, _ = top.pin("vga_gm12", net)
        top.wire("m3", [(x, py), (x, gy), (gx, gy)])
        top.label("m4", net, 0, py - WIDE / 2, 0.5, py + WIDE / 2)

    # Gm12's outputs straight up into the core's output trunks
    for net in ("OUTP", "OUTM"):
        _, gx, gy, gbox = top.pin("vga_gm12", net)
        _, cx, cy, cbox = top.pin("vga_core", net, "m3")
        assert abs(gx - cx) < 0.01, f"Gm12's {net} is not under the core's"
        top.box("m3", gx - WIDE / 2, gbox.bottom, gx + WIDE / 2, cbox.top)

    # the right channel, from the core's right edge
    for net, x in tracks.items():
        _, px, py, box = top.pin("vga_core", net, "m4")
        top.wire("m4", [(box.left, py), (x, py)])
        top.up(x, py)
    for k, net in enumerate(order[:2]):
        _, px, py, box = top.pin("vga_ctrl", net)
        y = ctrl[3] + 1.0 + k
        top.wire("m3", [(tracks[net], top.pin("vga_core", net, "m4")[2]), (tracks[net], y), (px, y), (px, box.bottom)])
    for k, net in enumerate(order[2:]):
        _, px, py, box = top.pin("vga_cmfb", net)
        y = cmfb[3] + 1.0 + k
        top.wire("m3", [(tracks[net], top.pin("vga_core", net, "m4")[2]), (tracks[net], y), (px, y), (px, box.bottom)])

    # outputs: into the bank's pins, and over the bank to the right edge beside the loads
    right = max(bias[2], bank[2]) + 0.5
    for k, net in enumerate(("OUTP", "OUTM")):
        _, bx, by, box = top.pin("vga_capbank", net)
        level = bank[3] + 2.0 + 1.5 * k
        start = top.pin("vga_core", net, "m4")[2]
        top.wire("m3", [(box.left, by), (tracks[net], by), (tracks[net], level)])
        top.wire("m3", [(tracks[net], start), (tracks[net], level)])
        top.up(tracks[net], level)
        top.wire("m4", [(tracks[net], level), (right - WIDE / 2, level)])
        top.label("m4", net, right - 0.5, level - WIDE / 2, right, level + WIDE / 2)

    # the channel over the bias: one m3 track a net, risers on m4
    channel = {net: bias[3] + 1.0 + k * PITCH for k, net in enumerate(("VBN", "VBP", "HOLD", "PDB", "VQ", "VCM"))}
    reach = {net: [] for net in channel}

    def riser(net, x, y):
        """From the net's channel track up or down to (x, y) on m4."""
        top.up(x, channel[net])
        top.wire("m4", [(x, channel[net]), (x, y)])
        reach[net].append(x)

    for net in ("VBP", "VQ", "PDB", "VBN", "HOLD"):
        _, px, py, box = top.pin("vga_bias", net)
        riser(net, px, py)
        top.up(px, py)

    # VBN: Gm12 from the left channel, the core, the converter and the error amplifier
    _, px, py, box = top.pin("vga_gm12", "VBN")
    riser("VBN", 3.0, py)
    top.up(3.0, py)
    top.wire("m3", [(3.0, py), (px, py)])
    for block, net in (("vga_core", "VBN"), ("vga_core", "VBP")):
        _, px, py, box = top.pin(block, net)
        riser(net, px, py)
        top.up(px, py)
    _, px, py, box = top.pin("vga_ctrl", "VBN")
    riser("VBN", px, py)
    top.up(px, py)
    for net in ("VBP", "PDB", "HOLD", "VCM", "VBN"):
        _, px, py, box = top.pin("vga_cmfb", net)
        riser(net, px, py)
        top.up(px, py)
    # VQ rises beside the converter's VC and VCM and steps over on m4 above the converter's top edge
    _, px, py, box = top.pin("vga_ctrl", "VQ")
    step = px - 2.0
    riser("VQ", step, ctrl[3] + 0.5)
    top.wire("m4", [(step, ctrl[3] + 0.5), (px, ctrl[3] + 0.5), (px, py)])
    top.up(px, py)
    _, px, py, box = top.pin("vga_ctrl", "VCM")
    riser("VCM", px, py)
    top.up(px, py)
    _, px, py, box = top.pin("vga_capbank", "HOLD")
    riser("HOLD", px, py)
    top.up(px, py)

    # control pins on the bottom edge: VCM, IREF and PD where the bias has them, VC, B1 and B0 on m4
    _, px, py, box = top.pin("vga_bias", "VCM")
    riser("VCM", px, py)
    top.up(px, py)
    for net in ("VCM", "IREF", "PD"):
        _, px, py, box = top.pin("vga_bias", net)
        top.label("m3", net, box.left, box.bottom, box.right, box.top)
    for block, net in (("vga_ctrl", "VC"), ("vga_capbank", "B1"), ("vga_capbank", "B0")):
        _, px, py, box = top.pin(block, net)
        top.up(px, py)
        top.wire("m4", [(px, py), (px, WIDE / 2)])
        top.label("m4", net, px - WIDE / 2, 0, px + WIDE / 2, 0.5)
    for net, xs in reach.items():
        top.wire("m3", [(min(xs), channel[net]), (max(xs), channel[net])])

    # supplies: m5 stripes over the whole height, down to every strap of their net that they cross
    height = max(box[3] for box in top.boxes.values())
    stripes = [("VSS", 25.0), ("VDD", 33.0), ("VSS", 62.0), ("VDD", 70.0), ("VSS", column + 20.0),
               ("VDD", column + 28.0), ("VSS", ctrl[2] - 0.5)]
    straps = supply_straps(top)
    stacks, placed = [], set()
    for net, x in stripes:
        top.box("m5", x - STRIPE / 2, 0, x + STRIPE / 2, height)
        for block, strap_net, layer, (x0, y0, x1, y1) in straps:
            across = x0 <= x - STRIPE / 2 and x + STRIPE / 2 <= x1 and y1 - y0 >= 1.15
            along = y1 - y0 > 3.0 and x0 - 0.01 <= x <= x1 + 0.01
            # a strap along the stripe gets one stack, however many pieces it has
            if strap_net == net and (across or (along and (net, x, block) not in placed)):
                stacks.append((net, x, block, (y0 + y1) / 2, supply_stack(top, x, (x0, y0, x1, y1), layer)))
                if along and not across:
                    placed.add((net, x, block))
    for net in ("VSS", "VDD"):
        x = next(x for name, x in stripes if name == net)
        top.label("m5", net, x - STRIPE / 2, height - 1.0, x + STRIPE / 2, height)
        top.label("m5", net, x - STRIPE / 2, 0, x + STRIPE / 2, 1.0)
    # a block's supply reached through the substrate alone is an LVS failure, so say which one here
    unfed = {(block, net) for block, net, *_ in straps} - {(block, net) for net, x, block, *_ in stacks}
    assert not unfed, f"no supply stripe reaches {sorted(unfed)}"
    write_em(folder, path, top, stripes, stacks, height)

    bound = top.cell.dbbox()
    assert bound.left >= 0 and bound.bottom >= 0, f"the cell starts at ({bound.left}, {bound.bottom})"
    print(f"vga: {bound.right:.2f} x {bound.top:.2f} um, {bound.right * bound.top:.0f} um2")
    layout.write(path)


def block_pins(layout, name):
    """A block's pins in its own coordinates."""
    cell = layout.cell(name)
    pins = {}
    for (number, datatype), metal in PIN_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = list(cell.shapes(index).each())
        boxes = [shape.dbox for shape in shapes if shape.is_box()]
        for shape in shapes:
            if shape.is_text():
                point = shape.dtext.trans.disp
                under = [box for box in boxes if box.contains(db.DPoint(point.x, point.y))]
                pins.setdefault(shape.dtext.string, []).append((metal, under[0]))
    return pins


def supply_straps(top):
    """Every supply strap of the placed blocks: the m3 or m4 shape under each VDD or VSS pin, split
    into its horizontal and vertical rectangles."""
    straps = []
    for name, (x, y, *_) in top.boxes.items():
        cell = top.layout.cell(name)
        bound = cell.dbbox()
        dx, dy = x - bound.left, y - bound.bottom
        for metal, number in (("m3", 70), ("m4", 71)):
            region = db.Region(cell.begin_shapes_rec(top.layout.find_layer(number, 20))).merged()
            for net in ("VDD", "VSS"):
                for pin_metal, box in top.pins[name].get(net, []):
                    if pin_metal != metal:
                        continue
                    point = db.Point(nm(box.center().x - dx), nm(box.center().y - dy))
                    for polygon in region.each():
                        if polygon.inside(point):
                            for part in db.Region(polygon).decompose_trapezoids_to_region().each():
                                b = part.bbox()
                                straps.append((name, net, metal, (b.left / 1000 + dx, b.bottom / 1000 + dy,
                                                                  b.right / 1000 + dx, b.top / 1000 + dy)))
    return straps


def supply_devices(block, net):
    """Paths below vga of the devices in a block whose source or drain is on the supply net."""
    found = []

    def walk(cell, prefix):
        lines = (Path(__file__).resolve().parent.parent / "netlist" / f"{cell}.spice").read_text().splitlines()
        inside = False
        for line in lines:
            words = line.split()
            if words[:2] == [".subckt", cell]:
                ports, inside = words[2:], True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].startswith("x"):
                if words[-1].startswith("vga_"):
                    walk(words[-1], f"{prefix}{words[0]}.")
                elif words[5].startswith("sky130_fd_pr__") and "fet" in words[5] and net in (words[1], words[3]):
                    found.append(prefix + words[0])

    walk(block, INSTANCES[block] + ".")
    return found


def write_em(folder, path, top, stripes, stacks, height):
    """Every supply item of the top cell and of the core for the electromigration bench, with the
    devices whose current it carries, and the path from each supply pin to its farthest source."""
    items = []
    core = json.loads((Path(folder) / "vga_core.em.json").read_text())
    for item in core:
        items.append(dict(item, current={f"xcore.{device}": fraction for device, fraction in item["current"].items()}))

    # each block's current shared evenly by the stacks on its straps, and by the stripes they hang on
    per_block = {}
    for net, x, block, y, counts in stacks:
        per_block.setdefault((block, net), []).append((x, y, counts))
    load = {}
    for (block, net), places in per_block.items():
        devices = supply_devices(block, net)
        for x, y, counts in places:
            share = {device: 1 / len(places) for device in devices}
            for cut, count in counts.items():
                items.append(dict(item=f"{block} {net} {cut} at x = {x:.1f}", layer=cut, count=count, current=share))
            stripe = load.setdefault((net, x), {})
            for device in devices:
                stripe[device] = stripe.get(device, 0) + 1 / len(places)
    for (net, x), current in load.items():
        items.append(dict(item=f"{net} stripe at x = {x:.1f}", layer="m5", width=STRIPE, current=current))

    # IR drop: from the nearer pin of each stripe to the core's farthest source, every segment carrying
    # the whole current that it feeds, so the estimate is high
    paths = {}
    core_box = top.boxes["vga_core"]
    for net, rows, source in (("VDD", "VDD strap", "load source strip"), ("VSS", "VSS strap", "Gm34 tail source strip")):
        strap = [item for item in core if item["item"].startswith(f"core {rows}")]
        tap = next(item for item in core if item["item"].startswith(f"core {net} tap via2"))
        track = next(item for item in core if item["item"].startswith(f"core {net} rail track"))
        stripe_x = [x for name, x in stripes if name == net]
        ys = [y for name, x, block, y, counts in stacks if name == net and block == "vga_core"]
        along = min(min(y, height - y) for y in ys)
        across = max(min(abs(edge - x) for x in stripe_x) for edge in (core_box[0], core_box[2]))
        devices = {f"xcore.{device}": fraction for device, fraction in strap[0]["current"].items()}
        rails = {device: 2 * fraction for device, fraction in devices.items()}
        strip = next(item for item in core if item["item"] == f"core {source}" and item["layer"] == "via")
        finger = {f"xcore.{device}": fraction for device, fraction in strip["current"].items()}
        paths[f"{net} pin to the core's farthest {'load' if net == 'VDD' else 'tail'} source"] = dict(segments=[
            dict(layer="m5", length=round(along, 2), width=STRIPE, current=rails),
            dict(layer="via4", count=2, current=devices),
            dict(layer="m4", length=round(across, 2), width=strap[0]["width"], current=devices),
            dict(layer="via3", count=2, current={f"xcore.{d}": f for d, f in tap["current"].items()}),
            dict(layer="via2", count=2, current={f"xcore.{d}": f for d, f in tap["current"].items()}),
            dict(layer="m2", length=2.0, width=0.5, current={f"xcore.{d}": f for d, f in tap["current"].items()}),
            dict(layer="via", count=1, current=finger),
            dict(layer="m1", length=5.0, width=0.23, current=finger)])
    with open(Path(path).with_name("vga.em.json"), "w") as out:
        json.dump(dict(items=items, paths=paths), out, indent=1)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2])
