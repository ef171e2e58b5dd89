"""Drawing shared by Turmic's blocks on SG13G2.

Loads the kit's PCell library, reads a block's schematic, draws one block per device
from the kit's PCells, places them in rows from a block's placement table, and routes
the rows with straight wires listed by net: an M2 stub from each pin up to its net's M3
track in the channel above the row, an M4 column for a net that has tracks in more than
one channel, and an M4 column from a port's track out to the block's edge. Nothing
crosses on one layer, so no router is needed. A block that is drawn as two mirror halves
passes its twin mapping, and the router gives twin nets the same slots, so that one
half's wiring is the mirror image of the other's.
"""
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
    "m4pin": (50, 2),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}

MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "rhigh", "cap_cmim"}

# drawing, in um
PITCH = 0.8          # wire pitch on M2, M3 and M4 (0.3 to 0.4 wide, 0.21 space)
TRACK = 0.4
STUB = 0.3
PAD = 0.4
VIA = 0.19
DEVICE_GAP = 3.0     # between device blocks: NWell and isolation-box spacing
RES_GAP = 1.0        # between poly resistors in a line or a stack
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


def turned(devices, names):
    """The devices with the named resistors drawn end for end, so that a string that
    folds back along a stack joins at one end of it."""
    devices = dict(devices)
    for name in names:
        nets = devices[name]["nets"]
        devices[name] = dict(devices[name], nets=[nets[1], nets[0]] + nets[2:])
    return devices


def devices_of(subckts, name):
    """Kit devices of a subcircuit that holds no other."""
    return {device["name"]: device for device in subckts[name]["devices"]
            if device["model"] in MODELS}


def flatten(subckts, top):
    """Kit devices of one level of subcircuits under top, named instance.device."""
    devices = {}
    for instance in subckts[top]["devices"]:
        child = subckts[instance["model"]]
        mapping = dict(zip(child["ports"], instance["nets"]))
        prefix = instance["name"]
        for device in child["devices"]:
            if device["model"] not in MODELS:
                continue
            nets = [mapping.get(net, f"{prefix}.{net}") for net in device["nets"]]
            devices[f"{prefix}.{device['name']}"] = dict(device, nets=nets)
    return devices


# geometry

class Block:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []
        self.resistor = False

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x=0.0, y=0.0, rotation=0):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))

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


def via_stack(block, x, y):
    for metal in ("m2", "m3", "m4", "m5"):
        block.square(metal, x, y, PAD)
    for via in ("via2", "via3", "via4"):
        block.square(via, x, y, VIA)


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
    """Upright, first terminal at the top."""
    top, bottom = device["nets"][:2]
    width = number(device["params"]["w"])
    length = number(device["params"]["l"])
    block = Block(layout, name)
    block.resistor = True
    block.place(pcell(layout, device["model"], w=width, l=length, b="0"))
    block.pin(top, width / 2, length + 0.28)
    block.box("m1", width / 2, -0.43, width + 1.1, -0.13)
    block.pin(bottom, width + 0.9, -0.28)
    return block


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


def capacitor_units(device):
    """The fewest equal square MIM units in parallel that each keep within MIM.g."""
    area = number(device["params"]["w"]) * number(device["params"]["l"])
    return math.ceil(area / MIM_MAX_AREA)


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
    """The same device with every terminal on vss."""
    return dict(device, nets=["vss"] * len(device["nets"]))


