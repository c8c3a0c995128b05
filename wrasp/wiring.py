"""Wiring bench: the extracted capacitance of the comparator's latch nodes and clocks.

Run as `python3 -m wrasp.wiring [NETLIST]`; without an argument it reads $SIGNOFF_NETLIST.
"""

import argparse
import os
import sys
from collections import defaultdict
from dataclasses import dataclass, field

from wrasp import netlist, topology

CELL = "comparator"
LATCH = ("von", "vop")
CLOCKS = ("clk", "clk2", "clk3")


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


farads = netlist.value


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
    try:
        return _read(netlist.subcircuit(path, cell))
    except netlist.NetlistError as error:
        raise WiringError(str(error)) from None


def _read(block):
    wiring = Wiring()
    for number, words in block.cards:
        head = words[0].lower()
        if head in (".param", ".include", ".lib"):
            continue
        if head.startswith("."):
            raise WiringError(f"{block.path}:{number}: {words[0]} inside subcircuit {block.name} "
                              "is not read by the wiring bench")
        nodes = _nodes(words)
        if nodes is None:
            raise WiringError(f"{block.path}:{number}: {words[0]} is not an element that the wiring bench reads")
        wiring.nets.update(nodes)
        if head[0] == "c":
            capacitor = netlist.capacitor(block.path, number, words)
            wiring.pairs[frozenset(capacitor.nets)] += capacitor.farads * 1e15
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
