"""The bias mirror network with its output-pair replica, as one flat cell.

The block is mirror-symmetric about x = 0: the ibb and i2b branches take the places that
the mirror gives the iba and i2a branches, and every other device sits on the axis or has
units on both sides of it. Sizes, models and nets are read from the schematic when the
script runs.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common  # noqa: E402
from common import db  # noqa: E402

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

# Placement, bottom row first. "centre" lists the left half from the axis out, and the
# right half holds the twins, so a device of its own gets one unit on each side; "axis"
# devices are centred and not mirrored. Every output of a mirror and its reference share
# a common centroid on the axis: the block currents over two rows, the others in one.
#
# The A and B degeneration units alternate line by line and side by side, so that each
# branch has half its units on either side of the axis and the same mean height.
BRANCH_RESISTORS = [[f"xro2a{k}" if k % 2 else f"xro2b{k}"] for k in range(1, 9)] + [
    ["xroa1"], ["xrob2"]]

OWN_RESISTORS = [
    ["xrnr", "xrnrs"], ["xrnps"], ["xrpr"], ["xrr2"],
    ["xrr2p1"], ["xrr2p2"], ["xrr2p3"], ["xrr2p4"],
    ["xroq1"], ["xrprs"], ["xroq2"], ["xror"], ["xroq3"], ["xroq4"],
]

ROWS = [
    {"centre": ["xmnr/4", "xmnp/2", "xmnr/4", "xmnrc/4", "xmnpc/2", "xmnrc/4"]},
    {"axis": [OWN_RESISTORS]},
    {"centre": [BRANCH_RESISTORS]},
    {"axis": ["xmoq/2"], "centre": ["xmpr/4", "xmoa/4", "xmob/4", "xmor/4"]},
    {"axis": ["xmoq/2"], "centre": ["xmpr/4", "xmob/4", "xmoa/4", "xmor/4"]},
    {"axis": ["xmoqc"],
     "centre": ["xmprc/2", "xmoac/4", "xmobc/4", "xmobc/4", "xmoac/4", "xmorc/4", "xmorc/4"]},
    {"axis": ["xmoqh", "xcpqr"], "centre": ["xmorh/2"], "a": ["xmoah/2", "xmoah/2"]},
    {"centre": ["xmr2p/2", "xmo2a/4", "xmo2b/4", "xmo2b/4", "xmo2a/4"]},
    {"centre": ["xmr2pc/2", "xmo2ac/4", "xmo2bc/4", "xmo2bc/4", "xmo2ac/4"],
     "a": ["xmo2ah/2", "xmo2ah/2"]},
    {"axis": ["xqr"], "centre": ["xmr2/2", "xmr2s/2", "xmr2h/2"]},
]


def twin(name):
    """The device or net that the mirror about the axis puts in this one's place."""
    return TWINS.get(name, name)


def main():
    subckts = common.read_subckts(os.path.join(common.ROOT, "cells", "bias.spice"))
    devices = common.devices_of(subckts, "bias")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias")
    rows = common.place(layout, devices, ROWS, twin)
    router = common.Router(layout, top, rows, twin)
    nets = {net for device in devices.values() for net in device["nets"]}
    ports = subckts["bias"]["ports"]
    router.route(ports, nets, {port: EXITS.get(port, "top") for port in ports})
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(common.ROOT, "build/layout/bias.gds")
    common.write(layout, top, path)
    box = top.dbbox()
    print(f"bias: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2, "
          f"{len(devices)} devices")
    for port in ports:
        x, _, _, edge = router.exits[port]
        print(f"  {port}: {edge} edge, x = {x:.2f} um")


if __name__ == "__main__":
    main()
