"""Voltage stress on the 3.3 V MOS devices over a transient bench.

The hierarchy is read from the deck as signoff ran it (run.sp and the
cells.spice it includes) and flattened from the top level.  Every instance
of sg13_hv_nmos or sg13_hv_pmos is checked, a subcircuit defined in the
deck is descended into, and the kit's resistors, capacitors and bipolars
are passed over.  An instance of any other undefined subcircuit stops the
post, because its devices would go unchecked.

For each device, |V(g)-V(s)| and |V(g)-V(d)| are both taken as gate
stress, since source and drain swap with the bias, and |V(d)-V(s)| as
drain stress.  The node voltages come from the one transient plot in
stress.raw, named as ngspice names them (xdut.xcore.xa.vfp).

The DC bench writes the operating point of each gain state to its own file,
dc_high.raw and dc_low.raw, and every device is checked in both.  A failed
operating point leaves ngspice no plot to write, so its file is missing and
the post fails.  Each file must hold one real plot of one point
with no time or frequency scale, and its top-level gain net must sit at vdd
(high) or at vss (low), within a tenth of the supply, so that a plot left
over from the other state is not read twice.
"""

import sys
from typing import NamedTuple

import numpy as np

from .netlist import GROUND, NetlistError, read_deck
from .raw import read


DECK = "run.sp"
CELLS = "cells.spice"
RAW = "stress.raw"
OPERATING_POINTS = ("high", "low")

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
PINS = ("d", "g", "s", "b")

# rppd, rhigh, rsil, cap_cmim, npn13G2 and the rest of their families
KIT_PREFIXES = ("r", "cap_", "npn")


class StressError(ValueError):
    pass


class Device(NamedTuple):
    path: str
    model: str
    nodes: dict


class Peak(NamedTuple):
    volts: float
    path: str
    between: str
    time: float


def kit_device(name):
    return name.startswith(KIT_PREFIXES)


def mos_devices(deck):
    found = []
    paths = set()

    def walk(instances, prefix, net, stack):
        for instance in instances:
            path = prefix + instance.name
            if path in paths:
                raise NetlistError(f"{instance.source}: instance {path} appears twice")
            paths.add(path)
            nodes = tuple(net(node) for node in instance.nodes)
            name = instance.subcircuit

            if name in MOS:
                if len(nodes) != len(PINS):
                    raise NetlistError(f"{instance.source}: {name} {path} has {len(nodes)} "
                                       f"pins, {len(PINS)} expected")
                found.append(Device(path, name, dict(zip(PINS, nodes))))
            elif name in deck.subcircuits:
                definition = deck.subcircuits[name]
                if name in stack:
                    raise NetlistError(f"{instance.source}: {name} instantiates itself "
                                       f"through {' > '.join(stack)}")
                if len(nodes) != len(definition.ports):
                    raise NetlistError(f"{instance.source}: {path} connects {len(nodes)} "
                                       f"nodes, {name} has {len(definition.ports)} ports")
                walk(definition.instances, path + ".",
                     _inner_net(dict(zip(definition.ports, nodes)), path, deck.globals),
                     stack + (name,))
            elif not kit_device(name):
                raise NetlistError(f"{instance.source}: {path} instantiates {name}, which is "
                                   f"neither defined in the deck nor a kit device")

    walk(deck.top, "", lambda node: node, ())
    return found


def _inner_net(ports, path, globals_):
    def net(node):
        if node in ports:
            return ports[node]
        if node in globals_:
            return node
        return f"{path}.{node}"
    return net


def transient(path):
    plots = [plot for plot in read(path)
             if any(name.lower() == "time" for name in plot.names)]
    if len(plots) != 1:
        raise StressError(f"{path}: {len(plots)} transient plots, one was expected")
    plot = plots[0]
    if plot.is_complex:
        raise StressError(f"{path}: plot '{plot.name}' is complex")
    return plot


def node_voltages(plot):
    # ngspice writes top-level and hierarchical nodes alike as v(name)
    voltages = {}
    for name, kind in zip(plot.names, plot.types):
        if kind.lower() != "voltage":
            continue
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        voltages.setdefault(key, plot.data[name])
    return voltages


