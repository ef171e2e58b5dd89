"""The bias mirror network with its output-pair replica, as one flat cell.

The block is mirror-symmetric about x = 0: the ibb and i2b branches take the places that
the mirror gives the iba and i2a branches, and every other device sits on the axis or has
units on both sides of it. Each unit of a mirror's output or reference carries a unit of
its cascode on top. Sizes, models and nets are read from the schematic when the script runs.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common  # noqa: E402
from common import db, snap  # noqa: E402

# the iba and i2a branches, left of the axis, and their mirror images
TWIN_DEVICES = ([("xmoa", "xmob"), ("xmoac", "xmobc"), ("xmoah", "xmobh"),
                 ("xmo2a", "xmo2b"), ("xmo2ac", "xmo2bc"), ("xmo2ah", "xmo2bh")]
                + [(f"xroa{k}", f"xrob{k}") for k in (1, 2)]
                + [(f"xro2a{k}", f"xro2b{k}") for k in range(1, 9)])
TWIN_NETS = ([("iba", "ibb"), ("px1", "px2"), ("pas", "pbs"), ("ha", "hb"), ("pa1", "pb1"),
              ("i2a", "i2b"), ("px5", "px6"), ("p2a", "p2b"), ("h2a", "h2b")]
             + [(f"p2a{k}", f"p2b{k}") for k in range(1, 8)])
TWINS = {}
for first, second in TWIN_DEVICES + TWIN_NETS:
    TWINS[first], TWINS[second] = second, first

EXITS = {"iref": "bottom", "ibr": "bottom"}

# every second unit of a string is drawn end for end, so that each joint is a short track
# at one end of its line
TURNED = ["xro2a3", "xro2a4", "xro2a7", "xro2a8", "xro2b3", "xro2b4", "xro2b7", "xro2b8",
          "xroa1", "xrob1", "xrr2p3", "xrr2p4", "xroq3", "xroq4"]

# Placement, bottom row first. "centre" lists the left half from the axis out, and the
# right half holds the twins, so a device of its own gets one unit on each side; "axis"
# devices are centred and not mirrored; "a" lists the left half from the outer edge in.
# "lower+upper/k" is one of k units of a mirror device with its cascode on top. Every
# output of a mirror and its reference share a common centroid on the axis, the block
# currents and the m2 replica currents in one row.
#
# The A and B degeneration units alternate line by line and side by side, so that each
# branch has half its units on either side of the axis and the same centroid. A's string
# runs through its four units on the left, crosses the axis once and runs through its four
# on the right; B's is its mirror image.
BRANCH_RESISTORS = [["xro2a1", "xro2b6"], ["xro2b5", "xro2a2"], ["xro2a4", "xro2b7"],
                    ["xro2b8", "xro2a3"], ["xroa1"], ["xrob2"]]

OWN_RESISTORS = [
    ["xrnr", "xrnrs", "xrnps"], ["xrpr", "xrr2"],
    ["xrr2p1", "xrr2p2"], ["xrr2p4", "xrr2p3"],
    ["xroq1", "xroq2"], ["xroq4", "xroq3"],
    ["xrprs", "xror"],
]

ROWS = [
    {"axis": ["xqr"], "centre": ["xmr2/4", "xmr2/4", "xmr2s/4", "xmr2s/4", "xmr2h/2"],
     "a": ["xmnrc/4", "xmnpc/2", "xmnrc/4", "xmnr/4", "xmnp/2", "xmnr/4",
           "xmoqh/2", "xmorh/4", "xmorh/4"] + ["xmo2ah/4"] * 4 + ["xmoah/4"] * 4},
    {"axis": [OWN_RESISTORS, "xcpqr"], "centre": [BRANCH_RESISTORS]},
    {"centre": ["xmoq+xmoqc/2", "xmpr+xmprc/4", "xmoa+xmoac/4", "xmob+xmobc/4",
                "xmor+xmorc/4", "xmpr+xmprc/4", "xmob+xmobc/4", "xmoa+xmoac/4",
                "xmor+xmorc/4", "xmr2p+xmr2pc/4", "xmo2a+xmo2ac/4", "xmo2b+xmo2bc/4",
                "xmo2b+xmo2bc/4", "xmo2a+xmo2ac/4", "xmr2p+xmr2pc/4"]},
]


def twin(name):
    """The device or net that the mirror about the axis puts in this one's place."""
    return "+".join(TWINS.get(part, part) for part in name.split("+"))


def stacked(layout, name, lower, upper):
    """A mirror unit with its cascode unit on top, shifted right so that the cascode's pins
    keep a pitch from the stubs that rise from the mirror unit's pins."""
    block = common.Block(layout, name)
    block.place(lower.cell)
    passing = [x for _, x, _ in lower.pins if x < lower.width / 2]
    shift = snap(max(passing) + common.PITCH - min(x for _, x, _ in upper.pins))
    raised = [(net, snap(x + shift), snap(y + lower.height)) for net, x, y in upper.pins]
    if any(abs(x - other) < common.PITCH - 1e-6
           for _, x, _ in lower.pins for _, other, _ in raised):
        raise SystemExit(f"{name}: no room for the cascode's pins over the mirror unit")
    block.place(upper.cell, shift, lower.height)
    block.pins = lower.pins + raised

    # one well under both
    wells = [box.transformed(db.DTrans(db.DVector(dx, dy)))
             for cell, dx, dy in ((lower.cell, 0, 0), (upper.cell, shift, lower.height))
             for box in common.shapes_of(layout, cell, "nwell")]
    if wells:
        block.box("nwell", min(box.left for box in wells), min(box.bottom for box in wells),
                  max(box.right for box in wells), max(box.top for box in wells))
    return block


class Blocks(common.Blocks):
    """common.Blocks with the "lower+upper/k" token for a mirror unit and its cascode."""

    def expand(self, token):
        if isinstance(token, list) or "+" not in token:
            return super().expand(token)
        names, _, count = token.partition("/")
        mirror, cascode = names.split("+")
        lower, upper = self.unit(mirror, int(count)), self.unit(cascode, int(count))
        cell = self.cell_name(f"{mirror}_{cascode}_{len(self.units[cascode])}")
        return [stacked(self.layout, cell, lower, upper).finish()]


def main():
    subckts = common.read_subckts(os.path.join(common.ROOT, "cells", "bias.spice"))
    devices = common.turned(common.devices_of(subckts, "bias"), TURNED)

    layout, top = common.start("bias")
    rows = common.place(layout, devices, ROWS, twin, kind=Blocks)
    ports = subckts["bias"]["ports"]
    router = common.draw(layout, top, rows, devices, ports,
                         {port: EXITS.get(port, "top") for port in ports}, twin)
    for port in ports:
        x, _, _, edge = router.exits[port]
        print(f"  {port}: {edge} edge, x = {x:.2f} um")


if __name__ == "__main__":
    main()
