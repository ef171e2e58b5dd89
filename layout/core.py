"""The core, both current-feedback amplifiers and the gain network, as one flat cell.

Amplifier A is placed and routed left of the core's axis and amplifier B is its mirror
image on the right, device for device and wire for wire (common.Router gives twin nets
mirrored slots and columns). The gain network and the input followers of both amplifiers
sit on the axis, each in an order that the mirror maps onto itself with A and B exchanged.
Sizes, models and nets are read from the schematics when the script runs.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common  # noqa: E402

AMPLIFIER = ("xa", "xb")
TWIN_PORTS = {"inp": "inn", "outp": "outn", "iba": "ibb", "i2a": "i2b", "vna": "vnb"}
TWIN_PORTS.update({value: key for key, value in TWIN_PORTS.items()})
MIDDLE_GAP = 6.0

# Placement, bottom row first. Each row has amplifier A's devices from the outer edge in
# (B's are the mirror image), the devices of the centre from the axis out on the left
# (the right side holds their twins), and unmirrored devices of the gain drive on the axis.
# "name/k" is one of k parallel units, "~name" a dummy with every terminal on vss, and a
# list of lists is a stack of resistors lying down, one list a line.
#
# The gain network's 30 rppd units: counted from the axis out, unit k of either side holds
# f, g or s in the order f g f g s f g f s g f g s g f, and each of A's units lies on the
# side that puts the centroid of fa, of ga and of the pair sa and sb on the axis; the
# mirror gives B's units the opposite sides. Each string runs first along one side, then
# along the other, so that it crosses the axis once.
GAIN_ARRAY = ["xg.xrfa3", "xg.xrga6", "xg.xrfb4", "xg.xrga5", "xg.xrsa3", "xg.xrfa2",
              "xg.xrga4", "xg.xrfb5", "xg.xrsa2", "xg.xrgb1", "xg.xrfb6", "xg.xrga3",
              "xg.xrsb1", "xg.xrgb2", "xg.xrfa1", "~xg.xrfa1"]

RESISTORS = [
    ["xrisp"], ["xroap"], ["xrisn"], ["xrocp"], ["xrclp"], ["xrchn"], ["xrhl1"], ["xrhl2"],
    ["xrpn", "xrpp"], ["xrcn", "xrcp"],
    ["xrnb", "xrnbs", "xripr", "xrpb"], ["xrpbs", "xrq", "xrqs", "xri2"],
    ["xriqp", "xrpq", "xrpqs", "xribal"],
    ["xrin", "xrzp", "xrzn", "xrilsn", "xrilsp"],
]

ROWS = [
    {"a": ["xccn1", "xccn2", "xcz1", "xcz2"], "centre": GAIN_ARRAY},
    {"a": ["xcz3", "xccp", "xccpd", "xchi", "xclo", "xcbn", "xcbp"],
     "axis": ["xg.xmtn", "xg.xmsl", "xg.xmnl", "xg.xmnc", "xg.xmnd", "xg.xmuk",
              "xg.xmtp", "xg.xmsh", "xg.xmph", "xg.xmpu", "xg.xmpc", "xg.xmdk"]},
    {"a": [RESISTORS]},
    {"a": ["xmisn", "xmisnc", "xmocp", "xmocpc", "xmclp", "xmclpc", "xmch1",
           "xmilsp", "xmilspc", "xmioa", "xmoad", "xmicp",
           "xmpp/2", "xmcp/2", "xmcp/2", "xmpp/2"],
     "centre": ["xa.xm1/4", "xb.xm1/4", "xb.xm1/4", "xa.xm1/4"]},
    {"a": ["xmpo1", "xmpo1c", "xmpo2", "xmch2", "xmlsp", "xmlspc", "xmcpc", "xm4",
           "xmb1/2", "xmsp/2", "xmsp/2", "xmb1/2", "xmb1s/2", "xmsps/2", "xmsps/2", "xmb1s/2"],
     "centre": ["xa.xm2/2", "xb.xm2s/2"]},
    {"a": ["xmlo", "xmnpl", "xmcl1", "xmcl2",
           "xmicn", "xmqc", "xmq", "xmi2", "xmi2c", "xmiqp", "xmiqpc", "xmioc", "xmocd",
           "xmnbc", "xmnb", "xmisp", "xmispc", "xmilsn", "xmilsnc", "xmipr", "xmiprc",
           "xmpn/2", "xmcn/2", "xmcn/2", "xmpn/2"],
     "centre": ["xb.xm2/2", "xa.xm2s/2"]},
    {"a": ["xcpib", "xcppb", "xcpi2", "xcppq", "xcpoa", "xcpoc",
           "xmno1", "xmno2", "xmsn", "xmlsn", "xmcnc", "xmdpi", "xmdn",
           "~xq3a", "xq3a", "xq3b", "xq3c", "xq3d", "~xq3a",
           "xqc1a", "xqc1b", "xqc1c", "xqc1d", "xqc2a", "xqc2b", "xqc2c", "xqc2d"]},
    {"a": ["xmoap", "xmoapc", "xmchn", "xmchnc", "xmno1c",
           "xmdp", "xmdps", "xmdni", "xmdnis",
           "xmpbc", "xmpb", "xmpqc", "xmpq", "xmibal", "xmibalc", "xmibalh", "xmhi", "xmnnl"]},
]


def twin(net):
    """The net that the mirror about the axis puts in this net's place."""
    for first, second in (AMPLIFIER, AMPLIFIER[::-1]):
        if net.startswith(first + "."):
            return second + net[len(first):]
    match = re.fullmatch(r"xg\.(x?r?[fgs])([ab])(\d+)", net)
    if match:
        return f"xg.{match.group(1)}{'b' if match.group(2) == 'a' else 'a'}{match.group(3)}"
    if net in ("xg.tap_a", "xg.tap_b"):
        return "xg.tap_b" if net.endswith("a") else "xg.tap_a"
    return TWIN_PORTS.get(net, net)


def within(prefix, token):
    if isinstance(token, list):
        return [[f"{prefix}.{name}" for name in line] for line in token]
    return ("~" if token.startswith("~") else "") + f"{prefix}.{token.lstrip('~')}"


def main():
    subckts = {}
    for name in ("cfoa", "gain_net", "core"):
        common.read_subckts(os.path.join(common.ROOT, "cells", f"{name}.spice"), subckts)
    devices = common.flatten(subckts, "core")

    layout, top = common.start("core")
    rows = common.place(layout, devices, ROWS, twin, lambda token: within(AMPLIFIER[0], token),
                        MIDDLE_GAP)
    ports = subckts["core"]["ports"]
    common.draw(layout, top, rows, devices, ports, {port: "bottom" for port in ports}, twin)


if __name__ == "__main__":
    main()
