"""Reader for flat SPICE netlists, as xschem writes them from the schematic and Magic from the layout."""

import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

CELL = "comparator"
MOSFETS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
           "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# a number, a scale factor and an optional unit, as SPICE reads a value
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)
# braces, quotes, brackets or an operator other than the sign of a number or of its exponent
EXPRESSION = re.compile(r"[{}'\"()*/]|(?<=[^eE\s])[-+]")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Subcircuit:
    """The cards of one subcircuit, split into words, each with the line it starts on."""
    path: Path
    name: str
    line: int
    ports: tuple
    cards: list
    # every subcircuit that the file defines, by name, with the line of its first definition
    defined: dict


@dataclass(frozen=True)
class Capacitor:
    name: str
    nets: tuple
    farads: float
    line: int


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    m: int
    line: int
    drain_area: float | None = None
    source_area: float | None = None
    drain_perimeter: float | None = None
    source_perimeter: float | None = None


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: tuple
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def capacitance(self):
        """Capacitance of every net in F, where a capacitor between two nets counts on both and one from a net to
        itself on neither."""
        totals = defaultdict(float)
        for capacitor in self.capacitors:
            one, other = capacitor.nets
            if one != other:
                totals[one] += capacitor.farads
                totals[other] += capacitor.farads
        return dict(totals)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def value(text):
    """A SPICE value with its scale factor, or None when the text is not a finite number."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    number = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    return number if math.isfinite(number) else None


def cards(path, text):
    """Cards with their continuation lines joined and comment lines dropped, each with the line number it starts on."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise NetlistError(f"{path}:{number}: a continuation line with no card before it")
            found[-1][1] += " " + stripped[1:]
        else:
            found.append([number, stripped])
    return [(number, card) for number, card in found]


def subcircuit(path, cell=CELL):
    """The cards of subcircuit cell, refused when the file cannot be read or holds the subcircuit other than once."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or "not text"
        raise NetlistError(f"{path}: cannot read ({reason})") from None

    defined, body, start, inside = {}, [], None, False
    for number, card in cards(path, text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            if inside:
                raise NetlistError(f"{path}:{number}: subcircuit {words[1]} is defined inside {cell}")
            if words[1] == cell:
                if start is not None:
                    raise NetlistError(f"{path}:{number}: a second subcircuit {cell}, after the one on line {start}")
                start, inside = number, True
                ports = tuple(word for word in words[2:] if "=" not in word)
            defined.setdefault(words[1], number)
            continue
        if head == ".ends":
            inside = False
            continue
        if inside:
            body.append((number, words))

    if start is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if inside:
        raise NetlistError(f"{path}:{start}: subcircuit {cell} has no .ends")
    return Subcircuit(path, cell, start, ports, body, defined)


def capacitor(path, number, words):
    """The capacitor of a C card, in F, refused when its value is absent, unreadable or negative."""
    name = words[0]
    if len(words) < 4:
        raise NetlistError(f"{path}:{number}: capacitor {name} has no value")
    farads = value(words[3])
    if farads is None:
        raise NetlistError(f"{path}:{number}: capacitor {name} has a value that cannot be read: {words[3]!r}")
    if farads < 0:
        raise NetlistError(f"{path}:{number}: capacitor {name} is negative ({words[3]})")
    return Capacitor(name, (words[1], words[2]), farads, number)


def _parameters(path, number, name, words):
    found = {}
    for word in words:
        key, _, text = word.partition("=")
        key = key.lower()
        if key in found:
            raise NetlistError(f"{path}:{number}: {name} gives {key} twice")
        found[key] = text
    return found


def _number(path, number, name, key, text):
    if EXPRESSION.search(text):
        raise NetlistError(f"{path}:{number}: {name} {key}={text} is an expression, which the reader does not evaluate")
    result = value(text)
    if result is None:
        raise NetlistError(f"{path}:{number}: {name} {key}={text} cannot be read as a number")
    return result


def _whole(path, number, name, key, parameters):
    if key not in parameters:
        return 1
    result = _number(path, number, name, key, parameters[key])
    if result < 1 or result != round(result):
        raise NetlistError(f"{path}:{number}: {name} {key}={parameters[key]} is not a positive whole number")
    return int(round(result))


def device(path, number, words, defined):
    """The kit MOSFET of an X card."""
    name = words[0]
    plain = [word for word in words[1:] if "=" not in word]
    model = plain[-1].lower() if plain else ""
    if model in defined and model not in MOSFETS:
        raise NetlistError(f"{path}:{number}: {name} is an instance of subcircuit {plain[-1]} (line {defined[model]}), "
                           "so the netlist is not flat")
    if model not in MOSFETS:
        shown = plain[-1] if plain else "no model"
        raise NetlistError(f"{path}:{number}: {name} instances {shown}, which is not one of the kit's MOSFETs "
                           f"({', '.join(MOSFETS)})")
    nodes = plain[:-1]
    if len(nodes) != 4:
        raise NetlistError(f"{path}:{number}: {name} has {len(nodes)} nodes where a MOSFET has four")

    parameters = _parameters(path, number, name, [word for word in words[1:] if "=" in word])
    sizes = {}
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{path}:{number}: {name} has no {key}")
        sizes[key] = _number(path, number, name, key, parameters[key])
        if sizes[key] <= 0:
            raise NetlistError(f"{path}:{number}: {name} {key}={parameters[key]} is not positive")
    geometry = {}
    for key, field_name in (("ad", "drain_area"), ("as", "source_area"), ("pd", "drain_perimeter"),
                            ("ps", "source_perimeter")):
        if key in parameters:
            geometry[field_name] = _number(path, number, name, key, parameters[key])
            if geometry[field_name] < 0:
                raise NetlistError(f"{path}:{number}: {name} {key}={parameters[key]} is negative")

    drain, gate, source, bulk = nodes
    return Device(name, model, MOSFETS[model], drain, gate, source, bulk, sizes["w"], sizes["l"],
                  _whole(path, number, name, "ng", parameters), _whole(path, number, name, "m", parameters), number,
                  **geometry)


def read(path, cell=CELL):
    """The kit MOSFETs and capacitors of subcircuit cell in a flat SPICE netlist."""
    block = subcircuit(path, cell)
    netlist = Netlist(block.path, cell, block.ports)
    defined = {name.lower(): line for name, line in block.defined.items()}
    for number, words in block.cards:
        head = words[0].lower()
        if head == ".param":
            continue
        if head.startswith("."):
            raise NetlistError(f"{block.path}:{number}: {words[0]} inside subcircuit {cell} is not read")
        if head[0] == "c":
            netlist.capacitors.append(capacitor(block.path, number, words))
        elif head[0] == "x":
            netlist.devices.append(device(block.path, number, words, defined))
        else:
            raise NetlistError(f"{block.path}:{number}: {words[0]} is neither a kit MOSFET nor a capacitor")
    return netlist
