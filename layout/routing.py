"""Maze routing on Metal2 and Metal4 (vertical) and Metal3 (horizontal), with nets routed as mirror images about x = 0."""

import heapq
import itertools
import math
from collections import defaultdict

import pya

from layout.devices import VIA, VIA_END, WIRE, WIRE_AREA, WIRE_SPACE, LayoutError

LAYERS = ("metal2", "metal3", "metal4")
VERTICAL = (True, False, True)
CUTS = ("via2", "via3")
HALF = WIRE // 2
END = VIA // 2 + VIA_END
VIA_SPACE = 220
V1_SPACE = 220
BIN = 1000
# cost of a nm of wire on each layer, and of each via, in nm of Metal2
COST = (1.0, 1.0, 2.5)
VIA_COST = (400, 900)
LANDING_COST = 300
RESERVE = 440
MIN_RUN = 440


def gap(first, second):
    """Chebyshev gap between two boxes: negative or zero where they touch."""
    return max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])


class Index:
    """Boxes with their nets, binned for the spacing checks."""

    def __init__(self):
        self.bins = defaultdict(list)

    def add(self, box, net):
        for key in self._keys(box, 0):
            self.bins[key].append((box, net))

    def remove(self, box, net):
        for key in self._keys(box, 0):
            self.bins[key].remove((box, net))

    def _keys(self, box, margin):
        for bx in range((box[0] - margin) // BIN, (box[2] + margin) // BIN + 1):
            for by in range((box[1] - margin) // BIN, (box[3] + margin) // BIN + 1):
                yield bx, by

    def clear(self, box, net, space, own=True):
        """Whether box can be drawn on net: other nets keep space.

        Boxes of the same net may touch it. With own, they must otherwise keep space too, unless they are the same box
        (cuts); with own False (metal), a box on the same track may come nearer, since that gap is filled afterwards,
        while one on another track must keep space; with own None the net's own boxes do not matter (fills).
        """
        for key in self._keys(box, space):
            for other, owner in self.bins.get(key, ()):
                distance = gap(box, other)
                if distance >= space:
                    continue
                if owner != net:
                    return False
                if own is None:
                    continue
                if own:
                    if other != box:
                        return False
                    continue
                if distance <= 0 or same_track(box, other) or euclidean(box, other) >= space:
                    continue
                return False
        return True


def euclidean(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return math.hypot(dx, dy)


def same_track(first, second):
    """Two wires of one width along one centre line."""
    return (first[0], first[2]) == (second[0], second[2]) or (first[1], first[3]) == (second[1], second[3])


class Blocked(LayoutError):
    """A connection that found no way through; point says where it was headed."""

    def __init__(self, message, net, point):
        super().__init__(message)
        self.net = net
        self.point = point


def floor5(value):
    return value // 5 * 5


def ceil5(value):
    return -(-value // 5) * 5


def facing(pair):
    """Whether the two edges of a spacing marker face each other along a wire's width or more."""
    first, second = pair.first, pair.second
    if first.dx() == 0 and second.dx() == 0:
        low, high = max(min(first.y1, first.y2), min(second.y1, second.y2)), min(max(first.y1, first.y2), max(second.y1, second.y2))
    elif first.dy() == 0 and second.dy() == 0:
        low, high = max(min(first.x1, first.x2), min(second.x1, second.x2)), min(max(first.x1, first.x2), max(second.x1, second.x2))
    else:
        return False
    return high - low >= WIRE


def mirrored(box):
    return (-box[2], box[1], -box[0], box[3])


class Router:
    """Routes on tracks at xs (mirrored) and ys; Metal3 runs only along the heights in lanes."""

    def __init__(self, xs, ys, lanes):
        self.xs = sorted(set(xs) | {-x for x in xs})
        self.ys = sorted(set(ys) | set(lanes))
        self.lane = [y in set(lanes) for y in self.ys]
        self.column = {x: index for index, x in enumerate(self.xs)}
        self.level = {y: index for index, y in enumerate(self.ys)}
        self.flip = [self.column[-x] for x in self.xs]
        self.metal = [Index() for _ in LAYERS]
        self.cuts = [Index() for _ in CUTS]
        self.via1 = Index()
        self.reserved = Index()
        self.pins = set()
        self.trees = defaultdict(set)
        self.parents = defaultdict(dict)
        self.landings = defaultdict(set)
        self.drawn = []  # (layer name, box, net, fixed)
        self.fixed_paths = defaultdict(list)
        # points that a route could not reach once; they go first from then on
        self.urgent = set()
        # heights between which a route that has no image must stay, so that it leaves the mirrored rows alone
        self.fence = None
        # (box, nets): only these nets may be routed inside the box
        self.keepouts = []

    # geometry of moves

    def node(self, layer, x, y):
        return layer, self.column[x], self.level[y]

    def point(self, node):
        return self.xs[node[1]], self.ys[node[2]]

    def mirror(self, node):
        return node[0], self.flip[node[1]], node[2]

    def wire(self, layer, first, second):
        (x1, y1), (x2, y2) = self.point(first), self.point(second)
        if VERTICAL[layer]:
            return (x1 - HALF, min(y1, y2) - END, x1 + HALF, max(y1, y2) + END)
        return (min(x1, x2) - END, y1 - HALF, max(x1, x2) + END, y1 + HALF)

    def pad(self, layer, node):
        x, y = self.point(node)
        if VERTICAL[layer]:
            return (x - HALF, y - END, x + HALF, y + END)
        return (x - END, y - HALF, x + END, y + HALF)

    def cut(self, node):
        x, y = self.point(node)
        return (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def move(self, first, second):
        """[(kind, index, box)] that a step from first to second draws; kind is 'metal' or 'cut'."""
        if first[0] == second[0]:
            return [("metal", first[0], self.wire(first[0], first, second))]
        lower = min(first[0], second[0])
        return [("metal", lower, self.pad(lower, first)), ("metal", lower + 1, self.pad(lower + 1, first)),
                ("cut", lower, self.cut(first))]

    def clear(self, items, net):
        for kind, index, box in items:
            if kind == "metal" and not self.metal[index].clear(box, net, WIRE_SPACE, own=False):
                return False
            if kind == "metal" and index == 0 and not self.reserved.clear(box, net, WIRE_SPACE, own=False):
                return False
            if kind == "cut" and not self.cuts[index].clear(box, net, VIA_SPACE):
                return False
        return True

    def legal(self, first, second, net, partner):
        items = self.move(first, second)
        if not self.clear(items, net):
            return False
        for box, nets in self.keepouts:
            if net not in nets and any(gap(item, box) < 0 for _, _, item in items):
                return False
        if partner is None:
            return True
        images = [(kind, index, mirrored(box)) for kind, index, box in items]
        if not self.clear(images, partner):
            return False
        # the step and its own image, where they come near the centre line
        for (kind, index, box), (_, _, image) in zip(items, images):
            if partner == net and kind == "metal":
                continue
            distance = gap(box, image)
            space = WIRE_SPACE if kind == "metal" else VIA_SPACE
            if distance < space and not (partner == net and distance <= 0):
                return False
        return True

    def neighbours(self, node):
        layer, column, level = node
        if not VERTICAL[layer] and not self.lane[level]:
            return
        if VERTICAL[layer]:
            for step in (-1, 1):
                if 0 <= level + step < len(self.ys):
                    yield (layer, column, level + step), COST[layer] * abs(self.ys[level + step] - self.ys[level])
        else:
            for step in (-1, 1):
                if 0 <= column + step < len(self.xs):
                    yield (layer, column + step, level), COST[layer] * abs(self.xs[column + step] - self.xs[column])
        if not self.lane[level]:
            return
        if layer > 0:
            yield (layer - 1, column, level), VIA_COST[layer - 1]
        if layer < len(LAYERS) - 1:
            yield (layer + 1, column, level), VIA_COST[layer]

    # obstacles and drawing

    def _index(self, layer):
        if layer == "via1":
            return self.via1
        if layer in LAYERS:
            return self.metal[LAYERS.index(layer)]
        return self.cuts[CUTS.index(layer)]

    def block(self, layer, box, net):
        """A shape drawn elsewhere, which the routes must respect."""
        self._index(layer).add(box, net)

    def draw(self, layer, box, net, fixed=False):
        self.block(layer, box, net)
        self.drawn.append((layer, box, net, fixed))

    def rip(self, net, planned=False):
        """Take up every wire of the net, but those planned by the caller unless planned is set."""
        kept = []
        for item in self.drawn:
            layer, box, owner, fixed = item
            if owner == net and (planned or not fixed):
                self._index(layer).remove(box, owner)
            else:
                kept.append(item)
        self.drawn = kept
        if planned:
            self.fixed_paths[net] = []
        self.trees[net] = set()
        self.parents[net] = {}
        for path in self.fixed_paths[net]:
            self.trees[net].update(path)
            for node in path:
                self._join(net, path[0], node)

    def owners(self, point, reach):
        """Nets with wires of their own (not planned ones) within reach of a point."""
        x, y = point
        box = (x - reach, y - reach, x + reach, y + reach)
        found = set()
        for layer, box2, net, fixed in self.drawn:
            if not fixed and gap(box, box2) < 0:
                found.add(net)
        return found

    def pin(self, net, x, y):
        """A Via1 landing drawn with its device: a Metal2 node of the net."""
        node = self.node(0, x, y)
        self.block("metal2", self.pad(0, node), net)
        self.block("via1", self.cut(node), net)
        self.pins.add(node)
        return node

    def reserve(self, net, node):
        """Keep other nets off the Metal2 above and below a pin, as far as the next pin, so that it can still be reached."""
        x, y = self.point(node)
        for direction in (-1, 1):
            reach = RESERVE
            while reach > END:
                box = (x - HALF, y, x + HALF, y + reach) if direction > 0 else (x - HALF, y - reach, x + HALF, y)
                if self.metal[0].clear(box, net, WIRE_SPACE, own=False):
                    self.reserved.add(box, net)
                    break
                reach -= 20

    def landing_line(self, net, x1, y1, x2, y2):
        """Metal1 of a ring on which the net may land with a Via1 anywhere."""
        for column, x in enumerate(self.xs):
            for level, y in enumerate(self.ys):
                if x1 <= x <= x2 and y1 <= y <= y2:
                    self.landings[net].add((0, column, level))

    def _landings(self, net, partner):
        usable = set()
        for node in self.landings.get(net, ()):
            pad, cut = self.pad(0, node), self.cut(node)
            if not self.metal[0].clear(pad, net, WIRE_SPACE, own=False) or not self.via1.clear(cut, net, V1_SPACE):
                continue
            if partner is not None:
                image = self.mirror(node)
                if not self.metal[0].clear(mirrored(pad), partner, WIRE_SPACE, own=False) \
                        or not self.via1.clear(mirrored(cut), partner, V1_SPACE):
                    continue
                if image != node and gap(pad, mirrored(pad)) < WIRE_SPACE:
                    continue
            usable.add(node)
        return usable

    # search

    def _root(self, net, item):
        parents = self.parents[net]
        while parents.get(item, item) != item:
            parents[item] = parents.get(parents[item], parents[item])
            item = parents[item]
        return item

    def _join(self, net, first, second):
        first, second = self._root(net, first), self._root(net, second)
        if first != second:
            # the ring stays the root of whatever reaches it
            if second == ("ring",):
                first, second = second, first
            self.parents[net][second] = first

    def components(self, net):
        groups = defaultdict(set)
        for node in self.trees[net]:
            groups[self._root(net, node)].add(node)
        return list(groups.values())

    def connect(self, net, sources, targets, partner=None, limit=300_000):
        """Cheapest legal path from any source to any target; with partner, its image must be legal for the partner."""
        landings = self._landings(net, partner) if self.landings.get(net) else set()
        sources = set(sources) | landings
        fence = self.fence if partner is None else None
        if fence:
            sources = {node for node in sources if fence[0] <= self.point(node)[1] <= fence[1]}
        if not sources or not targets:
            return None
        bounds = (min(self.point(node)[0] for node in targets), min(self.point(node)[1] for node in targets),
                  max(self.point(node)[0] for node in targets), max(self.point(node)[1] for node in targets))

        def estimate(node):
            x, y = self.point(node)
            return max(bounds[0] - x, 0, x - bounds[2]) + max(bounds[1] - y, 0, y - bounds[3])

        # a state is a node and where the wire entered its layer at the last via, or None once it has run MIN_RUN
        # from there; a via may leave only then, so that no piece of metal is left under the minimum area
        cost, before, heap = {}, {}, []
        order = itertools.count()
        for node in sources:
            state = (node, None)
            cost[state] = LANDING_COST if node in landings and node not in self.trees[net] else 0
            heapq.heappush(heap, (cost[state] + estimate(node), cost[state], next(order), state))
        checked = {}
        expanded = 0
        while heap:
            _, spent, _, state = heapq.heappop(heap)
            if spent > cost.get(state, math.inf):
                continue
            node, entry = state
            if node in targets:
                path = [node]
                while state in before:
                    state = before[state]
                    path.append(state[0])
                return path[::-1]
            expanded += 1
            if expanded > limit:
                return None
            for neighbour, step in self.neighbours(node):
                if fence and not fence[0] <= self.ys[neighbour[2]] <= fence[1]:
                    continue
                if neighbour[0] != node[0]:
                    if entry is not None or neighbour in self.pins or (node[0] == 0 and node in self.pins):
                        continue
                    following = (neighbour, self.point(node)[1 if VERTICAL[neighbour[0]] else 0])
                elif entry is None:
                    following = (neighbour, None)
                else:
                    along = self.point(neighbour)[1 if VERTICAL[node[0]] else 0]
                    following = (neighbour, None if abs(along - entry) >= MIN_RUN else entry)
                total = spent + step
                if total >= cost.get(following, math.inf):
                    continue
                key = (node, neighbour)
                if key not in checked:
                    checked[key] = self.legal(node, neighbour, net, partner)
                if not checked[key]:
                    continue
                cost[following] = total
                before[following] = state
                heapq.heappush(heap, (total + estimate(neighbour), total, next(order), following))
        return None

    def commit(self, net, path, partner=None, fixed=False):
        """Draw a path, and its image for the partner; the path joins the parts of the tree at its ends."""
        drawings = [(net, path)]
        if partner:
            drawings.append((partner, [self.mirror(node) for node in path]))
        for owner, nodes in drawings:
            if nodes[0] in self.landings.get(owner, ()) and nodes[0] not in self.trees[owner]:
                self.draw("via1", self.cut(nodes[0]), owner, fixed)
                self.draw("metal2", self.pad(0, nodes[0]), owner, fixed)
                self._join(owner, ("ring",), nodes[0])
            for first, second in zip(nodes, nodes[1:]):
                for kind, index, box in self.move(first, second):
                    self.draw(LAYERS[index] if kind == "metal" else CUTS[index], box, owner, fixed)
            if len(nodes) == 1:
                self.draw(LAYERS[nodes[0][0]], self.pad(nodes[0][0], nodes[0]), owner, fixed)
            for node in nodes:
                self._join(owner, nodes[0], node)
            self.trees[owner].update(nodes)
            if fixed:
                self.fixed_paths[owner].append(list(nodes))

    def fixed(self, net, path):
        """A path planned by the caller; it must keep clear of everything drawn."""
        for first, second in zip(path, path[1:]):
            if not self.legal(first, second, net, None):
                x, y = self.point(second)
                raise LayoutError(f"the planned wire of {net} at ({x / 1000:g}, {y / 1000:g}) runs into another net")
        self.commit(net, path, fixed=True)

    def seed(self, net, node, partner=None):
        self.trees[net].add(node)
        self._root(net, node)
        if partner:
            self.trees[partner].add(self.mirror(node))

    def route(self, net, targets, partner=None, side=0):
        """Join each target to the net's tree, nearest first; with side, only to the part of the tree on that side."""
        left = [node for node in dict.fromkeys(targets) if node not in self.trees[net]]
        while left:
            reach = [node for node in self.trees[net] if side * self.point(node)[0] >= 0]

            def distance(node):
                x, y = self.point(node)
                return min((abs(x - self.point(other)[0]) + abs(y - self.point(other)[1]) for other in reach), default=0)

            left.sort(key=lambda node: (self.point(node) not in self.urgent, distance(node)))
            target = left.pop(0)
            if target in self.trees[net]:
                continue
            if not reach and not self.landings.get(net):
                self.seed(net, target, partner)
                if partner == net and self.mirror(target) != target:
                    self._route_one(net, [target], self.mirror(target), partner)
                continue
            self._route_one(net, reach, target, partner)

    def _route_one(self, net, sources, target, partner):
        path = self.connect(net, sources, {target}, partner)
        if path is None:
            x, y = self.point(target)
            raise Blocked(f"no route for {net}" + (f", mirrored as {partner}," if partner else "")
                          + f" to ({x / 1000:g}, {y / 1000:g})", net, (x, y))
        self.commit(net, path, partner)

    def route_pair(self, net, partner, targets):
        """Mirrored routing of two nets, each side of the centre line apart, since they cannot cross it as images."""
        if partner == net:
            self.route(net, targets, partner)
            return
        ordered = sorted(targets, key=lambda node: self.point(node) not in self.urgent)
        if not any(self.point(node) in self.urgent for node in targets):
            for side in (-1, 1):
                self.route(net, [node for node in ordered if side * self.point(node)[0] > 0], partner, side)
        # what is left, or every pin when one has been hard to reach, one at a time with the hard ones first
        for node in ordered:
            x = self.point(node)[0]
            self.route(net, [node], partner, (x > 0) - (x < 0))

    def join(self, net):
        """Connect the parts of a net's tree to one another, and to its ring where it has one."""
        fence, self.fence = self.fence, None
        try:
            self._join_parts(net)
        finally:
            self.fence = fence

    def _join_parts(self, net):
        while True:
            parts = self.components(net)
            ring = [part for part in parts if self._root(net, next(iter(part))) == ("ring",)]
            if self.landings.get(net):
                rest = [part for part in parts if part not in ring]
                if not rest:
                    return
                sources = ring[0] if ring else set()
            else:
                if len(parts) < 2:
                    return
                parts.sort(key=lambda part: (-len(part), min(part)))
                sources, rest = parts[0], parts[1:]
            targets = set().union(*rest)
            path = self.connect(net, sources, targets)
            if path is None:
                x, y = self.point(next(iter(targets)))
                raise Blocked(f"the parts of {net} cannot be joined, one of them at ({x / 1000:g}, {y / 1000:g})", net, (x, y))
            self.commit(net, path)

    # finishing

    def thin_cuts(self):
        """Drop a via that lies too near another of its net; their landings overlap, so one of them joins both."""
        kept = []
        for item in self.drawn:
            layer, box, net, _ = item
            if layer in CUTS and any(other[0] == layer and other[2] == net and gap(box, other[1]) < VIA_SPACE for other in kept):
                continue
            kept.append(item)
        self.drawn = kept

    def fill_gaps(self):
        """Fill the gaps under the spacing rule between wires of one net, which the search lets come close."""
        for index, layer in enumerate(LAYERS):
            for _ in range(3):
                by_net = defaultdict(pya.Region)
                for name, box, net, _ in self.drawn:
                    if name == layer:
                        by_net[net].insert(pya.Box(*box))
                added = 0
                for net, region in by_net.items():
                    for pair in region.merged().space_check(WIRE_SPACE).each():
                        box = pair.bbox()
                        grow_x = max(0, WIRE - box.width()) // 2 + 5
                        grow_y = max(0, WIRE - box.height()) // 2 + 5
                        exact = (floor5(box.left), floor5(box.bottom), ceil5(box.right), ceil5(box.top))
                        grown = (floor5(box.left - grow_x), floor5(box.bottom - grow_y), ceil5(box.right + grow_x),
                                 ceil5(box.top + grow_y))
                        # a gap between facing sides is filled as it is; one between corners gets a full wire width
                        fills = [exact, grown] if facing(pair) else [grown]
                        fill = next((one for one in fills if self.metal[index].clear(one, net, WIRE_SPACE, own=None)), None)
                        if fill is None:
                            raise LayoutError(f"a gap in {net} on {layer} at ({box.left / 1000:g}, {box.bottom / 1000:g}) "
                                              "is too narrow and cannot be filled")
                        self.draw(layer, fill, net)
                        added += 1
                if not added:
                    break

    def fill_areas(self):
        """Lengthen wires whose merged shape is under the minimum area of Metal2 to Metal4."""
        for index, layer in enumerate(LAYERS):
            by_net = defaultdict(pya.Region)
            for name, box, net, _ in self.drawn:
                if name == layer:
                    by_net[net].insert(pya.Box(*box))
            for net, region in by_net.items():
                for polygon in region.merged().each():
                    area = polygon.area()
                    if area >= WIRE_AREA:
                        continue
                    box = polygon.bbox()
                    box = (box.left, box.bottom, box.right, box.top)
                    self._lengthen(index, layer, box, net, area)

    def _lengthen(self, index, layer, box, net, area):
        """Grow a short piece along its wire, split between its two ends in whatever way keeps clear of other nets,
        or else widen it a little as well."""
        for widen in (0, 50):
            width = (box[2] - box[0] if VERTICAL[index] else box[3] - box[1]) + 2 * widen
            length = box[3] - box[1] if VERTICAL[index] else box[2] - box[0]
            need = max(0, int(math.ceil(WIRE_AREA / width / 10.0)) * 10 + 10 - length)
            for low in sorted(range(0, need + 1, 10), key=lambda low: abs(low - need // 2)):
                high = need - low
                if VERTICAL[index]:
                    grown = (box[0] - widen, box[1] - low, box[2] + widen, box[3] + high)
                else:
                    grown = (box[0] - low, box[1] - widen, box[2] + high, box[3] + widen)
                if self.metal[index].clear(grown, net, WIRE_SPACE, own=False):
                    self.draw(layer, grown, net)
                    return
        raise LayoutError(f"a {layer} piece of {net} at ({box[0] / 1000:g}, {box[1] / 1000:g}) is under the minimum "
                          "area and has no room to grow")

    def paint(self, canvas):
        for layer, box, _, _ in self.drawn:
            canvas.box(layer, *box)
