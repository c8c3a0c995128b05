"""Wiring bench: the extracted capacitance of the comparator's latch nodes and clocks.

Run as `python3 -m wrasp.wiring [NETLIST]`; without an argument it reads $SIGNOFF_NETLIST.
"""

import argparse
import math
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from wrasp import topology

CELL = "comparator"
LATCH = ("von", "vop")
CLOCKS = ("clk", "clk2", "clk3")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# a number, a scale factor and an optional unit, as SPICE reads a value
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


class WiringError(Exception):
    pass


@dataclass
class Wiring:
    """Capacitors of one subcircuit, in fF, summed for each pair of nets, and the nets that its elements touch."""
    nets: set = field(default_factory=set)
    pairs: dict = field(default_factory=lambda: defaultdict(float))

    def between(self, one, other):
        return self.pairs.get(frozenset((one, other)), 0.0)

    def on(self, net):
        # a capacitor from a net to itself holds no charge, so it counts on no net
        return sum(value for pair, value in self.pairs.items() if net in pair and len(pair) == 2)

    def total(self):
        return sum(self.pairs.values())

    def neighbours(self, net):
        return {next(iter(pair - {net})) for pair in self.pairs if net in pair and len(pair) == 2}


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def _lines(path, text):
    """Cards with their continuation lines joined, each with the line number it starts on."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise WiringError(f"{path}:{number}: a continuation line with no card before it")
            cards[-1][1] += " " + stripped[1:]
        else:
            cards.append([number, stripped])
    return cards


def _nodes(words):
    """The nodes of an element card, ahead of its model and its parameters, or None for a card of another kind."""
    kind = words[0][0].lower()
    if kind in "crlvidb":
        return words[1:3]
    if kind in "megq":
        return words[1:5]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    return None


def read(path, cell=CELL):
    """The capacitors and nets of subcircuit cell in a flat SPICE netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or "not text"
        raise WiringError(f"{path}: cannot read ({reason})") from None

    wiring, inside, found = Wiring(), False, False
    for number, card in _lines(path, text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) > 1 and words[1] == cell:
                if found:
                    raise WiringError(f"{path}:{number}: a second subcircuit {cell}")
                inside = found = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head in (".param", ".include", ".lib"):
            continue
        if head.startswith("."):
            raise WiringError(f"{path}:{number}: {words[0]} inside subcircuit {cell} is not read by the wiring bench")
        nodes = _nodes(words)
        if nodes is None:
            raise WiringError(f"{path}:{number}: {words[0]} is not an element that the wiring bench reads")
        wiring.nets.update(nodes)
        if head[0] != "c":
            continue
        if len(words) < 4:
            raise WiringError(f"{path}:{number}: capacitor {words[0]} has no value")
        value = farads(words[3])
        if value is None or not math.isfinite(value):
            raise WiringError(f"{path}:{number}: capacitor {words[0]} has a value that cannot be read: {words[3]!r}")
        if value < 0:
            raise WiringError(f"{path}:{number}: capacitor {words[0]} is negative ({words[3]})")
        wiring.pairs[frozenset(nodes)] += value * 1e15
    if not found:
        raise WiringError(f"{path}: no subcircuit {cell}")
    if inside:
        raise WiringError(f"{path}: subcircuit {cell} has no .ends")
    return wiring


def neighbour_difference(wiring):
    """The largest difference between von's capacitance to a net and vop's to that net's mirror, in fF, and that net
    as von sees it."""
    left, right = LATCH
    worst, where = 0.0, None
    for net in sorted(wiring.neighbours(left) | wiring.neighbours(right)):
        if net in LATCH:
            continue
        image = topology.mirror(net)
        if image is None:
            raise WiringError(f"net {net} touches a latch node but has no mirror in the topology")
        difference = abs(wiring.between(left, net) - wiring.between(right, image))
        if where is None or difference > worst:
            worst, where = difference, net
    return worst, where


def figures(wiring):
    """The bench's figures, by name, in the units their names give."""
    missing = [net for net in (*LATCH, *CLOCKS) if net not in wiring.nets]
    if missing:
        raise WiringError(f"no net {', '.join(missing)} in the netlist")
    left, right = LATCH
    worst, _ = neighbour_difference(wiring)
    found = {
        "von_ff": wiring.on(left),
        "vop_ff": wiring.on(right),
        "latch_coupling_ff": wiring.between(left, right),
        "latch_difference_af": 1000 * abs(wiring.on(left) - wiring.on(right)),
        "neighbour_difference_af": 1000 * worst,
    }
    found |= {f"{clock}_ff": wiring.on(clock) for clock in CLOCKS}
    found["total_ff"] = wiring.total()
    return found


def table(wiring):
    """Lines of every net's wiring, largest first, then each neighbour of von beside its mirror's on vop."""
    lines = ["net wiring_ff"]
    nets = {net for pair in wiring.pairs for net in pair}
    for net in sorted(nets, key=lambda net: (-wiring.on(net), net)):
        lines.append(f"{net} {wiring.on(net):.4f}")
    left, right = LATCH
    lines.append(f"neighbour {left}_af {right}_af")
    for net in sorted(wiring.neighbours(left) | wiring.neighbours(right)):
        if net not in LATCH and topology.mirror(net) is not None:
            lines.append(f"{net}/{topology.mirror(net)} {1000 * wiring.between(left, net):.2f} "
                         f"{1000 * wiring.between(right, topology.mirror(net)):.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wrasp.wiring",
                                     description="wiring of the comparator's latch nodes and clocks in an extracted netlist")
    parser.add_argument("netlist", nargs="?", help="flat SPICE netlist with subcircuit comparator (default $SIGNOFF_NETLIST)")
    parser.add_argument("--nets", action="store_true", help="also list every net's wiring and von's neighbours against vop's")
    args = parser.parse_args(argv)
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        parser.error("no netlist given and SIGNOFF_NETLIST is not set")
    try:
        wiring = read(path)
        found = figures(wiring)
        _, where = neighbour_difference(wiring)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if where is not None:
        print(f"largest neighbour difference: von to {where} against vop to {topology.mirror(where)}")
    if args.nets:
        print("\n".join(table(wiring)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
