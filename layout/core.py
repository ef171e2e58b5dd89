import atexit
import math
import os
import re
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

# the kit's PCell library writes and deletes fixed file names in the temp folder as it
# loads, so two builds at once (the sign-off's fault copies) remove each other's files:
# each build gets a temp folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="turmic-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401, registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}

# inner nets that benches probe, labelled so that the extracted netlist keeps their names
PROBED = ["vfp", "vfn", "nsp", "nsn", "b1", "cl", "oa", "oc", "z"]
PROBED_CORE = ["vna", "vnb"]

MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "rhigh", "cap_cmim"}

# drawing, in um
PITCH = 0.8
TRACK = 0.4
STUB = 0.3
PAD = 0.4
VIA = 0.19
DEVICE_GAP = 3.0
CHANNEL_MARGIN = 1.2
MIM_MAX_AREA = 5625.0  # MIM.g
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# schematic

def number(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    value = float(match.group(1))
    suffix = match.group(2).lower()
    return value * scale.get(suffix[:1], 1e6) if suffix else value * 1e6


def read_subckts(path, found=None):
    found = {} if found is None else found
    name = None
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.split("\n"):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subckts(os.path.join(os.path.dirname(path), words[1].strip("'\"")), found)
        elif key == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "devices": []}
        elif key == ".ends":
            name = None
        elif name and key.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[name]["devices"].append({"name": words[0], "model": nets[-1],
                                           "nets": nets[:-1], "params": params})
    return found


def flatten(subckts, top):
    devices = {}
    for instance in subckts[top]["devices"]:
        child = subckts[instance["model"]]  # cfoa and gain_net must be read first
        mapping = dict(zip(child["ports"], instance["nets"]))
        prefix = instance["name"]
        for device in child["devices"]:
            if device["model"] not in MODELS:
                continue
            nets = [mapping.get(net, f"{prefix}.{net}") for net in device["nets"]]
            devices[f"{prefix}.{device['name']}"] = dict(device, nets=nets)
    return devices


# geometry helpers

class Block:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, x=0.0, y=0.0):
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x, y))))

    def via1(self, x, y):
        self.square("m1", x, y, PAD)
        self.square("via1", x, y, VIA)
        self.square("m2", x, y, PAD)

    def pin(self, net, x, y, metal1=True):
        if metal1:
            self.via1(x, y)
        self.pins.append((net, snap(x), snap(y)))

    def finish(self):
        box = self.cell.dbbox()
        left, bottom = snap(box.left), snap(box.bottom)
        self.cell.transform(db.DTrans(db.DVector(-left, -bottom)))
        self.pins = [(net, snap(x - left), snap(y - bottom)) for net, x, y in self.pins]
        self.width, self.height = snap(box.right - left), snap(box.top - bottom)
        return self


def pcell(layout, name, **params):
    values = {key: (f"{value:.4f}u".replace(".0000u", "u") if isinstance(value, float) else value)
              for key, value in params.items()}
    return layout.create_cell(name, "SG13_dev", values)


def shapes_of(layout, cell, layer):
    boxes = []
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not iterator.at_end():
        boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


# device blocks

def mos_block(layout, name, device, width, fingers):
    pmos = device["model"] == "sg13_hv_pmos"
    drain, gate, source, body = device["nets"]
    length = number(device["params"]["l"])
    finger = width / fingers
    block = Block(layout, name)
    transistor = pcell(layout, "pmosHV" if pmos else "nmosHV", w=width, l=length, ng=str(fingers))
    block.place(transistor)

    # source and drain strips alternate from the left
    strips = [box for box in shapes_of(layout, transistor, "m1") if box.height() >= finger - 1e-6]
    for index, strip in enumerate(strips):
        block.pin(source if index % 2 == 0 else drain, strip.center().x, finger - 0.15)

    # gate bar over the fingers, contact at its left end
    polys = [box for box in shapes_of(layout, transistor, "poly") if box.height() > finger]
    bar_bottom, bar_top = finger + 0.45, finger + 0.85
    for poly in polys:
        block.box("poly", poly.left, poly.top - 0.05, poly.right, bar_top)
    block.box("poly", -1.3, bar_bottom, polys[-1].right, bar_top)
    contact_y = (bar_bottom + bar_top) / 2
    block.square("cont", -0.9, contact_y, 0.16)
    block.pin(gate, -0.9, contact_y)

    # body tap along the whole device, so that every part is near a tie
    right = snap(strips[-1].right + 0.07)
    tap = pcell(layout, "ntap1" if pmos else "ptap1", w=right + 2.4, l=1.0)
    block.place(tap, -2.4, -1.95)
    block.pin(body, -2.0, -1.45)
    if pmos:
        block.box("nwell", -2.8, -2.35, right + 0.62, finger + 0.62)
    return block


