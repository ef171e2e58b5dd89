"""The channel as one macro: the core on top, the bias network under it and the right-leg
drive at the bottom, all three centred on the core's axis.

Each block brings its ports out on Metal4 at the edge that faces a routing channel. In
each channel a net runs on one Metal3 track, whose slot is given below, and each port
drops onto it on Metal4. Nets that join the core to the right-leg drive pass beside the
bias network on Metal4 columns. The pins lie on Metal3 at the left and right edges,
inp and inn, outp and outn at mirrored places, and the supplies run as wide straps
across both channels with a column on each side.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common  # noqa: E402
from common import db, snap, PITCH, PAD, STUB, TRACK  # noqa: E402

BLOCKS = ("core", "bias", "rld")

# slots of each channel from the top down; nets in one slot share it end to end.
# Ports that drop from the block above take the upper slots and ports that rise from
# the block below the lower ones, so that no two Metal4 drops of different nets meet
UPPER = [["vdd"], ["inp", "inn"], ["outp", "outn"], ["gain"], ["i2a", "i2b"], ["iba", "ibb"],
         ["vss"]]
LOWER = [["vdd"], ["outp"], ["outn"], ["iref"], ["ibr"], ["vref"], ["rld"], ["vss"]]

# pins: the edge of each, supplies on both
EDGE = {"inp": -1, "inn": 1, "outp": -1, "outn": 1, "gain": -1, "iref": -1, "vref": 1,
        "rld": 1, "vdd": 0, "vss": 0}

STRAP = 3.0          # supply straps and columns, width
BLOCK_GAP = 2.0      # from a block's edge to the nearest track
SIDE_MARGIN = 6.0    # from the widest block to the macro's edge
BAND = 2.0           # pin band along each side, clear of all other Metal3


def block_ports(layout, cell):
    """(net, x, edge) of each Metal4 port of a drawn block."""
    box = cell.dbbox()
    ports = []
    for shape in cell.shapes(layout.layer(*common.LAYERS["m4pin"])).each():
        if shape.is_text():
            x, y = shape.dtext.x, shape.dtext.y
            edge = "top" if abs(y - box.top) < abs(y - box.bottom) else "bottom"
            ports.append((shape.dtext.string, snap(x), edge))
    return ports


def strip_labels(layout, cell):
    """The blocks' own names go, so that only the macro's pins name nets."""
    for info in layout.layer_infos():
        if info.datatype in (2, 25):
            index = layout.layer(info)
            for shape in list(cell.shapes(index).each()):
                if shape.is_text():
                    cell.shapes(index).erase(shape)


class Macro:
    def __init__(self):
        self.layout, self.top = common.start("channel")
        self.drops = []   # (net, x, low, high, width) of every Metal4 segment, for the check

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*common.LAYERS[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, size=PAD):
        self.box("m3", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.box("m4", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        count = max(1, int((size - 0.2) / 0.5))
        for row in range(count):
            for column in range(count):
                cx = x + (column - (count - 1) / 2) * 0.5
                cy = y + (row - (count - 1) / 2) * 0.5
                self.box("via3", cx - common.VIA / 2, cy - common.VIA / 2,
                         cx + common.VIA / 2, cy + common.VIA / 2)

    def drop(self, net, x, y1, y2, width=STUB):
        self.box("m4", x - width / 2, y1, x + width / 2, y2)
        self.drops.append((net, x, min(y1, y2), max(y1, y2), width))

    def check(self):
        space = 0.21
        for index, (net, x, low, high, width) in enumerate(self.drops):
            for other, ox, olow, ohigh, owidth in self.drops[index + 1:]:
                if other == net:
                    continue
                near = abs(x - ox) < (width + owidth) / 2 + space
                if near and low < ohigh + space and olow < high + space:
                    raise SystemExit(f"Metal4 of {net} at x = {x:.3f} meets {other} at x = {ox:.3f}")


def channel_nets(subckts):
    """The macro's net on each block's port."""
    nets = {}
    for instance in subckts["channel"]["devices"]:
        child = subckts[instance["model"]]
        nets[instance["model"]] = dict(zip(child["ports"], instance["nets"]))
    return nets


def tracks(slots, base, widths):
    """y of each net in a channel whose lowest slot's centre is base, top slot first."""
    found, y = {}, base
    for slot in reversed(slots):
        width = max(widths.get(net, TRACK) for net in slot)
        y += width / 2
        for net in slot:
            found[net] = snap(y)
        y += width / 2 + PITCH - TRACK
    return found, y - (PITCH - TRACK)


