import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.raw import read  # noqa: E402

ROOT = Path.cwd()

CORE = [("channel", "xcore")]
CFOA_A = CORE + [("core", "xa")]
CFOA_B = CORE + [("core", "xb")]
RLD = [("channel", "xrld")]

# each loop is broken inside a copy of the netlist: the named devices move to a
# new net, joined to the old one by a 0 v source, so the operating point stays

# loop name, instance path down to the block, block, net, devices moved to the
# new net, the side that drives the loop, gain pin
LOOPS = [
    ("cfoa_a_g4", CORE, "core", "outp", ["xa"], "moved", "vdd"),
    ("cfoa_b_g4", CORE, "core", "outn", ["xb"], "moved", "vdd"),
    ("cfoa_a_g2", CORE, "core", "outp", ["xa"], "moved", "0"),
    ("cfoa_b_g2", CORE, "core", "outn", ["xb"], "moved", "0"),
    ("rail_a_p", CFOA_A, "cfoa", "gpp", ["xmpp", "xmcp"], "stay", "vdd"),
    ("rail_a_n", CFOA_A, "cfoa", "gpn", ["xmpn", "xmcn"], "stay", "vdd"),
    ("rail_b_p", CFOA_B, "cfoa", "gpp", ["xmpp", "xmcp"], "stay", "vdd"),
    ("rail_b_n", CFOA_B, "cfoa", "gpn", ["xmpn", "xmcn"], "stay", "vdd"),
    ("ota", RLD, "rld", "rld", ["xci1", "xci2"], "stay", "vdd"),
]

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")

# starting guess at the rails and z nodes of the drawn core
DRAWN_GUESS = "".join(f" v(xdut.xcore.{amplifier}_{net})={volts}" for amplifier in ("xa", "xb")
                      for net, volts in (("vfp", 2.4), ("vfn", 0.6), ("z", 1.5))) \
    + " v(xdut.xcore.vna)=1.5 v(xdut.xcore.vnb)=1.5"

# the same loops in the drawn blocks, whose extracted netlists are flat and number their
# devices: the output loops move every transistor pin on the output, which only the
# output followers touch, the rail loops move the gates on gpp and gpn, which only the
# pass and copy devices have, and the OTA's loop moves the MIMs between rld and inv,
# which are the integrator's
LOOPS_FLAT = [
    ("cfoa_a_g4", CORE, "core", "outp", "pins", "moved", "vdd"),
    ("cfoa_b_g4", CORE, "core", "outn", "pins", "moved", "vdd"),
    ("cfoa_a_g2", CORE, "core", "outp", "pins", "moved", "0"),
    ("cfoa_b_g2", CORE, "core", "outn", "pins", "moved", "0"),
    ("rail_a_p", CORE, "core", "xa_gpp", "gates", "stay", "vdd"),
    ("rail_a_n", CORE, "core", "xa_gpn", "gates", "stay", "vdd"),
    ("rail_b_p", CORE, "core", "xb_gpp", "gates", "stay", "vdd"),
    ("rail_b_n", CORE, "core", "xb_gpn", "gates", "stay", "vdd"),
    ("ota", RLD, "rld", "rld", "caps:inv", "stay", "vdd"),
]


class StabilityError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    blocks, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            blocks[current] = [line]
        elif keyword == ".ends" and current:
            blocks[current].append(line)
            current = None
        elif current:
            blocks[current].append(line)
    return blocks


def instance_nodes(line):
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return words, plain[1:-1]


def break_net(block, name, net, devices, new_name, is_port):
    """Copy of a block with the devices' pins on net moved to a new net."""
    moved = net + "_x"
    extra = [moved] if is_port else [net, moved]
    out = []
    found = set()
    for line in block:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            out.append(" ".join([".subckt", new_name] + words[2:] + extra))
        elif isinstance(devices, list) and head in devices:
            words, nodes = instance_nodes(line)
            hits = [index for index in nodes if words[index].lower() == net]
            if not hits:
                raise StabilityError(f"{head} in {name} has no pin on {net}")
            for index in hits:
                words[index] = moved
            found.add(head)
            out.append(" ".join(words))
        elif (isinstance(devices, str) and devices.startswith("caps:") and is_mim(words)
              or devices in ("pins", "gates") and words[0][0].lower() == "x" and is_mos(words)):
            words, nodes = instance_nodes(line)
            if devices == "gates":
                pins = nodes[1:2]
            elif devices == "pins":
                pins = nodes
            else:
                # a MIM between net and the named net
                pins = nodes if devices[5:] in (words[index].lower() for index in nodes) else []
            hits = [index for index in pins if words[index].lower() == net]
            for index in hits:
                words[index] = moved
            if hits:
                found.add(head)
            out.append(" ".join(words))
        else:
            out.append(line)
    if isinstance(devices, str):
        if not found:
            raise StabilityError(f"{name} has no device ({devices}) on {net}")
        return out
    missing = set(devices) - found
    if missing:
        raise StabilityError(f"{name} has no device {', '.join(sorted(missing))}")
    return out