def peaks(devices, time, voltages):
    ground = np.zeros(len(time))
    gate = []
    drain = []

    for device in devices:
        d, g, s, _ = (ground if device.nodes[pin] == GROUND else voltages[device.nodes[pin]]
                      for pin in PINS)
        gate.append(_peak(device.path, "gate to source", g - s, time))
        gate.append(_peak(device.path, "gate to drain", g - d, time))
        drain.append(_peak(device.path, "drain to source", d - s, time))

    # max keeps the first of equal peaks, so ties go to the earlier device
    return max(gate, key=lambda peak: peak.volts), max(drain, key=lambda peak: peak.volts)


def _peak(path, between, difference, time):
    magnitude = np.abs(difference)
    index = int(np.argmax(magnitude))
    return Peak(float(magnitude[index]), path, between, float(time[index]))


def operating_point(path, state):
    plots = read(path)
    if len(plots) != 1:
        raise StressError(f"{path}: {len(plots)} plots, one operating point was expected")
    plot = plots[0]
    scales = [name for name in plot.names if name.lower() in ("time", "frequency")]
    if plot.is_complex or scales or plot.points != 1:
        raise StressError(f"{path}: plot '{plot.name}' is not an operating point")

    voltages = node_voltages(plot)
    for net in ("gain", "vdd"):
        if net not in voltages:
            raise StressError(f"{path}: no voltage for the top-level net {net}")
    gain, supply = float(voltages["gain"][0]), float(voltages["vdd"][0])
    target = supply if state == "high" else 0.0
    if abs(gain - target) > 0.1 * supply:
        raise StressError(f"{path}: gain at {gain:.3g} V with vdd at {supply:.3g} V, "
                          f"so this is not the gain-{state} operating point")
    return voltages


def devices_of(folder):
    for name in (DECK, CELLS):
        if not (folder / name).is_file():
            raise StressError(f"{folder / name}: no such file")
    devices = mos_devices(read_deck(folder, DECK))
    if not devices:
        raise StressError(f"{folder / DECK}: no {' or '.join(MOS)} instance in the deck")
    return devices


def judge(devices, time, voltages, where):
    missing = [f"{device.path} {pin} ({device.nodes[pin]})"
               for device in devices for pin in PINS
               if device.nodes[pin] != GROUND and device.nodes[pin] not in voltages]
    if missing:
        shown = ", ".join(missing[:5])
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise StressError(f"{where}: no voltage for {shown}{more}")
    return peaks(devices, time, voltages)


def report(figures, devices):
    for figure, (peak, when) in figures.items():
        print(f"{figure}: {peak.volts:.4g} V {peak.between} on {peak.path} {when}",
              file=sys.stderr)
    print(f"{len(devices)} devices checked", file=sys.stderr)
    return {**{figure: peak.volts for figure, (peak, _) in figures.items()},
            "devices": len(devices)}


def stress(folder):
    devices = devices_of(folder)
    if not (folder / RAW).is_file():
        raise StressError(f"{folder / RAW}: no such file")
    plot = transient(folder / RAW)
    time = plot.data[next(name for name in plot.names if name.lower() == "time")]
    gate, drain = judge(devices, time, node_voltages(plot), folder / RAW)
    return report({figure: (peak, f"at {peak.time * 1e3:.6g} ms")
                   for figure, peak in (("vgs_max", gate), ("vds_max", drain))}, devices)


def stress_dc(folder):
    devices = devices_of(folder)
    gates, drains = [], []
    for state in OPERATING_POINTS:
        path = folder / f"dc_{state}.raw"
        if not path.is_file():
            raise StressError(f"{path}: no such file, so the gain-{state} operating point failed")
        gate, drain = judge(devices, np.zeros(1), operating_point(path, state), path)
        gates.append((gate, f"with the gain pin {state}"))
        drains.append((drain, f"with the gain pin {state}"))
    # max keeps the first of equal peaks, so ties go to the gain-high state
    return report({"vgs_max": max(gates, key=lambda item: item[0].volts),
                   "vds_max": max(drains, key=lambda item: item[0].volts)}, devices)