def main():
    subckts = {}
    for name in ("channel", "core", "bias", "rld"):
        common.read_subckts(os.path.join(common.ROOT, "cells", f"{name}.spice"), subckts)
    port_nets = channel_nets(subckts)

    macro = Macro()
    layout = macro.layout
    cells, ports = {}, {}
    for name in BLOCKS:
        path = os.path.join(common.ROOT, f"build/layout/{name}.gds")
        if not os.path.isfile(path):
            raise SystemExit(f"no drawing of {name} at {path}")
        layout.read(path)
        cells[name] = layout.cell(name)
        ports[name] = [(port_nets[name][net], x, edge)
                       for net, x, edge in block_ports(layout, cells[name])]
        missing = set(subckts[name]["ports"]) - {net for net, _, _ in block_ports(layout, cells[name])}
        if missing:
            raise SystemExit(f"{name}: ports without a Metal4 exit: {', '.join(sorted(missing))}")
        strip_labels(layout, cells[name])
    boxes = {name: cells[name].dbbox() for name in BLOCKS}
    half = max(max(-box.left, box.right) for box in boxes.values()) + SIDE_MARGIN
    half = snap(half)
    widths = {"vdd": STRAP, "vss": STRAP}

    # tiers from the bottom: right-leg drive, lower channel, bias, upper channel, core
    y = 0.0
    places = {"rld": snap(y - boxes["rld"].bottom)}
    y = snap(boxes["rld"].height() + BLOCK_GAP)
    lower, top_of_lower = tracks(LOWER, y, widths)
    y = snap(top_of_lower + BLOCK_GAP)
    places["bias"] = snap(y - boxes["bias"].bottom)
    y = snap(y + boxes["bias"].height() + BLOCK_GAP)
    upper, top_of_upper = tracks(UPPER, y, widths)
    y = snap(top_of_upper + BLOCK_GAP)
    places["core"] = snap(y - boxes["core"].bottom)
    height = snap(y + boxes["core"].height())
    for name in BLOCKS:
        macro.top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(0.0, places[name])))

    # columns between the channels, beside the bias network: outp and outn, and a
    # supply column on each side
    bias_half = max(-boxes["bias"].left, boxes["bias"].right)
    reach = {(id(channel), net): [] for channel in (upper, lower) for net in channel}
    columns = {}
    x = snap(bias_half + 6.0)
    columns["outp"], columns["outn"] = [-x], [x]
    supply_x = snap(half - BAND - 4.0)
    columns["vdd"] = [-supply_x, supply_x]
    columns["vss"] = [-snap(supply_x - STRAP - 2.0), snap(supply_x - STRAP - 2.0)]
    for net, places_x in columns.items():
        width = STRAP if net in widths else STUB
        for cx in places_x:
            macro.drop(net, cx, lower[net], upper[net], width)
            macro.via(cx, lower[net], width if net in widths else PAD)
            macro.via(cx, upper[net], width if net in widths else PAD)
            reach[(id(lower), net)].append(cx)
            reach[(id(upper), net)].append(cx)

    # drops from the blocks to their tracks
    edges = {name: (places[name] + boxes[name].bottom, places[name] + boxes[name].top)
             for name in BLOCKS}
    for name, channel, edge in (("core", upper, "bottom"), ("bias", upper, "top"),
                                ("bias", lower, "bottom"), ("rld", lower, "top")):
        for net, x, side in ports[name]:
            if side != edge:
                continue
            if net not in channel:
                raise SystemExit(f"{name}: {net} leaves at its {edge} edge, into no track of it")
            end = edges[name][0] if edge == "bottom" else edges[name][1]
            track = channel[net]
            far = track + PAD / 2 if end < track else track - PAD / 2
            macro.drop(net, x, end, far)
            macro.via(x, track)
            reach[(id(channel), net)].append(x)
    macro.check()

    # tracks: between the outermost drops, and out to the pin's edge in the channel
    # that holds the pin
    for channel, slots in ((upper, UPPER), (lower, LOWER)):
        spans = {}
        for net, track in channel.items():
            xs = list(reach[(id(channel), net)])
            side = EDGE.get(net)
            pinned = side is not None and (side == 0 or channel is upper or net not in upper)
            if pinned and side <= 0:
                xs.append(-half)
            if pinned and side >= 0:
                xs.append(half)
            low, high = min(xs), max(xs)
            spans[net] = (low, high)
            width = widths.get(net, TRACK)
            macro.box("m3", low if low == -half else low - PAD / 2, track - width / 2,
                      high if high == half else high + PAD / 2, track + width / 2)
        for slot in slots:
            ordered = sorted((spans[net], net) for net in slot)
            for ((_, high), net), ((other_low, _), other) in zip(ordered, ordered[1:]):
                if other_low < high + PITCH:
                    raise SystemExit(f"{net} and {other} overlap in one slot")

    # pins on Metal3 in the bands at the edges
    for net, side in EDGE.items():
        # a supply's straps reach both edges in both channels, each with its pins
        tracks_of = [upper[net], lower[net]] if side == 0 else [upper.get(net, lower.get(net))]
        width = widths.get(net, TRACK)
        for track, sign in [(track, sign) for track in tracks_of
                            for sign in ((-1, 1) if side == 0 else (side,))]:
            edge_x = sign * half
            macro.box("m3pin", edge_x - sign * BAND, track - width / 2, edge_x, track + width / 2)
            text = db.DText(net, db.DTrans(db.DVector(snap(edge_x - sign * BAND / 2), track)))
            macro.top.shapes(layout.layer(*common.LAYERS["m3pin"])).insert(text)

    # the macro's lower left corner at the origin
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(common.ROOT, "build/layout/channel.gds")
    macro.top.flatten(-1, True)
    macro.top.transform(db.DTrans(db.DVector(half, 0.0)))
    options = db.SaveLayoutOptions()
    options.add_cell(macro.top.cell_index())
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path, options)
    print(f"channel: {2 * half:.1f} x {height:.1f} um, {2 * half * height:.0f} um2")
    for name in BLOCKS:
        box = boxes[name]
        print(f"  {name}: {box.width():.1f} x {box.height():.1f} um at y = {places[name] + box.bottom:.1f}")


if __name__ == "__main__":
    main()