def is_mos(words):
    return any(word.lower() in MOS for word in words)


def is_mim(words):
    return words[0][0].lower() == "x" and any(word.lower() == "cap_cmim" for word in words)


def lift(block, instance, new_child, new_name, ports):
    """Copy of a parent block whose instance uses the new child and passes its extra ports up."""
    out = []
    found = False
    for line in block:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            out.append(" ".join([".subckt", new_name] + words[2:] + ports))
        elif head == instance:
            words, nodes = instance_nodes(line)
            last = nodes[-1] + 1 if nodes else 1
            words = words[:last] + ports + [new_child] + words[last + 1:]
            found = True
            out.append(" ".join(words))
        else:
            out.append(line)
    if not found:
        raise StabilityError(f"no instance {instance} to lift")
    return out


def ports_of(block):
    return [word.lower() for word in block[0].split()[2:] if "=" not in word]


def map_up(blocks, path, block, net, top_nodes):
    """Top-level node that a port of a block reaches through the instance path."""
    node, child = net, block
    for parent, instance in reversed(path):
        index = ports_of(blocks[child]).index(node)
        line = next(line for line in blocks[parent] if line.split()[0].lower() == instance)
        words, nodes = instance_nodes(line)
        node, child = words[nodes[index]].lower(), parent
    return top_nodes[ports_of(blocks[child]).index(node)]


def broken_channel(blocks, loop, top_nodes):
    name, path, block, net, devices, side, gain = loop
    child = f"{block}_brk"
    is_port = net in ports_of(blocks[block])
    lines = break_net(blocks[block], block, net, devices, child, is_port)
    ports = [f"brk_{net}_x"] if is_port else [f"brk_{net}", f"brk_{net}_x"]
    for parent, instance in reversed(path):
        new_parent = f"{parent}_brk"
        lines += lift(blocks[parent], instance, child, new_parent, ports)
        child = new_parent
    stay = map_up(blocks, path, block, net, top_nodes) if is_port else ports[0]
    drive, load = (ports[-1], stay) if side == "moved" else (stay, ports[-1])
    return lines, child, ports, drive, load


