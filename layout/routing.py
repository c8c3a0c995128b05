"""Metal drawn box by box, each box checked against the other nets as it is drawn, and finished to the area rule."""

import math
from collections import defaultdict

import pya

from layout.devices import STRIP_PAD, VIA, VIA_END, VIA_PAD, WIRE, LayoutError

SPACE = {"metal1": 180, "metal2": 210, "metal3": 210, "metal4": 210, "via1": 220, "via2": 220, "via3": 220}
AREA = {"metal1": 90_000, "metal2": 144_000, "metal3": 144_000, "metal4": 144_000}
VERTICAL = {"metal2": True, "metal3": False, "metal4": True}
CUTS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}
HALF = WIRE // 2
END = VIA // 2 + VIA_END
BIN = 1000


# Metal1 lines that run side by side for more than 1 um keep M1.e apart
WIDE_SPACE = 220
PARALLEL = 1000


def space(layer, first, second):
    if layer == "metal1":
        run = max(min(first[2], second[2]) - max(first[0], second[0]), min(first[3], second[3]) - max(first[1], second[1]))
        if run > PARALLEL:
            return WIDE_SPACE
    return SPACE[layer]


def euclidean(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return math.hypot(dx, dy)


class Drawing:
    """Every metal and via box by layer and net; a box that comes too near another net is refused."""

    def __init__(self, mirror_net=None):
        self.bins = {layer: defaultdict(list) for layer in SPACE}
        self.drawn = []
        self.vias = []
        self.mirror_net = mirror_net

    def _keys(self, box, margin):
        for bx in range((box[0] - margin) // BIN, (box[2] + margin) // BIN + 1):
            for by in range((box[1] - margin) // BIN, (box[3] + margin) // BIN + 1):
                yield bx, by

    def conflict(self, layer, box, net):
        seen = set()
        for key in self._keys(box, WIDE_SPACE):
            for other, owner in self.bins[layer].get(key, ()):
                if owner != net and (other, owner) not in seen and euclidean(box, other) < space(layer, box, other):
                    return other, owner
                seen.add((other, owner))
        return None

    def block(self, layer, box, net):
        """A shape drawn with the devices, which the wires must respect."""
        for key in self._keys(box, 0):
            self.bins[layer][key].append((tuple(box), net))

    def draw(self, layer, box, net, mirrored=True):
        box = tuple(int(value) for value in (min(box[0], box[2]), min(box[1], box[3]), max(box[0], box[2]), max(box[1], box[3])))
        clash = self.conflict(layer, box, net)
        if clash:
            other, owner = clash
            raise LayoutError(f"{layer} of {net} at ({box[0] / 1000:g}, {box[1] / 1000:g}) to ({box[2] / 1000:g}, "
                              f"{box[3] / 1000:g}) comes too near {owner} at ({other[0] / 1000:g}, {other[1] / 1000:g})")
        self.block(layer, box, net)
        self.drawn.append((layer, box, net, mirrored))

    # pieces

    def vertical(self, layer, net, x, y1, y2, mirrored=True):
        self.draw(layer, (x - HALF, min(y1, y2) - END, x + HALF, max(y1, y2) + END), net, mirrored)

    def horizontal(self, layer, net, y, x1, x2, mirrored=True):
        self.draw(layer, (min(x1, x2) - END, y - HALF, max(x1, x2) + END, y + HALF), net, mirrored)

    def via(self, cut, net, x, y, mirrored=True, pad=True):
        """A via with its pads, the Metal3 pad along the track; a gate contact's or a comb's own Metal1 takes the
        place of the strip pad (pad=False). A via within reach of one of its own net on the same level is left out,
        since their pads join."""
        near = [other for other in self.vias if other[:2] == (cut, net) and abs(other[2] - x) < 410
                and abs(other[3] - y) < 410]
        if near and (cut != "via1" or not pad or (cut, net, x, y) in near):
            # the via left out is joined to the one kept by metal over both pads, which a notch would otherwise part
            _, _, kept_x, kept_y = near[0]
            if (kept_x, kept_y) != (x, y):
                for layer in CUTS[cut]:
                    if layer == "metal1" and not pad:
                        continue
                    width, height = STRIP_PAD if layer == "metal1" else VIA_PAD[::-1] if layer == "metal3" else VIA_PAD
                    self.draw(layer, (min(x, kept_x) - width // 2, min(y, kept_y) - height // 2,
                                      max(x, kept_x) + width // 2, max(y, kept_y) + height // 2), net, mirrored)
            return
        self.vias.append((cut, net, x, y))
        lower, upper = CUTS[cut]
        self.draw(cut, (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2), net, mirrored)
        for layer in (lower, upper):
            if layer == "metal1" and not pad:
                continue
            width, height = STRIP_PAD if layer == "metal1" else VIA_PAD[::-1] if layer == "metal3" else VIA_PAD
            self.draw(layer, (x - width // 2, y - height // 2, x + width // 2, y + height // 2), net, mirrored)

    def lift(self, net, x, y, top=3, bottom=1, mirrored=True, pad=True):
        """Vias from metal number bottom up to metal number top at one point."""
        for level in range(bottom, top):
            self.via(f"via{level}", net, x, y, mirrored, pad)

    # finishing

    def mirror(self):
        """Every box not marked otherwise is drawn again across x = 0, on the mirror of its net."""
        for layer, box, net, mirrored in list(self.drawn):
            if mirrored:
                image = (-box[2], box[1], -box[0], box[3])
                if image == box and self.mirror_net(net) != net:
                    raise LayoutError(f"{layer} of {net} at ({box[0] / 1000:g}, {box[1] / 1000:g}) lies on the centre line")
                self.draw(layer, image, self.mirror_net(net), mirrored=False)

    def fill_areas(self, mirrored=True):
        """Lengthen pieces of metal under the minimum area along their own direction; the pieces added are mirrored
        with the rest unless the mirror has been drawn already."""
        for layer in AREA:
            by_net = defaultdict(pya.Region)
            for name, box, net, _ in self.drawn:
                if name == layer:
                    by_net[net].insert(pya.Box(*box))
            for net, region in by_net.items():
                for polygon in region.merged().each():
                    if polygon.area() < AREA[layer]:
                        box = polygon.bbox()
                        self._lengthen(layer, (box.left, box.bottom, box.right, box.top), net, polygon.area(), mirrored)

    def _lengthen(self, layer, box, net, area, mirrored):
        vertical = VERTICAL.get(layer, box[3] - box[1] >= box[2] - box[0])
        width = box[2] - box[0] if vertical else box[3] - box[1]
        need = max(0, int(math.ceil((AREA[layer] - area) / width / 10.0)) * 10 + 10)
        for low in sorted(range(0, need + 1, 10), key=lambda low: abs(low - need // 2)):
            high = need - low
            grown = (box[0], box[1] - low, box[2], box[3] + high) if vertical else (box[0] - low, box[1], box[2] + high, box[3])
            if not self.conflict(layer, grown, net):
                self.block(layer, grown, net)
                self.drawn.append((layer, grown, net, mirrored))
                return
        raise LayoutError(f"a {layer} piece of {net} at ({box[0] / 1000:g}, {box[1] / 1000:g}) is under the minimum "
                          "area and has no room to grow")

    def paint(self, canvas):
        for layer, box, _, _ in self.drawn:
            canvas.box(layer, *box)

    def wires(self, net):
        return [(layer, box) for layer, box, owner, _ in self.drawn if owner == net and layer.startswith("metal")]
