"""Wires drawn box by box, each checked against the other nets as it is drawn, and finished to the area rules."""

import math
from collections import defaultdict

import pya

from layout.devices import VIA, VIA_END, WIRE, WIRE_AREA, WIRE_SPACE, LayoutError

METALS = ("metal2", "metal3", "metal4")
VERTICAL = {"metal2": True, "metal3": False, "metal4": True}
CUTS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}
HALF = WIRE // 2
END = VIA // 2 + VIA_END
VIA_SPACE = 220
BIN = 1000


def gap(first, second):
    """Chebyshev gap between two boxes: negative or zero where they touch."""
    return max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])


def euclidean(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return math.hypot(dx, dy)


class Index:
    """Boxes with their nets, binned for the spacing checks."""

    def __init__(self):
        self.bins = defaultdict(list)

    def add(self, box, net):
        for key in self._keys(box, 0):
            self.bins[key].append((box, net))

    def _keys(self, box, margin):
        for bx in range((box[0] - margin) // BIN, (box[2] + margin) // BIN + 1):
            for by in range((box[1] - margin) // BIN, (box[3] + margin) // BIN + 1):
                yield bx, by

    def near(self, box, space):
        """Boxes closer to box than space, with their nets."""
        seen = set()
        for key in self._keys(box, space):
            for other, owner in self.bins.get(key, ()):
                if (other, owner) in seen:
                    continue
                seen.add((other, owner))
                if euclidean(box, other) < space:
                    yield other, owner


class Drawing:
    """Every wire and via of the routes, by layer and net; a box that comes too near another net is refused."""

    def __init__(self):
        self.index = {layer: Index() for layer in METALS + tuple(CUTS)}
        self.drawn = []

    def block(self, layer, box, net):
        """A shape drawn with the devices, which the wires must respect."""
        self.index[layer].add(box, net)

    def conflict(self, layer, box, net):
        space = VIA_SPACE if layer in CUTS else WIRE_SPACE
        for other, owner in self.index[layer].near(box, space):
            if owner != net:
                return other, owner
        return None

    def draw(self, layer, box, net):
        box = tuple(int(value) for value in box)
        clash = self.conflict(layer, box, net)
        if clash:
            other, owner = clash
            raise LayoutError(f"{layer} of {net} at ({box[0] / 1000:g}, {box[1] / 1000:g}) to ({box[2] / 1000:g}, "
                              f"{box[3] / 1000:g}) comes too near {owner} at ({other[0] / 1000:g}, {other[1] / 1000:g})")
        self.index[layer].add(box, net)
        self.drawn.append((layer, box, net))

    # pieces

    def vertical(self, layer, net, x, y1, y2, reach=END):
        self.draw(layer, (x - HALF, min(y1, y2) - reach, x + HALF, max(y1, y2) + reach), net)

    def horizontal(self, layer, net, y, x1, x2, reach=END):
        self.draw(layer, (min(x1, x2) - reach, y - HALF, max(x1, x2) + reach, y + HALF), net)

    def via(self, cut, net, x, y):
        self.draw(cut, (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2), net)

    # finishing

    def fill_gaps(self, fixed=()):
        """Fill the gaps under the spacing rule between wires of one net, and between them and fixed shapes."""
        for layer in METALS:
            for _ in range(3):
                by_net = defaultdict(pya.Region)
                for name, box, net in list(self.drawn) + list(fixed):
                    if name == layer:
                        by_net[net].insert(pya.Box(*box))
                added = 0
                for net, region in by_net.items():
                    for pair in region.merged().space_check(WIRE_SPACE).each():
                        box = pair.bbox()
                        grow_x = max(0, WIRE - box.width()) // 2 + 5
                        grow_y = max(0, WIRE - box.height()) // 2 + 5
                        grown = (floor5(box.left - grow_x), floor5(box.bottom - grow_y), ceil5(box.right + grow_x),
                                 ceil5(box.top + grow_y))
                        exact = (floor5(box.left), floor5(box.bottom), ceil5(box.right), ceil5(box.top))
                        for fill in (exact, grown):
                            if fill[2] - fill[0] >= WIRE or fill[3] - fill[1] >= WIRE:
                                if not self.conflict(layer, fill, net):
                                    self.index[layer].add(fill, net)
                                    self.drawn.append((layer, fill, net))
                                    added += 1
                                    break
                        else:
                            raise LayoutError(f"a gap in {net} on {layer} at ({box.left / 1000:g}, {box.bottom / 1000:g}) "
                                              "cannot be filled")
                if not added:
                    break

    def fill_areas(self, fixed=()):
        """Lengthen pieces of Metal2 to Metal4 under the minimum area along their own direction."""
        for layer in METALS:
            by_net = defaultdict(pya.Region)
            for name, box, net in self.drawn:
                if name == layer:
                    by_net[net].insert(pya.Box(*box))
            for name, box, net in fixed:
                if name == layer:
                    by_net[net].insert(pya.Box(*box))
            for net, region in by_net.items():
                for polygon in region.merged().each():
                    if polygon.area() >= WIRE_AREA:
                        continue
                    box = polygon.bbox()
                    self._lengthen(layer, (box.left, box.bottom, box.right, box.top), net, polygon.area())

    def _lengthen(self, layer, box, net, area):
        vertical = VERTICAL[layer]
        width = box[2] - box[0] if vertical else box[3] - box[1]
        length = box[3] - box[1] if vertical else box[2] - box[0]
        need = max(0, int(math.ceil((WIRE_AREA - area) / width / 10.0)) * 10 + 10)
        for low in sorted(range(0, need + 1, 10), key=lambda low: abs(low - need // 2)):
            high = need - low
            grown = (box[0], box[1] - low, box[2], box[3] + high) if vertical else (box[0] - low, box[1], box[2] + high, box[3])
            if not self.conflict(layer, grown, net):
                self.index[layer].add(grown, net)
                self.drawn.append((layer, grown, net))
                return
        raise LayoutError(f"a {layer} piece of {net} at ({box[0] / 1000:g}, {box[1] / 1000:g}) is under the minimum "
                          f"area and has no room to grow ({length} nm long)")

    def paint(self, canvas):
        for layer, box, _ in self.drawn:
            canvas.box(layer, *box)


def floor5(value):
    return value // 5 * 5


def ceil5(value):
    return -(-value // 5) * 5