def deck(loop, header, netlist, blocks, drawn, guess=None):
    name, path, block, net, devices, side, gain = loop
    top_nodes = "vdd 0 inp inn outp outn gain vref iref rld".split()
    lines, top, ports, drive, load = broken_channel(blocks, loop, top_nodes)
    body = [
        f"* loop gain of {name}",
        f".include {header}",
        f".include {netlist}",
        *([] if drawn else blocks["core"]),
        *blocks["channel"],
        *lines,
        ".include benches/patient.inc",
        ".include benches/references.inc",
        "vdd vdd 0 {vdd}",
        "vgain gains 0 {vdd}" if gain == "vdd" else "vgain gains 0 0",
        "rgain gains gain 1k",
        f"xdut {' '.join(top_nodes)} {' '.join(ports)} {top}",
        "cloadp outp 0 10p",
        "cloadn outn 0 10p",
    ]
    body += ["xpatient inp inn rld body patient"]
    body += [
        ".nodeset v(body)=1.45 v(rld)=1.45 v(outp)=1.5 v(outn)=1.5" + (DRAWN_GUESS if drawn else ""),
        *([f".include {guess}"] if guess else []),
        # KLU, where the default sparse solver stalled the operating point of a loop
        # deck at most crossings (note on operating-point convergence)
        ".options klu",
        f"vprobe {drive} {load} dc 0 ac 1",
        f"iprobe 0 {load} dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        f"write op_{name}.raw",
        "* voltage and current injection, combined as t = (tv ti - 1) / (tv + ti + 2)",
        "ac dec 20 10 100meg",
        f"let tv = -v({drive})/v({load})",
        "alter vprobe acmag=0",
        "alter iprobe acmag=1",
        "ac dec 20 10 100meg",
        "let ti = -i(vprobe)/(1+i(vprobe))",
        "let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)",
        f"write stab_{name}.raw t",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def run_deck(folder, stem, text):
    """Writes folder/stem.sp, runs ngspice on it in batch with its log in folder/stem.log,
    and gives the exit code, the log's text, its error lines and the log's path."""
    path = folder / f"{stem}.sp"
    path.write_text(text)
    log = folder / f"{stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})
    content = log.read_text()
    errors = [line for line in content.splitlines() if re.match(r"\s*error", line, re.I)]
    return result.returncode, content, errors, log


def simulate(folder, name, text):
    code, content, errors, log = run_deck(folder, f"stab_{name}", text)
    if code != 0 or errors or not (folder / f"stab_{name}.raw").exists():
        raise StabilityError(f"ngspice failed on stab_{name}.sp: {errors[:3]}, see {log}")
    return "Transient op started" in content


def save_guess(folder, name, path):
    """Writes every node voltage of the loop's operating point as a .nodeset file for
    the later loops at the same gain pin, but for the broken nets, which differ
    between the decks."""
    plots = [plot for plot in read(folder / f"op_{name}.raw")]
    if len(plots) != 1:
        raise StabilityError(f"op_{name}.raw: {len(plots)} plots, one operating point expected")
    plot = plots[0]
    lines = []
    for vector, kind in zip(plot.names, plot.types):
        node = vector.lower()
        if kind.lower() != "voltage" or "brk_" in node or "#" in node:
            continue
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        parts = node.split(".")
        if len(parts) > 1 and not re.fullmatch(r"xdut(\.x\w+)*\.\w+", node):
            continue
        lines.append(f".nodeset v({node})={float(plot.data[vector][0]):.6g}")
    path.write_text("\n".join(lines) + "\n")


def run(folder, name, text):
    # a loop gain read at a point from ngspice's transient fallback is not trusted:
    # one retry with a larger gmin, then the loop fails
    if not simulate(folder, name, text):
        return
    print(f"stab_{name}: operating point by transient fallback, retried with gmin=1e-9",
          file=sys.stderr)
    retry = text.replace("\n.include benches/patient.inc", "\n.options gmin=1e-9\n.include benches/patient.inc", 1)
    if simulate(folder, name, retry):
        raise StabilityError(f"no operating point for {name} without ngspice's transient fallback")


def command_setting(bench):
    """Run folder, header and netlist that signoff gives a command bench, with the kit's
    .spiceinit copied into the folder, or None when one is not set."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    except KeyError as missing:
        print(f"{bench}: {missing} is not set", file=sys.stderr)
        return None
    shutil.copy(init, folder / ".spiceinit")
    return folder, header, netlist


def main():
    setting = command_setting("stability")
    if setting is None:
        return 1
    folder, header, netlist = setting
    for extra in ("patient.inc", "references.inc"):
        (folder / "benches").mkdir(exist_ok=True)
        shutil.copy(ROOT / "benches" / extra, folder / "benches" / extra)
    # the core is in the netlist once drawn, and from cells/ before
    blocks = subckts(Path(netlist).read_text())
    drawn = "core" in blocks
    tops = ("channel",) if drawn else ("core", "channel")
    for top in tops:
        blocks.update(subckts((ROOT / "cells" / f"{top}.spice").read_text()))
    loops = LOOPS if "cfoa" in blocks else LOOPS_FLAT
    # the loops share one operating point for each setting of the gain pin, so the
    # first loop's point is every later loop's starting guess; it did not rescue the
    # failing rail loops on its own (KLU did), but the corners and crossings ran with it
    guesses = {}
    try:
        for loop in loops:
            gain = loop[-1]
            run(folder, loop[0], deck(loop, header, netlist, blocks, drawn, guesses.get(gain)))
            if gain not in guesses:
                guesses[gain] = folder / f"stab_guess_{'high' if gain == 'vdd' else 'low'}.inc"
                save_guess(folder, loop[0], guesses[gain])
    except StabilityError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    return subprocess.run([sys.executable, "-m", "measure", "stability"], cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