def resistor_stack(layout, name, lines):
    """Resistors lying down in lines, the first line at the bottom.

    lines: lists of (cell name, device). Each line is shifted to the right until none of
    its pins comes within a pitch of a pin of a lower line, whose M2 stubs pass up through
    it to the channel above the stack.
    """
    block = Block(layout, name)
    block.resistor = True
    taken = []
    y = 0.0
    for line in lines:
        parts, x = [], 0.0
        for cell_name, device in line:
            upright = resistor_block(layout, cell_name, device).finish()
            # turned a quarter counter-clockwise: (x, y) -> (height - y, x)
            pins = [(net, upright.height - py + x, px) for net, px, py in upright.pins]
            parts.append((upright, x, pins))
            x = snap(x + upright.height + RES_GAP)
        height = max(part.width for part, _, _ in parts)
        pins = [pin for _, _, part_pins in parts for pin in part_pins]
        shift = 0.0
        while any(abs(px + shift - other) < PITCH for _, px, _ in pins for other in taken):
            shift = snap(shift + PITCH / 2)
        for part, x, _ in parts:
            block.place(part.cell, x + shift + part.height, y, rotation=1)
        for net, px, py in pins:
            block.pins.append((net, snap(px + shift), snap(py + y)))
            taken.append(px + shift)
        y = snap(y + height + RES_GAP)
    return block


# placement

class Blocks:
    """Device blocks for the tokens of a placement table.

    "name/k" is one of k parallel units, "~name" a dummy with every terminal on vss, and
    a list of lists a stack of resistors lying down, one list a line."""

    def __init__(self, layout, devices):
        self.layout = layout
        self.devices = devices
        self.units = {}
        self.dummies = 0
        self.named = set()
        self.stacked = set()

    def cell_name(self, name):
        return name.replace(".", "_")

    def expand(self, token):
        if isinstance(token, list):
            return [self.stack(token)]
        name = token.lstrip("~")
        name, _, count = name.partition("/")
        device = self.devices[name]
        self.named.add(name)
        if token.startswith("~"):
            self.dummies += 1
            return [device_block(self.layout, f"dummy{self.dummies}", dummy(device)).finish()]
        units = int(count or 1)
        if device["model"] == "cap_cmim":
            units = capacitor_units(device)
        return [self.unit(name, units) for _ in range(units if not count else 1)]

    def unit(self, name, units):
        """One of the units of a device, counted toward its total."""
        self.named.add(name)
        placed = self.units.setdefault(name, [])
        placed.append(units)
        cell = self.cell_name(f"{name}_{len(placed)}")
        return device_block(self.layout, cell, self.devices[name], units).finish()

    def stack(self, lines):
        prefix = self.cell_name(lines[0][0].lstrip("~").partition(".")[0])
        lines = [[self.line_part(name) for name in line] for line in lines]
        return resistor_stack(self.layout, f"{prefix}_resistors", lines).finish()

    def line_part(self, token):
        name = token.lstrip("~")
        if token.startswith("~"):
            self.named.add(name)
            self.dummies += 1
            return f"dummy{self.dummies}", dummy(self.devices[name])
        if name in self.stacked:
            raise SystemExit(f"{name}: placed twice (a device of its own in a mirrored stack?)")
        self.stacked.add(name)
        self.named.add(name)
        return self.cell_name(name), self.devices[name]

    def check(self):
        for name, placed in self.units.items():
            if len(placed) != placed[0]:
                raise SystemExit(f"{name}: {len(placed)} of {placed[0]} units placed")
        missing = sorted(set(self.devices) - self.named)
        if missing:
            raise SystemExit(f"devices without a place: {', '.join(missing)}")


def twin_token(token, twin):
    """The token that the mirror puts in this one's place: twin() sees device names only."""
    if isinstance(token, list):
        return [[twin_token(name, twin) for name in line] for line in token]
    name, slash, units = token.lstrip("~").partition("/")
    return ("~" if token.startswith("~") else "") + twin(name) + slash + units


def lay_out(blocks, start, gap=DEVICE_GAP):
    """Blocks side by side from start, each with its left edge; and the width they take."""
    placed, x = [], start
    for block in blocks:
        placed.append((block, x))
        x = snap(x + block.width + gap)
    return placed, snap(x - gap - start) if blocks else 0.0


def gap_of(blocks):
    return RES_GAP if all(block.resistor for block in blocks) else DEVICE_GAP


