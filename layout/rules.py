#!/usr/bin/env python3
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"

# latch-up, SG13G2 Layout Rules section 7.2
TIE_REACH = 20.0
TIE_STEP = 0.5

# wide-metal spacing, SG13G2 Layout Rules sections 5.16, 5.17 and 5.25:
# rule, layer, least space, line wider than, parallel run longer than (um)
WIDE_SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for level in range(2, 6):
    WIDE_SPACING += [(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
                     (f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0)]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "DigiSub.drawing", "IND.drawing", "PolyRes.drawing"] + sorted(
              {f"{row[1]}.drawing" for row in WIDE_SPACING})

# signoff's extraction ties each net that reaches no device terminal to ground through a
# resistor named Rfloat, and names such a net after a point of it: net_X_Y in um, with
# '_' for the decimal point and 'n' for a minus sign
FLOATING = re.compile(r"rfloat\S*\s+(\S+)", re.IGNORECASE)


class RuleError(Exception):
    pass


# inputs

def layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(root) / KIT / LAYER_MAP
    if not path.is_file():
        raise RuleError(f"no layer map at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"layer map {path} is not readable: {error}")

    numbers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name", "").strip()
        match = re.match(r"(\d+)/(\d+)", entry.findtext("source", "").strip())
        if name and match:
            numbers[name] = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in LAYERS if name not in numbers]
    if missing:
        raise RuleError(f"layer map {path} lacks {', '.join(missing)}")
    return numbers


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable layout: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{path} holds no cells")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise RuleError(f"{path} has several top cells ({names}), choose one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


def region(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# rules

def tie_reach(layout, cell, numbers):
    def layer(name):
        return region(layout, cell, numbers, name)

    dbu = layout.dbu
    activ = layer("Activ.drawing")
    psd = layer("pSD.drawing")

    # the kit's deck takes every place outside NWell, PWell block and the DigiSub outline
    # as PWell, so an isolated p-well inside an nBuLay box counts as PWell as well
    digisub = layer("DigiSub.drawing")
    pwell = (db.Region(cell.bbox()) - layer("PWell.block") - layer("NWell.drawing")
             - (digisub - digisub.sized(-1)))

    n_active = (activ - (psd + layer("nSD.block"))) & pwell
    ties = (activ & psd) & pwell
    if n_active.is_empty():
        return [], None, "no N+ active outside NWell"
    if ties.is_empty():
        largest = max(n_active.each(), key=lambda polygon: polygon.area())
        return list(n_active.each()), largest.bbox().to_dtype(dbu).center(), "no substrate tie"

    # grown in octagon steps as in the kit's deck
    reach = ties
    for _ in range(round(TIE_REACH / TIE_STEP)):
        reach = reach.sized(round(TIE_STEP / dbu), 1)

    # every part of the N+ must lie within reach, where the kit's deck only flags N+ shapes
    # that do not touch the reach at all and so passes a long strip with one end near a tie
    bare = n_active - reach
    if bare.is_empty():
        return [], None, None

    # the farthest N+ is found by widening the reach until nothing is bare
    low = 0
    high = round(2 * max(cell.bbox().width(), cell.bbox().height()))
    while high - low > round(0.01 / dbu):
        middle = (low + high) // 2
        if (bare - reach.sized(middle, 1)).is_empty():
            high = middle
        else:
            low = middle
    farthest = bare - reach.sized(low, 1)
    place = farthest.bbox().to_dtype(dbu).center()
    return list(bare.each()), place, f"{TIE_REACH + high * dbu:.2f} um from a tie"


def wide_spacing(layout, cell, numbers, rule):
    _, layer, space, width, run = rule
    dbu = layout.dbu
    metal = region(layout, cell, numbers, f"{layer}.drawing")
    if metal.is_empty():
        return [], None, None

    # the opening keeps only the parts wider than the limit, as in the kit's deck,
    # and inductors are left out of the TopMetal2 wide lines
    wide = metal
    if layer == "TopMetal2":
        wide = metal - region(layout, cell, numbers, "IND.drawing")
    half = round(width / dbu / 2)
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        return [], None, None

    # shielding is off because every wide line sits on the metal layer as well, and its
    # coincident edges would otherwise hide the space between two wide lines (the kit's deck
    # misses those pairs for this reason)
    pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)
    if pairs.is_empty():
        return [], None, None
    worst = min(pairs.each(), key=lambda pair: pair.distance())
    markers = pairs.polygons().merged()
    place = worst.bbox().to_dtype(dbu).center()
    return list(markers.each()), place, f"space {worst.distance() * dbu:.3f} um"