def isolated_block(layout, name, device, width, fingers):
    inner = mos_block(layout, name + "_inner", device, width, fingers)
    inner.finish()
    margin = 1.2
    inner_width = inner.width + 2 * margin
    inner_height = inner.height + 2 * margin
    block = Block(layout, name)
    box = pcell(layout, "isolbox", l=inner_width + 2.1, w=inner_height + 2.1, cont_ring="O")
    block.place(box)
    block.cell.insert(db.DCellInstArray(inner.cell.cell_index(), db.DTrans(db.DVector(margin, margin))))
    block.pins = [(net, x + margin, y + margin) for net, x, y in inner.pins]
    block.pin("vdd", inner_width + 0.54, inner_height + 0.54)
    return block


def npn_block(layout, name, device):
    collector, base, emitter, substrate = device["nets"]
    block = Block(layout, name)
    block.place(pcell(layout, "npn13G2"))
    block.box("m1", -2.0, 1.01, 0.0, 1.25)
    block.pin(collector, -1.8, 1.13)
    block.box("m1", 0.0, -1.26, 2.0, -1.02)
    block.pin(base, 1.8, -1.14)
    block.pin(emitter, 0.0, 0.0, metal1=False)
    block.place(pcell(layout, "ptap1"), 3.9, -0.39)
    block.pin(substrate, 4.29, 0.0)
    return block


def resistor_block(layout, name, device):
    top, bottom = device["nets"][:2]
    width = number(device["params"]["w"])
    length = number(device["params"]["l"])
    block = Block(layout, name)
    block.place(pcell(layout, device["model"], w=width, l=length, b="0"))
    block.pin(top, width / 2, length + 0.28)
    block.box("m1", width / 2, -0.43, width + 1.1, -0.13)
    block.pin(bottom, width + 0.9, -0.28)
    return block


def via_stack(block, x, y):
    for metal in ("m2", "m3", "m4", "m5"):
        block.square(metal, x, y, PAD)
    for via in ("via2", "via3", "via4"):
        block.square(via, x, y, VIA)


def capacitor_block(layout, name, device, side):
    top, bottom = device["nets"]
    block = Block(layout, name)
    block.place(pcell(layout, "cmim", w=side, l=side))
    middle = side / 2

    # top plate out to the right on TopMetal1
    block.box("topmetal1", side - 1.0, middle - 1.0, side + 4.0, middle + 1.0)
    block.box("m5", side + 2.4, middle - 0.6, side + 3.6, middle + 0.6)
    block.square("topvia1", side + 3.0, middle, 0.42)
    via_stack(block, side + 3.0, middle)
    block.pins.append((top, side + 3.0, middle))

    # bottom plate tab to the left
    block.box("m5", -2.5, middle - 0.5, 0.0, middle + 0.5)
    via_stack(block, -2.0, middle)
    block.pins.append((bottom, -2.0, middle))
    return block


def split(device, units):
    params = device["params"]
    if device["model"] == "cap_cmim":
        area = number(params["w"]) * number(params["l"])
        return round(math.sqrt(area / units) / 0.05) * 0.05, None
    width = number(params["w"])
    fingers = int(params.get("ng", "1"))
    if fingers % units == 0:
        return width / units, fingers // units
    return width / units, 1


def device_block(layout, name, device, units=1):
    model = device["model"]
    if model in ("rppd", "rhigh"):
        return resistor_block(layout, name, device)
    if model == "npn13G2":
        return npn_block(layout, name, device)
    if model == "cap_cmim":
        return capacitor_block(layout, name, device, split(device, units)[0])
    width, fingers = split(device, units)
    body = device["nets"][3]
    if model == "sg13_hv_nmos" and body != "vss":
        return isolated_block(layout, name, device, width, fingers)
    return mos_block(layout, name, device, width, fingers)


def dummy(device):
    return dict(device, nets=["vss"] * len(device["nets"]))