def place(layout, devices, table, twin=lambda net: net, side=lambda token: token,
          middle_gap=DEVICE_GAP, kind=Blocks):
    """Rows of (block, mirrored, x), symmetric about x = 0, from a placement table.

    Each row of the table may hold: "axis", devices centred on the axis and not mirrored;
    "centre", devices from the axis out on the left, whose twins take the mirrored places
    on the right (a device that is its own twin gets a unit on each side); and "a",
    devices of the left half from the outer edge in, whose twins are the mirror images on
    the right. side maps an "a" token to its device name, and kind is the class that
    draws the tokens."""
    blocks = kind(layout, devices)
    rows = []
    for spec in table:
        side_a = [block for token in spec.get("a", []) for block in blocks.expand(side(token))]
        side_b = [block for token in spec.get("a", [])
                  for block in blocks.expand(twin_token(side(token), twin))]
        centre = spec.get("centre", [])
        left = [block for token in centre for block in blocks.expand(token)]
        right = [block for token in centre for block in blocks.expand(twin_token(token, twin))]
        axis = [block for token in spec.get("axis", []) for block in blocks.expand(token)]

        row = []
        axis_placed, axis_width = lay_out(axis, 0.0, gap_of(axis) if axis else DEVICE_GAP)
        row += [(block, False, snap(x - axis_width / 2)) for block, x in axis_placed]
        edge = axis_width / 2 + (DEVICE_GAP / 2 if axis else 0.0)
        if left:
            # from the axis out: the left side mirrored, the right side (the twins, of the
            # same sizes) as drawn
            gap = gap_of(left)
            placed, width = lay_out(left, 0.0, gap)
            start = edge + (gap / 2 if not axis else 0.0)
            for (block, x), twin_block in zip(placed, right):
                row.append((block, True, snap(-start - x - block.width)))
                row.append((twin_block, False, snap(start + x)))
            edge = start + width
        placed, width = lay_out(side_a, 0.0)
        start = snap(edge + middle_gap)
        for (block, x), twin_block in zip(placed, side_b):
            # the left half's devices run from the outer edge in, and the right half's are
            # their mirror images
            row.append((block, False, snap(-start - width + x)))
            row.append((twin_block, True, snap(start + width - x - block.width)))
        rows.append(row)
    blocks.check()
    return rows


# routing

def _overlaps(low, high, taken, gap):
    return any(low <= other_high + gap and other_low <= high + gap for other_low, other_high in taken)


def pack(spans, twin, gap=PITCH):
    """A slot for each net of {net: (low, high)}, first fit from the left.

    A net and its twin share a slot when their spans are apart, so that a mirrored pair of
    tracks stays mirrored. Twins whose spans overlap (they cross the axis) go above all
    other tracks, nested: A's nets upwards and B's nets in the reverse order above them,
    with an empty slot below, so that each sees the mirror image of its twin's
    neighbours."""
    groups, crossing, seen = [], [], set()
    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        if net in seen:
            continue
        seen.add(net)
        other = twin(net)
        if other != net and other in spans and other not in seen:
            seen.add(other)
            first, second = spans[net], spans[other]
            if first[1] + gap < second[0] or second[1] + gap < first[0]:
                groups.append([net, other])
            else:
                crossing.append((net, other) if sum(first) < sum(second) else (other, net))
        else:
            groups.append([net])
    slots, occupied = {}, []
    for group in groups:
        for index in range(len(occupied) + 1):
            if index == len(occupied):
                occupied.append([])
            if not any(_overlaps(*spans[net], occupied[index], gap) for net in group):
                break
        for net in group:
            occupied[index].append(spans[net])
            slots[net] = index
    if crossing:
        # widest pair outermost; the nest sits above every track within its reach
        crossing.sort(key=lambda pair: -(spans[pair[0]][1] - spans[pair[0]][0]))
        low = min(spans[net][0] for pair in crossing for net in pair)
        high = max(spans[net][1] for pair in crossing for net in pair)
        used = [index for index, taken in enumerate(occupied) if _overlaps(low, high, taken, gap)]
        base = max(used) + 2 if used else 1
        for depth, (left, right) in enumerate(crossing):
            slots[left] = base + depth
            slots[right] = base + 2 * len(crossing) - 1 - depth
    return slots


