import os
import re
import subprocess
import sys
from pathlib import Path

from stability import command_setting, instance_nodes, subckts

ROOT = Path.cwd()
AMPLIFIER = ("core", "cfoa")
PROBE = re.compile(r"@n\.xcore\.(\w+)\.(\w+)\.n(sg13_hv_[np]mos)\[(\w+)\]")
NET = re.compile(r"\bxcore\.(x[ab])\.(\w+)\)")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class InnerError(Exception):
    pass


def number(text):
    text = text.lower()
    match = re.match(r"^([-+0-9.e]+?)(meg|[fpnumk])?$", text)
    if not match:
        raise InnerError(f"unreadable size {text}")
    scale = 1e6 if match.group(2) == "meg" else SCALE.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def params(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def schematic_device(cells, instance, name):
    """Nets of one transistor of an amplifier, named as the extracted core names them."""
    core, child = (cells[block] for block in AMPLIFIER)
    line = next((line for line in core if line.split()[0].lower() == instance), None)
    if line is None:
        raise InnerError(f"core has no instance {instance}")
    words, nodes = instance_nodes(line)
    mapping = dict(zip([w.lower() for w in child[0].split()[2:]], [words[i].lower() for i in nodes]))
    line = next((line for line in child if line.split()[0].lower() == name), None)
    if line is None:
        raise InnerError(f"cfoa has no device {name}")
    words, nodes = instance_nodes(line)
    nets = [mapping.get(words[i].lower(), f"{instance}_{words[i].lower()}") for i in nodes]
    size = params(words)
    width = number(size["w"]) * int(size.get("m", "1"))
    return nets, words[nodes[-1] + 1].lower(), width


def fingers(extracted, nets, model, width):
    """Extracted transistors that make up one schematic device, drain and source either way."""
    drain, gate, source, body = nets
    found, total = [], 0.0
    for line in extracted:
        words = line.split()
        if words[0][0].lower() != "x" or model not in (word.lower() for word in words):
            continue
        _, nodes = instance_nodes(line)
        d, g, s, b = (words[i].lower() for i in nodes[:4])
        if g == gate and b == body and {d, s} == {drain, source}:
            found.append(words[0].lower())
            total += number(params(words)["w"])
    if not found or abs(total - width) > 1e-3 * width:
        raise InnerError(f"{len(found)} extracted fingers of {total * 1e6:.3g} um for a "
                         f"{width * 1e6:.3g} um device on {' '.join(nets)}")
    return found


def rewrite(text, cells, extracted):
    def vectors(match):
        instance, name, model, parameter = match.groups()
        nets, schematic_model, width = schematic_device(cells, instance, name)
        if schematic_model != model:
            raise InnerError(f"{instance}.{name} is a {schematic_model}, not a {model}")
        return [f"@n.xcore.{finger}.n{model}[{parameter}]"
                for finger in fingers(extracted, nets, model, width)]

    lines = []
    for line in text.splitlines():
        if line.lstrip().lower().startswith(("save", "+")) and PROBE.search(line):
            line = PROBE.sub(lambda match: " ".join(vectors(match)), line)
        else:
            # currents add over the fingers, and a finger drawn the other way round
            # gives its current and vds with the opposite sign
            def expression(match):
                found = vectors(match)
                if match.group(4) == "ids":
                    return "(" + "+".join(f"abs({vector})" for vector in found) + ")"
                if match.group(4) == "vds":
                    return f"abs({found[0]})"
                return found[0]
            line = PROBE.sub(expression, line)
        lines.append(NET.sub(r"xcore.\1_\2)", line))
    return "\n".join(lines) + "\n"


def main():
    setting = command_setting("inner")
    if setting is None:
        return 1
    folder, header, netlist = setting
    deck = ROOT / sys.argv[1]

    # the deck's own includes give way to signoff's header and netlist
    title, *body = deck.read_text().splitlines()
    kept = [f".include {header}", f".include {netlist}"]
    for line in body:
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("cells/"):
            continue
        if words[:1] == [".include"]:
            line = f".include {ROOT / words[1]}"
        kept.append(line)
    text = "\n".join([title, *kept])

    blocks = subckts(Path(netlist).read_text())
    if "core" in blocks and "cfoa" not in blocks:
        cells = {}
        for name in AMPLIFIER:
            cells.update(subckts((ROOT / "cells" / f"{name}.spice").read_text()))
        try:
            text = rewrite(text, cells, blocks["core"])
        except InnerError as error:
            print(f"inner: {error}", file=sys.stderr)
            return 1

    path = folder / "run.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    output = (result.stdout + result.stderr).splitlines()
    errors = [line for line in output if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        print(f"inner: ngspice failed on {path}: {errors[:3]}", file=sys.stderr)
        return 1
    for line in result.stdout.splitlines():
        if VALUE.match(line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