def places(name):
    """Every point that a net_X_Y name can stand for (the split of its words is not unique)."""
    if not name.startswith("net_"):
        return []
    words = name[len("net_"):].split("_")

    def number(parts):
        text = ".".join(parts)
        sign = -1.0 if text.startswith("n") else 1.0
        return sign * float(text[1:] if sign < 0 else text) if re.fullmatch(r"n?\d+(\.\d+)?", text) else None

    found = []
    for cut in (1, 2):
        if 1 <= len(words) - cut <= 2:
            x, y = number(words[:cut]), number(words[cut:])
            if x is not None and y is not None:
                found.append((x, y))
    return found


def floating(layout, cell, numbers, path):
    """Floating nets of an extracted netlist that lie in no poly resistor's body.

    The extraction writes the body of every rppd and rhigh (PolyRes) as a net of its own,
    with its capacitance and no connection, which the kit's resistor model already holds
    between the terminals and the substrate; those are counted and reported, not failed.
    """
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no extracted netlist at {path}")
    names = [match.group(1) for match in map(FLOATING.match, path.read_text().splitlines()) if match]
    bodies = list(region(layout, cell, numbers, "PolyRes.drawing").each())
    dbu = layout.dbu
    candidates = {}
    for name in names:
        points = [db.DPoint(x, y).to_itype(dbu) for x, y in places(name)]
        candidates[name] = sorted({index for index, body in enumerate(bodies)
                                   for point in points if body.inside(point)})

    # a resistor's body is one net, so each floating net needs a body of its own: a name
    # that reads into two bodies takes the one that the others leave (a matching)
    owner = {}

    def claim(name, seen):
        for index in candidates[name]:
            if index in seen:
                continue
            seen.add(index)
            if index not in owner or claim(owner[index], seen):
                owner[index] = name
                return True
        return False

    violations = [name for name in names if not claim(name, set())]
    note = (f"{len(owner)} of {len(names)} floating nets are poly resistor bodies, "
            f"{len(bodies)} bodies drawn")
    if not violations:
        return [], None, note
    first = places(violations[0])
    where = db.DPoint(*first[0]) if first else None
    return violations, where, f"{violations[0]} is in no resistor body; {note}"


# report

def main():
    parser = argparse.ArgumentParser(description="Latch-up tie reach and wide-metal spacing on a GDS, "
                                     "and the floating nets of its extracted netlist.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    parser.add_argument("--netlist", help="extracted netlist of the cell, whose floating nets "
                        "(an Rfloat each) are checked as well")
    arguments = parser.parse_args()

    try:
        numbers = layer_map()
        layout, cell = load(arguments.gds, arguments.cell)
        results = [("LU.b", f"N+ active within {TIE_REACH:g} um of a substrate tie",
                    tie_reach(layout, cell, numbers))]
        for rule in WIDE_SPACING:
            name, layer, space, width, run = rule
            limit = f"{layer} space {space:g} um beside width > {width:g} um, run > {run:g} um"
            results.append((name, limit, wide_spacing(layout, cell, numbers, rule)))
        if arguments.netlist:
            results.append(("float", "no floating net in the extracted netlist but a poly "
                            "resistor's body", floating(layout, cell, numbers, arguments.netlist)))
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    print(f"rules: {arguments.gds}, cell {cell.name}")
    print(f"{'rule':<8}{'violations':>10}  limit")
    total = 0
    for name, limit, (violations, place, note) in results:
        total += len(violations)
        print(f"{name:<8}{len(violations):>10}  {limit}")
        if place is not None:
            print(f"{'':<20}worst: {note}, at ({place.x:.3f}, {place.y:.3f}) um")
        elif note:
            print(f"{'':<20}note: {note}")

    if total:
        print(f"rules: FAIL, {total} violation{'s' if total > 1 else ''}")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