class Router:
    """Rows of placed blocks, bottom to top, each row a list of (block, mirrored, x)."""

    def __init__(self, layout, top, rows, twin=lambda net: net):
        self.layout = layout
        self.top = top
        self.rows = rows
        self.twin = twin
        self.heights = [max(block.height for block, _, _ in row) for row in rows]
        self.pins = []        # per row: (net, x, y above the row's bottom)
        self.obstacles = []   # per row: M4 boxes of its blocks, y above the row's bottom
        for row, height in zip(rows, self.heights):
            pins, boxes = [], []
            for block, mirrored, x in row:
                lower = height - block.height
                for net, px, py in block.pins:
                    pins.append((net, x + block.width - px if mirrored else x + px, lower + py))
                for box in shapes_of(self.layout, block.cell, "m4"):
                    left = x + block.width - box.right if mirrored else x + box.left
                    boxes.append((left, left + box.width()))
            self.pins.append(pins)
            self.obstacles.append(boxes)

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, lower, cut, upper):
        for layer, size in ((lower, PAD), (cut, VIA), (upper, PAD)):
            self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    # columns

    def _free(self, x, rows, columns):
        low, high = rows
        for other_x, (other_low, other_high) in columns:
            if other_low <= high and low <= other_high and abs(other_x - x) < PITCH:
                return False
        for index in range(low + 1, high + 1):
            for left, right in self.obstacles[index]:
                if left - PITCH / 2 - 0.21 < x < right + PITCH / 2 + 0.21:
                    return False
        return True

    def place_columns(self):
        """An M4 column for each net with pins in more than one row, near its pins.

        A net and its twin get columns at mirrored places; a net that is its own twin and
        has pins on both sides of the axis gets a mirrored pair of columns."""
        rows_of = {}
        for index, pins in enumerate(self.pins):
            for net, _, _ in pins:
                rows_of.setdefault(net, set()).add(index)
        spread = [net for net, rows in rows_of.items() if len(rows) > 1]
        # nets spanning more rows first, as they are the hardest to fit
        spread.sort(key=lambda net: (-(max(rows_of[net]) - min(rows_of[net])), net))
        taken, self.columns = [], {}
        for net in spread:
            if net in self.columns:
                continue
            rows = (min(rows_of[net]), max(rows_of[net]))
            xs = sorted(x for pins in self.pins for name, x, _ in pins if name == net)
            other = self.twin(net)
            mirrored = other != net and other in rows_of
            both = other == net and xs[0] < -PITCH and xs[-1] > PITCH
            if mirrored and (round(sum(xs), 2), net) > (0.0, other):
                continue  # placed with its twin, which lies further left
            if both:
                xs = [x for x in xs if x < 0]
            if mirrored and xs[-1] > 0:
                # a net that crosses the axis: its column near the crossing, which keeps
                # the crossing tracks short
                reach = xs[-1] + 20.0
                xs = [x for x in xs if -reach <= x < 0] or [max(x for x in xs if x < 0)]
                start = xs[len(xs) // 2]
            else:
                # where the tracks of all its rows together grow the least
                spans = []
                for index in rows_of[net]:
                    here = [x for name, x, _ in self.pins[index] if name == net]
                    spans.append((min(here), max(here)))

                def growth(x):
                    return sum(max(high, x) - min(low, x) for low, high in spans)

                start = min(xs, key=growth)
            for step in range(4000):
                x = snap(start + (step + 1) // 2 * PITCH / 2 * (1 if step % 2 else -1))
                if both and x > -PITCH:
                    continue
                places = [x, -x] if (mirrored or both) else [x]
                if len(places) == 2 and abs(x) < PITCH / 2:
                    continue
                if all(self._free(place, rows, taken) for place in places):
                    break
            else:
                raise SystemExit(f"no room for a column of {net}")
            taken += [(place, rows) for place in places]
            if mirrored:
                self.columns[net], self.columns[other] = [x], [-x]
            else:
                self.columns[net] = places
        self.rows_of = rows_of
        self.taken = taken

    # tracks

    def route(self, ports, labels, exits=None):
        """Stubs, tracks and columns for every net; ports named at their tracks, or, for a
        port in exits ({net: "top" or "bottom"}), on an M4 column out to that edge."""
        exits = exits or {}
        self.place_columns()
        spans_by_row = []
        for index, pins in enumerate(self.pins):
            spans = {}
            for net, x, _ in pins:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            for net in spans:
                for x in self.columns.get(net, []):
                    low, high = spans[net]
                    spans[net] = (min(low, x), max(high, x))
            spans_by_row.append(spans)

        # a track that crosses the axis is cut at its net's column: the outer piece is
        # mirrored by its twin's, and only the inner piece crosses
        pieces_by_row = []
        for spans in spans_by_row:
            pieces = {}
            for net, (low, high) in spans.items():
                other = self.twin(net)
                places = self.columns.get(net, [])
                if (other != net and other in spans and len(places) == 1
                        and spans[other][0] <= high + PITCH and low <= spans[other][1] + PITCH):
                    x = places[0]
                    outer, inner = ((low, x), (x, high)) if x < 0 else ((x, high), (low, x))
                    if outer[1] - outer[0] > PITCH / 2:
                        pieces[(net, "outer")] = outer
                    pieces[(net, "inner")] = inner
                else:
                    pieces[(net, "")] = (low, high)
            pieces_by_row.append(pieces)

        def twin_piece(key):
            return (self.twin(key[0]), key[1])

        # channels and row bottoms
        self.tracks, self.bottoms = {}, []
        y = 0.0
        for index, pieces in enumerate(pieces_by_row):
            slots = pack(pieces, twin_piece)
            self.bottoms.append(y)
            base = y + self.heights[index] + CHANNEL_MARGIN
            for key, slot in slots.items():
                self.tracks[(index,) + key] = (base + slot * PITCH, pieces[key])
            count = max(slots.values()) + 1 if slots else 0
            y += self.heights[index] + 2 * CHANNEL_MARGIN + count * PITCH

        # blocks, each top-aligned under its channel
        for row, height, bottom in zip(self.rows, self.heights, self.bottoms):
            for block, mirrored, x in row:
                lower = bottom + height - block.height
                trans = (db.DTrans(db.DTrans.M90, db.DVector(x + block.width, lower)) if mirrored
                         else db.DTrans(db.DVector(x, lower)))
                self.top.insert(db.DCellInstArray(block.cell.cell_index(), trans))

        # stubs up to the tracks (a pin on a cut track goes to the piece over it), and
        # the tracks
        for index, pins in enumerate(self.pins):
            for net, x, py in pins:
                track = self.track_at(index, net, x)
                self.box("m2", x - STUB / 2, self.bottoms[index] + py, x + STUB / 2, track)
                self.via(x, track, "m2", "via2", "m3")
        for (index, net, _), (track, (low, high)) in self.tracks.items():
            self.box("m3", low - PAD / 2, track - TRACK / 2, high + PAD / 2, track + TRACK / 2)

        # columns, with a Via3 on each track they join
        for net, places in self.columns.items():
            ys = [track for (_, name, _), (track, _) in self.tracks.items() if name == net]
            for x in places:
                self.box("m4", x - STUB / 2, min(ys) - PAD / 2, x + STUB / 2, max(ys) + PAD / 2)
                for track in ys:
                    self.via(x, track, "m3", "via3", "m4")

        self.height = y
        self.exits = {}
        for net in sorted(exits):
            if net not in self.exits:
                self.exit(net, exits[net], exits)
        for net, (x, y1, y2, edge) in self.exits.items():
            # from the track's via to the edge, and no further
            far = y1 - PAD / 2 if edge == "top" else y1 + PAD / 2
            self.box("m4", x - STUB / 2, far, x + STUB / 2, y2)
            self.via(x, y1, "m3", "via3", "m4")
            pin = (y2, y2 + PAD) if edge == "bottom" else (y2 - PAD, y2)
            self.box("m4pin", x - STUB / 2, pin[0], x + STUB / 2, pin[1])
            self.text("m4pin", net, x, sum(pin) / 2)

        # names: ports as M3 pins, every other net as M3 text, at the outer end of the
        # net's lowest track, so that the extracted netlist keeps the schematic's names
        named = {name for _, name, _ in self.tracks}
        for net in sorted(named):
            key = min(key for key in self.tracks if key[1] == net)
            track, (low, high) = self.tracks[key]
            x = high if low + high > 0 else low
            if net in self.exits:
                continue
            if net in ports:
                self.box("m3pin", x - PAD / 2, track - TRACK / 2, x + PAD / 2, track + TRACK / 2)
                self.text("m3pin", net, x, track)
            elif net in labels:
                self.text("m3text", net.replace(".", "_"), x, track)
        missing = sorted(set(ports) - named)
        if missing:
            raise SystemExit(f"ports without a track: {', '.join(missing)}")

    def _clear(self, x, rows, channels):
        """No column, exit or M4 of a block within reach of x over these rows and channels."""
        low, high = channels
        for other_x, (other_low, other_high) in self.taken:
            if other_low <= high and low <= other_high and abs(other_x - x) < PITCH:
                return False
        for index in rows:
            for left, right in self.obstacles[index]:
                if left - PITCH / 2 - 0.21 < x < right + PITCH / 2 + 0.21:
                    return False
        return True

    def exit(self, net, edge, exits):
        """An M4 column from a track of net to the block's top or bottom edge, nearest that
        edge; a net whose twin also exits gets the mirrored column at the same time."""
        other = self.twin(net)
        paired = other != net and other in exits
        count = len(self.rows)
        keys = sorted((key for key in self.tracks if key[1] == net), reverse=edge == "top")
        for key in keys:
            index = key[0]
            track, (low, high) = self.tracks[key]
            if edge == "bottom":
                rows, channels, end = range(0, index + 1), (-1, index), 0.0
            else:
                rows, channels, end = range(index + 1, count), (index, count), self.height
            twin_track = self.tracks.get((index, other, key[2])) if paired else None
            if paired and (twin_track is None or abs(twin_track[0] - track) > 1e-6):
                continue
            middle = snap((low + high) / 2)
            steps = int((high - low) / (PITCH / 2)) + 1
            for step in range(steps + 1):
                x = snap(middle + (step + 1) // 2 * PITCH / 2 * (1 if step % 2 else -1))
                # a one-pin track's ends are the pin's, which the snap may miss by a hair
                if not low - 1e-6 <= x <= high + 1e-6:
                    continue
                places = [x, -x] if paired else [x]
                if paired and abs(x) < PITCH:
                    continue
                if all(self._clear(place, rows, channels) for place in places):
                    self.taken += [(place, channels) for place in places]
                    self.exits[net] = (x, track, end, edge)
                    if paired:
                        self.exits[other] = (-x, track, end, edge)
                    return
        raise SystemExit(f"no room for {net} to leave at the {edge} edge")

    def track_at(self, index, net, x):
        """The height of the piece of net's track in row index that lies over x."""
        for piece in ("", "outer", "inner"):
            found = self.tracks.get((index, net, piece))
            if found and found[1][0] - 1e-6 <= x <= found[1][1] + 1e-6:
                return found[0]
        raise SystemExit(f"no track of {net} over x = {x:.3f} in row {index}")


def start(name):
    """A layout in um with one empty top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(layout, top, rows, devices, ports, exits, twin=lambda net: net):
    """Routes a block, labels every net of its devices, writes it to the path given on
    the command line or to build/layout/CELL.gds, prints its size, and gives the router."""
    router = Router(layout, top, rows, twin)
    router.route(ports, {net for device in devices.values() for net in device["nets"]}, exits)
    name = top.name
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, f"build/layout/{name}.gds")
    write(layout, top, path)
    box = top.dbbox()
    print(f"{name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2, "
          f"{len(devices)} devices")
    return router


def write(layout, top, path):
    top.flatten(-1, True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path, options)
