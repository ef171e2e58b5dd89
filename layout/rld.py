"""The right-leg drive, its OTA and integrator over the eight averaging legs, as one flat cell.

The legs lie in a stack of ten lines that sets the block's width, the legs from outp
alternating with those from outn between two dummy legs. The devices share one row above
it, with the input pair and its mirror in common centroid about the block's axis. Every
port leaves at the top edge. Sizes, models and nets are read from the schematic when the
script runs.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common  # noqa: E402
from common import snap  # noqa: E402

# every second leg of a string is drawn end for end, so that each joint is a short track
# at one end of the stack
TURNED = ["xrp2", "xrp4", "xrn2", "xrn4"]

LEGS = [["~xrp1"], ["xrp1"], ["xrn1"], ["xrp2"], ["xrn2"], ["xrp3"], ["xrn3"], ["xrp4"],
        ["xrn4"], ["~xrn4"]]

# from the axis out, the right side holding the same units in the same order
PAIRS = ["xm1/2", "xm2/2", "~xm1", "~xm3", "xm3/2", "xm4/2", "~xm3"]

LEFT = ["xci1", "xci2", "xmlp", "xmfp", "xmp2", "xmp1", "xma", "xmfn", "xman", "xmln"]
RIGHT = ["xmbc", "xmb", "xmt", "xmr", "xcpib", "xm5", "xm5c", "xm8c", "xm8", "xcc"]

# the last two rows are drawn beside the pairs, on the left and on the right
ROWS = [
    {"axis": [LEGS]},
    {"centre": PAIRS},
    {"axis": LEFT},
    {"axis": RIGHT},
]


def beside(centre, left, right, gap=common.DEVICE_GAP):
    """One row: the centre row as placed, the left row ending and the right row starting
    a gap from its ends."""
    def extent(row):
        return (min(x for _, _, x in row), max(x + block.width for block, _, x in row))

    low, high = extent(centre)
    left_shift = snap(low - gap - extent(left)[1])
    right_shift = snap(high + gap - extent(right)[0])
    return (centre + [(block, mirrored, snap(x + left_shift)) for block, mirrored, x in left]
            + [(block, mirrored, snap(x + right_shift)) for block, mirrored, x in right])


def main():
    subckts = common.read_subckts(os.path.join(common.ROOT, "cells", "rld.spice"))
    devices = common.turned(common.devices_of(subckts, "rld"), TURNED)

    layout, top = common.start("rld")
    legs, pairs, left, right = common.place(layout, devices, ROWS)
    rows = [legs, beside(pairs, left, right)]
    ports = subckts["rld"]["ports"]
    common.draw(layout, top, rows, devices, ports, {port: "top" for port in ports})


if __name__ == "__main__":
    main()
