"""Reader for the subcircuit hierarchy of a flat ngspice deck.

Only what is needed to name nodes the way ngspice does is kept: the
subcircuit definitions, their x instances, the top-level x instances and
the .global nodes.  Every other element, option and control line is
skipped.  Names are lower case, and gnd is read as node 0.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


GROUND = "0"


@dataclass
class Instance:
    name: str
    nodes: tuple
    subcircuit: str
    source: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    instances: list = field(default_factory=list)
    source: str = ""


@dataclass
class Deck:
    top: list
    subcircuits: dict
    globals: set


def read_deck(folder, name):
    folder = Path(folder)
    reader = _Reader(folder)
    reader.read_file(folder / name, title=True)
    if reader.open is not None:
        raise NetlistError(f"{reader.open.source}: .subckt {reader.open.name} has no .ends")
    return Deck(reader.top, reader.subcircuits, reader.globals)


class _Reader:
    def __init__(self, folder):
        self.folder = folder.resolve()
        self.top = []
        self.subcircuits = {}
        self.globals = {GROUND}
        self.open = None
        self.seen = set()

    def read_file(self, path, title=False):
        resolved = path.resolve()
        if resolved in self.seen:
            raise NetlistError(f"{path} is included twice")
        self.seen.add(resolved)
        try:
            text = path.read_text(encoding="latin-1")
        except FileNotFoundError:
            raise NetlistError(f"{path}: no such file") from None
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}") from None

        in_control = False
        for number, line in _logical_lines(text, skip_first=title):
            where = f"{path.name}:{number}"
            tokens = _tokens(line)
            if not tokens:
                continue
            keyword = tokens[0].lower()

            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword == ".end":
                break
            elif keyword in (".include", ".inc"):
                self.include(tokens, where)
            elif keyword == ".subckt":
                self.begin(tokens, where)
            elif keyword == ".ends":
                if self.open is None:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                self.open = None
            elif keyword == ".global":
                self.globals.update(_node(token) for token in tokens[1:])
            elif keyword.startswith("x"):
                instance = _instance(tokens, where)
                if self.open is None:
                    self.top.append(instance)
                else:
                    self.open.instances.append(instance)

    def include(self, tokens, where):
        if len(tokens) < 2:
            raise NetlistError(f"{where}: .include names no file")
        target = Path(tokens[1].strip("'\""))

        # a model file is an absolute path outside the run folder (the PDK
        # bondpad library, for example), and it defines no project cell
        if target.is_absolute():
            if not target.resolve().is_relative_to(self.folder):
                return
            self.read_file(target)
        else:
            self.read_file(self.folder / target)

    def begin(self, tokens, where):
        if self.open is not None:
            raise NetlistError(f"{where}: .subckt inside .subckt {self.open.name}, "
                               f"nested definitions are not read")
        if len(tokens) < 2:
            raise NetlistError(f"{where}: .subckt has no name")
        name = tokens[1].lower()
        if name in self.subcircuits:
            raise NetlistError(f"{where}: subcircuit {name} is defined twice "
                               f"(first at {self.subcircuits[name].source})")
        ports = tuple(_node(token) for token in tokens[2:]
                      if "=" not in token and token.lower() != "params:")
        self.open = Subcircuit(name, ports, source=where)
        self.subcircuits[name] = self.open


def _logical_lines(text, skip_first):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if skip_first and number == 1:
            continue
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return lines


def _tokens(line):
    # spaces around '=' and inside braces, parentheses or quotes do not
    # separate tokens, so w = {2 * wu} stays one parameter
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    current = []
    depth = 0
    quoted = False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{(":
            depth += 1
        elif not quoted and char in "})":
            depth = max(depth - 1, 0)
        if char.isspace() and depth == 0 and not quoted:
            if current:
                tokens.append("".join(current))
                current = []
        else:
            current.append(char)
    if current:
        tokens.append("".join(current))
    return tokens


def _node(token):
    name = token.lower()
    return GROUND if name == "gnd" else name


def _instance(tokens, where):
    words = [token for token in tokens if "=" not in token and token.lower() != "params:"]
    if len(words) < 3:
        raise NetlistError(f"{where}: instance {tokens[0]} has no nodes or no subcircuit")
    return Instance(
        name=words[0].lower(),
        nodes=tuple(_node(token) for token in words[1:-1]),
        subcircuit=words[-1].lower(),
        source=where,
    )