# rows and routing

class Router:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via2(self, x, y):
        self.box("m2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.box("via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box("m3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def pack(intervals, gap):
    """Left-edge packing: returns a slot for each key of {key: (low, high)}."""
    slots, ends = {}, []
    for key, (low, high) in sorted(intervals.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if low > end + gap:
                ends[index] = high
                slots[key] = index
                break
        else:
            slots[key] = len(ends)
            ends.append(high)
    return slots


def build(layout, top, rows, ports):
    """rows: bottom to top, each a list of (block, mirrored, x) with x the left edge."""
    router = Router(layout, top)

    # pins in row coordinates, blocks top-aligned under their channel
    heights = [max(block.height for block, _, _ in row) for row in rows]
    row_pins = []
    for row, height in zip(rows, heights):
        pins = []
        for block, mirrored, x in row:
            bottom = height - block.height
            for net, px, py in block.pins:
                pins.append((net, x + block.width - px if mirrored else x + px, bottom + py))
        row_pins.append(pins)

    left_edge = min(x for row in rows for _, _, x in row)
    right_edge = max(x + block.width for row in rows for block, _, x in row)
    middle = (left_edge + right_edge) / 2

    # nets that span channels go to a spine column at the near side
    channels_of = {}
    for index, pins in enumerate(row_pins):
        for net, _, _ in pins:
            channels_of.setdefault(net, set()).add(index)
    side = {}
    for net, channels in channels_of.items():
        if len(channels) > 1 or net in ports:
            xs = [x for pins in row_pins for name, x, _ in pins if name == net]
            side[net] = "left" if sum(xs) / len(xs) < middle else "right"

    # tracks and row heights
    tracks, bottoms = {}, []
    y = 0.0
    for index, (pins, height) in enumerate(zip(row_pins, heights)):
        spans = {}
        for net, x, _ in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in side:
                low, high = spans[net]
                spans[net] = (-1e6, high) if side[net] == "left" else (low, 1e6)
        slots = pack(spans, PITCH)
        bottoms.append(y)
        for net, slot in slots.items():
            tracks[(index, net)] = y + height + CHANNEL_MARGIN + slot * PITCH
        count = max(slots.values()) + 1 if slots else 0
        y += height + 2 * CHANNEL_MARGIN + count * PITCH

    # blocks
    for row, height, bottom in zip(rows, heights, bottoms):
        for block, mirrored, x in row:
            lower = bottom + height - block.height
            if mirrored:
                trans = db.DTrans(db.DTrans.M90, db.DVector(x + block.width, lower))
            else:
                trans = db.DTrans(db.DVector(x, lower))
            top.insert(db.DCellInstArray(block.cell.cell_index(), trans))

    # stubs up to the tracks
    for index, pins in enumerate(row_pins):
        for net, x, py in pins:
            track = tracks.get((index, net))
            if track is None:
                continue
            router.box("m2", x - STUB / 2, bottoms[index] + py, x + STUB / 2, track)
            router.via2(x, track)

    # spine columns
    spans = {}
    for (index, net), track in tracks.items():
        if net in side:
            low, high = spans.get(net, (track, track))
            spans[net] = (min(low, track), max(high, track))
    columns = {}
    for which in ("left", "right"):
        group = {net: span for net, span in spans.items() if side[net] == which}
        for net, slot in pack(group, PITCH).items():
            offset = 2.0 + slot * PITCH
            columns[net] = left_edge - offset if which == "left" else right_edge + offset
    for net, (low, high) in spans.items():
        x = columns[net]
        router.box("m2", x - STUB / 2, low - PAD / 2, x + STUB / 2, high + PAD / 2)

    # tracks
    for (index, net), track in tracks.items():
        xs = [x for name, x, _ in row_pins[index] if name == net]
        if net in columns:
            xs.append(columns[net])
            router.via2(columns[net], track)
        router.box("m3", min(xs) - PAD / 2, track - TRACK / 2, max(xs) + PAD / 2, track + TRACK / 2)

    # port labels on the spine end of a track
    for net in ports:
        found = [(index, track) for (index, name), track in tracks.items() if name == net]
        if not found:
            raise SystemExit(f"port {net} has no track")
        index, track = min(found)
        x = columns[net]
        router.box("m3pin", x - PAD / 2, track - TRACK / 2, x + PAD / 2, track + TRACK / 2)
        top.shapes(layout.layer(*LAYERS["m3pin"])).insert(db.DText(net, db.DTrans(db.DVector(x, track))))


    # probe labels on the first track of each inner net
    probed = [f"{prefix}.{net}" for prefix in AMPLIFIER for net in PROBED] + PROBED_CORE
    for net in probed:
        found = sorted((index, track) for (index, name), track in tracks.items() if name == net)
        if not found:
            raise SystemExit(f"probed net {net} has no track")
        index, track = found[0]
        x = min(x for name, x, _ in row_pins[index] if name == net)
        label = db.DText(net.replace(".", "_"), db.DTrans(db.DVector(x, track)))
        top.shapes(layout.layer(*LAYERS["m3text"])).insert(label)


def lay_out_row(entries, start, gap=DEVICE_GAP):
    row, x = [], start
    for block, mirrored in entries:
        row.append((block, mirrored, x))
        x = snap(x + block.width + gap)
    return row, x - gap - start


def write(layout, top, path):
    top.flatten(-1, True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path, options)


# placement, bottom row first; "name/k" is one of k parallel units, "~name" a dummy
AMPLIFIER = ("xa", "xb")
ROWS = [
    ("cap", ["xccn1", "xccn2", "xccp"], []),
    ("cap", ["xcz1", "xcz2", "xcz3", "xcbp", "xcbn"], []),
    ("res", ["xrpp", "xrcp", "xrpn", "xrcn", "xrzp", "xrzn"],
     ["~xg.xrfa1",
      "xg.xrfa1", "xg.xrga1", "xg.xrsa1", "xg.xrfb1", "xg.xrgb1",
      "xg.xrfa2", "xg.xrga2", "xg.xrsb1", "xg.xrfb2", "xg.xrgb2",
      "xg.xrfa3", "xg.xrga3", "xg.xrsa2", "xg.xrfb3", "xg.xrgb3",
      "xg.xrgb4", "xg.xrfb4", "xg.xrsb2", "xg.xrga4", "xg.xrfa4",
      "xg.xrgb5", "xg.xrfb5", "xg.xrsa3", "xg.xrga5", "xg.xrfa5",
      "xg.xrgb6", "xg.xrfb6", "xg.xrsb3", "xg.xrga6", "xg.xrfa6",
      "~xg.xrfa1"]),
    ("nmos", ["xmpn/2", "xmcn/2", "xmcn/2", "xmpn/2", "xmnbc", "xmnb", "xmisp", "xmispc",
              "xmilsn", "xmilsnc"], []),
    ("nmos", ["xmipr", "xmiprc", "xmioc", "xmqc", "xmq", "xmi2", "xmi2c", "xmiqp", "xmiqpc"],
     ["xg.xmtn", "xg.xmsl", "xg.xmnl", "xg.xmnc", "xg.xmnd", "xg.xmuk"]),
    ("isolated", ["xmsn", "xmlsn", "xmcnc", "xmdpi", "xmdn", "xmno1", "xmno2"],
     ["xa.xm2/2", "xb.xm2/2", "xb.xm2/2", "xa.xm2/2",
      "xa.xm2s/2", "xb.xm2s/2", "xb.xm2s/2", "xa.xm2s/2"]),
    ("pmos", ["xmpp/2", "xmcp/2", "xmcp/2", "xmpp/2", "xmpbc", "xmpb", "xmisn", "xmisnc"], []),
    ("pmos", ["xmilsp", "xmilspc", "xmioa", "xmpqc", "xmpq", "xmibal", "xmibalc"],
     ["xg.xmtp", "xg.xmsh", "xg.xmph", "xg.xmpu", "xg.xmpc", "xg.xmdk"]),
    ("well", ["xmb1/2", "xmsp/2", "xmsp/2", "xmb1/2", "xmb1s/2", "xmsps/2", "xmsps/2", "xmb1s/2",
              "xm4", "xmlsp", "xmcpc", "xmdp", "xmdps", "xmdni", "xmdnis", "xmpo1", "xmpo2"],
     ["xa.xm1/2", "xb.xm1/2", "xb.xm1/2", "xa.xm1/2"]),
    ("npn", ["~xq3a", "xq3a", "xq3b", "xq3c", "xq3d", "~xq3a", "xqc1a", "xqc1b", "xqc1c", "xqc1d", "xqc2a", "xqc2b", "xqc2c", "xqc2d"], []),
]
MIDDLE_GAP = 6.0


def kind(device):
    model, nets = device["model"], device["nets"]
    if model == "cap_cmim":
        return "cap"
    if model in ("rppd", "rhigh"):
        return "res"
    if model == "npn13G2":
        return "npn"
    if model == "sg13_hv_nmos":
        return "nmos" if nets[3] == "vss" else "isolated"
    return "pmos" if nets[3] == "vdd" else "well"


def within(prefix, token):
    return ("~" if token.startswith("~") else "") + f"{prefix}.{token.lstrip('~')}"


class Blocks:
    def __init__(self, layout, devices):
        self.layout = layout
        self.devices = devices
        self.units = {}
        self.dummies = 0

    def expand(self, token):
        """Blocks for one token, each with whether it belongs to the mirrored amplifier."""
        name = token.lstrip("~")
        name, _, count = name.partition("/")
        device = self.devices[name]
        mirrored = name.startswith(AMPLIFIER[1] + ".")
        if token.startswith("~"):
            self.dummies += 1
            block = device_block(self.layout, f"dummy{self.dummies}", dummy(device))
            return [(block.finish(), mirrored)]
        units = int(count or 1)
        if device["model"] == "cap_cmim":
            area = number(device["params"]["w"]) * number(device["params"]["l"])
            units = math.ceil(area / MIM_MAX_AREA)
        placed = self.units.setdefault(name, [])
        blocks = []
        for _ in range(units if not count else 1):
            placed.append(units)
            cell = f"{name}_{len(placed)}".replace(".", "_")
            blocks.append((device_block(self.layout, cell, device, units).finish(), mirrored))
        return blocks

    def check(self):
        for name, placed in self.units.items():
            if len(placed) != placed[0]:
                raise SystemExit(f"{name}: {len(placed)} of {placed[0]} units placed")


def place(layout, devices):
    blocks = Blocks(layout, devices)
    named = {token.lstrip("~").partition("/")[0] for _, amplifier, middle in ROWS
             for token in middle}
    named |= {f"{prefix}.{token.lstrip('~').partition('/')[0]}" for _, amplifier, _ in ROWS
              for token in amplifier for prefix in AMPLIFIER}

    # devices new to the schematic go to the last row of their kind
    rows = [(tag, list(amplifier), list(middle)) for tag, amplifier, middle in ROWS]
    for name in devices:
        if name in named:
            continue
        prefix, _, short = name.partition(".")
        last = [row for row in rows if row[0] == kind(devices[name])][-1]
        if prefix == AMPLIFIER[0]:
            last[1].append(short)
        elif prefix not in AMPLIFIER:
            last[2].append(name)

    # each row: amplifier a, the shared middle, amplifier b mirrored
    parts = []
    for _, amplifier, middle in rows:
        side_a = [item for token in amplifier for item in blocks.expand(within(AMPLIFIER[0], token))]
        side_b = [item for token in amplifier for item in blocks.expand(within(AMPLIFIER[1], token))]
        centre = [item for token in middle for item in blocks.expand(token)]
        parts.append((side_a, centre, side_b[::-1]))
    blocks.check()

    widths = [[lay_out_row(part, 0.0)[1] if part else 0.0 for part in row] for row in parts]
    side = max(width for width, _, _ in widths)
    centre = max(width for _, width, _ in widths)
    rows = []
    for (side_a, middle, side_b), (width_a, width_m, _) in zip(parts, widths):
        row = lay_out_row(side_a, side - width_a)[0] if side_a else []
        if middle:
            row += lay_out_row(middle, snap(side + MIDDLE_GAP + (centre - width_m) / 2))[0]
        if side_b:
            row += lay_out_row(side_b, side + 2 * MIDDLE_GAP + centre)[0]
        rows.append(row)
    return rows


def main():
    subckts = {}
    for name in ("cfoa", "gain_net", "core"):
        read_subckts(os.path.join(ROOT, "cells", f"{name}.spice"), subckts)
    devices = flatten(subckts, "core")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    build(layout, top, place(layout, devices), subckts["core"]["ports"])
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/core.gds")
    write(layout, top, path)
    box = top.dbbox()
    print(f"core: {box.width():.1f} x {box.height():.1f} um, {len(devices)} devices")


if __name__ == "__main__":
    main()
