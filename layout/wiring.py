"""Wires of the comparator: each net crosses a channel between two rows on a Metal3 trunk, reached from its pins by
Metal2, and a few links join its parts in different channels."""

from collections import defaultdict
from dataclasses import dataclass, field

from layout.devices import NWELL_OVER_RING, RING, WIRE, WIRE_SPACE, LayoutError
from layout.floorplan import BOTH, DOWN, REACH, RING_INSIDE, SUPPLIES, UP, WELL_TO_NMOS
from layout.routing import END, Drawing
from wrasp import topology

# a first trunk keeps this far below the Metal2 of the row above, and a last one above that of the row below (nm)
CLEAR = END + WIRE_SPACE
# trunks side by side, and trunks whose stubs meet end to end from the two rows
PITCH = 420
STACK = 2 * END + WIRE_SPACE
# trunks on one lane keep this far apart between their via centres
ALONG = 2 * END + WIRE_SPACE
# trunks split to break a cycle, at most, in one channel
DOGLEGS = 4
# the key of a ring among the trunks of a channel
RING_KEY = "ring"
# vias of one trunk closer than this share one
VIA_PITCH = 410
# stubs from two rows that meet on one line need no trunk when they are this near
DIRECT = 100
# gap between rows of one kind, and the guard ring from the nearest row
ROW_SPACE = 300
GUARD_GAP = 600
WELL_GAP = RING_INSIDE + RING + NWELL_OVER_RING + WELL_TO_NMOS
# nets whose trunks span the same length on both sides, so that their loads match
MATCHED = ("M1", "M2")
# a trunk is cut where its stubs leave a gap this wide, if links join the parts
SPLIT = 2500
# the nearest to the centre line that a jog of a twist or the end of a half comes
TWIST_LEAST = END + WIRE_SPACE // 2 + 5


@dataclass
class Stub:
    net: str
    x: int
    side: int
    row: int = None
    y: int = 0
    layer: str = "metal2"
    link: object = None
    # a pin wired both ways: its stubs above and below share this
    passage: object = None


@dataclass
class Trunk:
    net: str
    low: int
    high: int
    depth: int = None
    sides: tuple = ()
    # the stub sides that land on this trunk, where a net's trunk is split in two (a dogleg)
    sides_of: tuple = None
    joint: object = None
    # the twist that this trunk is a half or the middle of
    twist: object = None


@dataclass
class Twist:
    """Two mirrored nets that both cross the centre line of one channel. Each is cut there into a left and a right
    half, and the left half of one shares a lane with the right half of the other, so that the halves of the two nets
    are mirror images. On two lanes between these, each net has a middle piece of its own that joins its halves
    through two jogs."""
    first: str
    second: str
    halves: dict
    middles: dict
    # the net whose left half lies on the upper lane
    upper: str = None
    # distance from the centre line of the upper net's left jog and the lower net's right jog, and of the other two
    outer: int = None
    inner: int = None

    @property
    def lower(self):
        return self.second if self.upper == self.first else self.first

    def block(self):
        """The trunks from the upper lane down, with their depths below the first."""
        upper, lower = self.upper, self.lower
        return [(self.halves[upper, -1], 0), (self.halves[lower, 1], 0),
                (self.middles[upper], PITCH), (self.middles[lower], 2 * PITCH),
                (self.halves[lower, -1], 3 * PITCH), (self.halves[upper, 1], 3 * PITCH)]

    def jogs(self):
        """Every jog as net, x, the two trunks that it joins and the depths of its ends. Each jog spans both middle
        lanes and one outer lane, so that the jogs of the two nets are mirror images; a jog between neighbouring
        lanes runs on past its via."""
        upper, lower = self.upper, self.lower
        top = self.halves[upper, -1].depth
        outer = (top - END, top + 2 * PITCH + END)
        inner = (top + PITCH - END, top + 3 * PITCH + END)
        return [(upper, -self.outer, self.halves[upper, -1], self.middles[upper], outer),
                (upper, self.inner, self.middles[upper], self.halves[upper, 1], inner),
                (lower, -self.inner, self.halves[lower, -1], self.middles[lower], inner),
                (lower, self.outer, self.middles[lower], self.halves[lower, 1], outer)]


@dataclass
class Channel:
    index: int
    stubs: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)
    directs: list = field(default_factory=list)
    twists: list = field(default_factory=list)
    ring: str = None
    ring_depth: int = None
    depth: int = 0


class Channels:
    """What every channel holds, and how far apart the rows must stand for it."""

    def __init__(self, plan, well_half):
        self.plan = plan
        self.well_half = well_half
        self.matched = {plan.unit(name).device.drain for name in MATCHED}
        rows = plan.rows
        self.items = [Channel(index) for index in range(len(rows) + 1)]
        self.extent = {}
        for index, row in enumerate(rows):
            for unit in row.units:
                unit.y = unit.lift
            pins = [pin for unit in row.units for pin in unit.pin_list()]
            metal_low = min(pin.y for pin in pins) - END
            if plan.web is not None and plan.web.units[0] in row.units:
                # the first lane below runs over the lower gate bars of the input pair, so that the halves on it
                # screen the bars from the middle pieces of a twist
                metal_low = min(metal_low, plan.web.lower() + CLEAR)
            self.extent[index] = (min(unit.extent()[0] + unit.lift for unit in row.units),
                                  max(unit.extent()[1] + unit.lift for unit in row.units),
                                  metal_low, max(pin.y for pin in pins) + END)
            for pin in pins:
                if not pin.direction:
                    raise LayoutError(f"{pin.unit.name}: no direction for its pin on {pin.net}")
                passage = pin if pin.direction == BOTH else None
                if pin.direction in (UP, BOTH):
                    self.items[index].stubs.append(Stub(pin.net, pin.x, DOWN, index, pin.y, passage=passage))
                if pin.direction in (DOWN, BOTH):
                    self.items[index + 1].stubs.append(Stub(pin.net, pin.x, UP, index, pin.y, passage=passage))
        for link in plan.links:
            self._link(link)
        self._rings()
        for channel in self.items:
            self._trunks(channel)
        self._split()
        for channel in self.items:
            self._twist(channel)
        for channel in self.items:
            self._lanes(channel)

    # contents

    def _link(self, link):
        unit = self.plan.unit(link.unit)
        net = getattr(unit.device, link.column) if isinstance(link.column, str) else unit.columns[link.column]
        first, last = link.channels
        touched = [first, last]
        if link.layer == "metal4":
            touched += [index for index in range(first + 1, last)
                        if any(stub.net == net for stub in self.items[index].stubs)]
        for index in touched:
            side = UP if index == last and last > first else DOWN
            if link.layer == "metal4":
                side = 0
            self.items[index].stubs.append(Stub(net, link.x, side, None, 0, link.layer, link))

    def _rings(self):
        """The guard ring in the first and last channel, and the n-well ring where a pmos row meets an nmos row."""
        rows = self.plan.rows
        self.items[0].ring = "vss"
        self.items[-1].ring = "vss"
        for index in range(1, len(rows)):
            if rows[index - 1].kind != rows[index].kind:
                self.items[index].ring = "vdd"

    def _trunks(self, channel):
        by_net = defaultdict(list)
        for stub in channel.stubs:
            by_net[stub.net].append(stub)
        for net, stubs in by_net.items():
            if net == channel.ring:
                continue
            metal2 = [stub for stub in stubs if stub.layer == "metal2"]
            if len(stubs) == 2 and len(metal2) == 2 and {stub.side for stub in stubs} == {UP, DOWN} \
                    and abs(stubs[0].x - stubs[1].x) <= DIRECT:
                channel.directs.append(stubs)
                continue
            xs = [stub.x for stub in stubs]
            if net in SUPPLIES:
                for group in _clusters(sorted(xs)):
                    sides = self._ring_sides(net, group)
                    bounds = [group[0], group[-1]] + [self._side_x(side) for side in sides]
                    channel.trunks.setdefault(net, []).append(Trunk(net, min(bounds), max(bounds), sides=sides))
                continue
            if len(stubs) < 2:
                raise LayoutError(f"{net} has a single wire end in the channel below row {channel.index}")
            channel.trunks[net] = [Trunk(net, min(xs), max(xs))]
        matched = self.matched
        for net in matched:
            image = self.plan.mirror_nets.get(net)
            if net in channel.trunks and image in channel.trunks:
                low = min(channel.trunks[net][0].low, -channel.trunks[image][0].high)
                high = max(channel.trunks[net][0].high, -channel.trunks[image][0].low)
                channel.trunks[net][0].low, channel.trunks[net][0].high = low, high
                channel.trunks[image][0].low, channel.trunks[image][0].high = -high, -low

    def _split(self):
        """Cut a trunk into its parts on either side of a wide gap wherever links still join every part of the net."""
        for channel in self.items[::-1]:
            for net, group in list(channel.trunks.items()):
                if net in SUPPLIES or len(group) != 1:
                    continue
                stubs = [stub for stub in channel.stubs if stub.net == net]
                parts = _clusters(sorted(stub.x for stub in stubs), SPLIT)
                if net in self.matched:
                    # a latch node splits at the centre line, so that each half lies on a lane with its image
                    parts = [part for part in ([x for x in sorted(stub.x for stub in stubs) if x < 0],
                                               [x for x in sorted(stub.x for stub in stubs) if x >= 0]) if part]
                if len(parts) < 2:
                    continue
                trial = [Trunk(net, part[0], part[-1]) for part in parts]
                channel.trunks[net] = trial
                if not self._joined(net):
                    channel.trunks[net] = group

    def _twist(self, channel):
        """Mirrored nets whose trunks both cross the centre line are twisted, so that both are drawn alike."""
        mirror = self.plan.mirror_nets
        for net in sorted(channel.trunks):
            image = mirror.get(net, net)
            if image == net or net > image or net in SUPPLIES or image not in channel.trunks:
                continue
            if any(len(channel.trunks[name]) != 1 or not channel.trunks[name][0].low < 0 < channel.trunks[name][0].high
                   for name in (net, image)):
                continue
            twist = Twist(net, image, {}, {})
            for name in (net, image):
                xs = [stub.x for stub in channel.stubs if stub.net == name]
                if 0 in xs:
                    raise LayoutError(f"{name} has a wire end on the centre line in the channel below row "
                                      f"{channel.index - 1}, where it crosses {mirror[name]}")
                for side in (-1, 1):
                    part = [x for x in xs if x * side > 0]
                    twist.halves[name, side] = Trunk(name, min(part), max(part), twist=twist)
                twist.middles[name] = Trunk(name, min(xs), max(xs), twist=twist)
                channel.trunks[name] = [twist.halves[name, -1], twist.halves[name, 1], twist.middles[name]]
            channel.twists.append(twist)

    def _joined(self, net):
        """Whether the parts of a net's trunks in every channel are joined by its links."""
        parts = {}
        for channel in self.items:
            for number, trunk in enumerate(channel.trunks.get(net, [])):
                parts[(channel.index, number)] = (channel.index, number)

        def root(item):
            while parts[item] != item:
                item = parts[item]
            return item

        joints = {}
        for channel in self.items:
            for stub in channel.stubs:
                key = stub.link if stub.link is not None else stub.passage
                if stub.net == net and key is not None:
                    joints.setdefault(id(key), []).append((channel, stub))
        for ends in joints.values():
            found = []
            for channel, stub in ends:
                for number, trunk in enumerate(channel.trunks.get(net, [])):
                    if trunk.low <= stub.x <= trunk.high:
                        found.append((channel.index, number))
            for end in found[1:]:
                parts[root(end)] = root(found[0])
        return len({root(item) for item in parts}) <= 1

    def _ring_sides(self, net, xs):
        if xs[0] < 0 < xs[-1]:
            return (-1, 1)
        return (-1,) if (xs[0] + xs[-1]) < 0 else (1,)

    def _side_x(self, side):
        return self.well_half * side

    # lanes

    def _lanes(self, channel):
        _stubs_apart(channel)
        for stubs in channel.directs:
            for other in channel.stubs:
                if other.net != stubs[0].net and other.layer == "metal2" and any(abs(other.x - stub.x) < REACH for stub in stubs):
                    raise LayoutError(f"{stubs[0].net} runs straight through the channel below row {channel.index - 1}, "
                                      f"but {other.net} has a wire end beside it at {other.x / 1000:g} um")

        for _ in range(DOGLEGS + 1):
            try:
                self._assign(channel)
                return
            except LayoutError as error:
                if not self._dogleg(channel, str(error)):
                    raise

    def _owner(self, channel, stub):
        if stub.net == channel.ring:
            return RING_KEY
        trunk = _home(channel, stub)
        return id(trunk) if trunk is not None else None

    def _dogleg(self, channel, message):
        """Split the trunk of a net caught in a cycle into one for the stubs from above and one for those from
        below, joined by the first of its stubs from below that can run on to the upper trunk."""
        for net, group in sorted(channel.trunks.items()):
            if net not in message.split("below row")[0] or net in SUPPLIES or net in self.matched or len(group) != 1 \
                    or group[0].sides_of is not None:
                continue
            stubs = [stub for stub in channel.stubs if stub.net == net and stub.layer == "metal2"]
            upper = [stub.x for stub in stubs if stub.side == UP]
            lower = [stub for stub in stubs if stub.side == DOWN]
            if not upper or not lower:
                continue
            for joint in lower:
                if any(other.net != net and abs(other.x - joint.x) < REACH and other.layer == "metal2"
                       for other in channel.stubs if other.side == UP):
                    continue
                top = Trunk(net, min(upper + [joint.x]), max(upper + [joint.x]), sides_of=(UP,))
                bottom = Trunk(net, min(stub.x for stub in lower), max(stub.x for stub in lower), sides_of=(DOWN,))
                top.joint = joint
                channel.trunks[net] = [top, bottom]
                return True
        return False

    def _assign(self, channel):
        trunks = [trunk for group in channel.trunks.values() for trunk in group]

        def owner(stub):
            return self._owner(channel, stub)

        above = defaultdict(set)
        for upper in channel.stubs:
            for lower in channel.stubs:
                if upper.side != UP or lower.side != DOWN or upper.net == lower.net:
                    continue
                if upper.layer != "metal2" or lower.layer != "metal2" or abs(upper.x - lower.x) >= REACH:
                    continue
                first, second = owner(upper), owner(lower)
                if first is not None and second is not None:
                    above[first].add(second)
        channel.above = above
        for twist in channel.twists:
            self._orient(twist, above, channel)
        fixed = {}
        if channel.ring == "vdd":
            channel.ring_depth = self._well_depth(channel)
            if channel.ring_depth is not None:
                fixed[RING_KEY] = channel.ring_depth
        order = self._order(trunks, above, channel)
        placed = []
        for group in order:
            offsets = [0]
            if group[0].twist is not None:
                offsets = [offset for _, offset in group[0].twist.block()]
            elif len(group) == 2 and not _overlap(*group):
                # a trunk and its image, apart: one lane
                offsets.append(0)
            elif len(group) == 2:
                offsets.append(STACK if id(group[1]) in above.get(id(group[0]), set()) else PITCH)
            depth = self._fit(group, offsets, placed, above, fixed)
            for offset, trunk in zip(offsets, group):
                trunk.depth = depth + offset
                placed.append(trunk)
        channel.depth = max([trunk.depth for trunk in trunks] + [0])
        for twist in channel.twists:
            self._jog(twist, channel)

    def _orient(self, twist, above, channel):
        """The net whose left half lies on the upper lane, as the stubs that meet end to end allow."""
        def below(first, second):
            return id(second) in above.get(id(first), set())

        for upper in (twist.first, twist.second):
            lower = twist.second if upper == twist.first else twist.first
            shared = (twist.halves[upper, -1], twist.halves[lower, 1])
            other = (twist.halves[lower, -1], twist.halves[upper, 1])
            if not any(below(one, two) for one in other for two in shared):
                twist.upper = upper
                break
        else:
            raise LayoutError(f"{twist.first} and {twist.second} must each lie above the other in the channel below "
                              f"row {channel.index - 1}; move their pins apart")
        # until the jogs are placed, the middle pieces keep the whole width of the pair to themselves
        low = min(trunk.low for trunk, _ in twist.block())
        high = max(trunk.high for trunk, _ in twist.block())
        for middle in twist.middles.values():
            middle.low, middle.high = low, high

    def _jog(self, twist, channel):
        """The jogs nearest the centre line that keep clear of the Metal2 of the channel, and the halves and middle
        pieces that reach them."""
        # depths that the Metal2 of the channel spans, a row's side being far off
        far = 10 ** 9
        spans = []
        for stub in channel.stubs:
            if stub.layer != "metal2":
                continue
            trunk = _home(channel, stub)
            if stub.net == channel.ring or trunk is None:
                span = (-far, far)
            elif stub.side == UP:
                span = (-far, trunk.depth + END)
            else:
                span = (trunk.depth - END, far)
            spans.append((stub.net, stub.x, span))
        for stubs in channel.directs:
            spans.append((stubs[0].net, stubs[0].x, (-far, far)))
        for other in channel.twists:
            if other is not twist and other.outer is not None:
                spans.extend((net, x, span) for net, x, _, _, span in other.jogs())

        def clear(net, x, span):
            # a wire of the net itself either lies on the jog or keeps clear of it too, since a fill between the two
            # would make a wide line that needs more space (M2.e)
            low, high = span
            for owner, where, (top, bottom) in spans:
                apart = abs(where - x)
                if (owner != net or apart) and apart < REACH and top < high + WIRE_SPACE and low < bottom + WIRE_SPACE:
                    return False
            return True

        def fits(outer, inner):
            twist.outer, twist.inner = outer, inner
            return all(clear(net, x, span) for net, x, _, _, span in twist.jogs())

        # a jog clears a wire end on its line or a reach away from it, so only those distances are tried
        upper, lower = twist.upper, twist.lower
        places = {TWIST_LEAST}
        for _, x, _ in spans:
            places.update(place for place in (abs(x), abs(x) + REACH) if place >= TWIST_LEAST)
        places |= {place + REACH for place in places}
        pairs = sorted(((outer, inner) for outer in places for inner in places if abs(outer - inner) >= REACH),
                       key=lambda pair: (sum(pair), pair))
        found = next((pair for pair in pairs if fits(*pair)), None)
        if found is None:
            raise LayoutError(f"no room for the jogs that twist {upper} and {lower} in the channel below row "
                              f"{channel.index - 1}")
        twist.outer, twist.inner = found
        for net, x, first, second, _ in twist.jogs():
            for trunk in (first, second):
                trunk.low, trunk.high = min(trunk.low, x), max(trunk.high, x)
        # the halves reach in to the centre line, so that their lanes screen the middle pieces from other nets
        for (_, side), half in twist.halves.items():
            if side < 0:
                half.high = max(half.high, -TWIST_LEAST)
            else:
                half.low = min(half.low, TWIST_LEAST)
        twist.middles[upper].low, twist.middles[upper].high = -twist.outer, twist.inner
        twist.middles[lower].low, twist.middles[lower].high = -twist.inner, twist.outer
        for net in (upper, lower):
            left, right = twist.halves[net, -1], twist.halves[lower if net == upper else upper, 1]
            if right.low - left.high < ALONG:
                raise LayoutError(f"{net} and {right.net} come too near on the centre line in the channel below row "
                                  f"{channel.index - 1}")

    def _well_depth(self, channel):
        """Depth of the n-well ring below the first lane, where the pmos row is above the channel."""
        upper = channel.index - 1
        if self.plan.rows[upper].kind != "pmos":
            return None
        low, _, metal_low, _ = self.extent[upper]
        return metal_low - CLEAR - (low - RING_INSIDE - RING // 2)

    def _order(self, trunks, above, channel):
        """Groups of trunks (a trunk with its image where the two overlap or mirror each other) in an order that puts
        every trunk below the ones that must stay above it."""
        mirror = self.plan.mirror_nets
        groups, seen = [], set()
        for twist in channel.twists:
            group = [trunk for trunk, _ in twist.block()]
            seen.update(id(trunk) for trunk in group)
            groups.append(group)
        for trunk in sorted(trunks, key=lambda trunk: (trunk.low, trunk.net)):
            if id(trunk) in seen:
                continue
            image = mirror.get(trunk.net)
            partner = None
            if image and image != trunk.net and image in channel.trunks and trunk.net not in SUPPLIES:
                for other in channel.trunks[image]:
                    if id(other) in seen:
                        continue
                    if _overlap(trunk, other) or (other.low, other.high) == (-trunk.high, -trunk.low):
                        partner = other
                        break
            group = [trunk] + ([partner] if partner else [])
            if partner and _overlap(trunk, partner) and id(trunk) in above.get(id(partner), set()):
                if id(partner) in above.get(id(trunk), set()):
                    raise LayoutError(f"{trunk.net} and {partner.net} must each lie above the other in the channel "
                                      f"below row {channel.index - 1}; move their pins apart")
                group = [partner, trunk]
            seen.update(id(item) for item in group)
            groups.append(group)
        keys = [{id(trunk) for trunk in group} for group in groups]
        ordered, done = [], set()
        while len(ordered) < len(groups):
            ready = [index for index in range(len(groups)) if index not in done and not any(
                keys[index] & above.get(key, set()) for other in range(len(groups)) if other not in done and other != index
                for key in keys[other])]
            if not ready:
                stuck = sorted({trunk.net for index in range(len(groups)) if index not in done for trunk in groups[index]})
                raise LayoutError(f"the trunks of {', '.join(stuck)} below row {channel.index - 1} must each lie "
                                  "above another; move their pins apart")
            index = ready[0]
            done.add(index)
            ordered.append(groups[index])
        return ordered

    def _fit(self, group, offsets, placed, above, fixed):
        """Shallowest depth for a group: clear of every trunk it overlaps, and below every trunk that must be above."""
        candidates = {0}
        for trunk in placed:
            candidates.update((trunk.depth + PITCH, trunk.depth + STACK, trunk.depth + 2 * PITCH))
            # a twist may fit with its upper lanes above a trunk that its lower ones clear
            candidates.update(trunk.depth + step - offset for offset in set(offsets)
                              for step in (PITCH, STACK, 2 * PITCH) if trunk.depth + step - offset > 0)
        for depth in fixed.values():
            candidates.update((depth + PITCH, depth + STACK))
        for depth in sorted(candidates):
            if all(self._fits(trunk, depth + offset, placed, above, fixed) for offset, trunk in zip(offsets, group)):
                return depth
        raise LayoutError("no depth for a trunk")

    def _fits(self, trunk, depth, placed, above, fixed):
        for other in placed:
            space = PITCH
            if (trunk.net in self.matched) != (other.net in self.matched):
                # other nets keep a lane clear beside a latch node
                space = 2 * PITCH
            if _overlap(trunk, other) and abs(other.depth - depth) < space:
                return False
            if id(trunk) in above.get(id(other), set()) and depth < other.depth + STACK:
                return False
            if id(other) in above.get(id(trunk), set()) and other.depth < depth + STACK:
                return False
        for key, ring in fixed.items():
            if id(trunk) in above.get(key, set()) and depth < ring + STACK:
                return False
        return True

    # rows

    def gap(self, index):
        """Least distance between the origins of row index - 1 and row index, for the channel between them."""
        upper, lower = self.extent[index - 1], self.extent[index]
        rows = self.plan.rows
        wells = WELL_GAP if rows[index - 1].kind != rows[index].kind else ROW_SPACE
        channel = self.items[index]
        metal = lower[3] + CLEAR + channel.depth + CLEAR - upper[2]
        return max(metal, lower[1] + wells - upper[0])

    def top_ring(self):
        """y of the guard ring above the first row: clear of the row, and above the lanes of its channel."""
        row, channel = self.plan.rows[0], self.items[0]
        _, high, _, metal_high = self.extent[0]
        lanes = metal_high + CLEAR + channel.depth + PITCH if channel.trunks else 0
        return row.y + max(high + GUARD_GAP, lanes)

    def bottom_ring(self):
        row, channel = self.plan.rows[-1], self.items[-1]
        low, _, metal_low, _ = self.extent[len(self.plan.rows) - 1]
        lanes = metal_low - CLEAR - channel.depth - PITCH if channel.trunks else 0
        return row.y + min(low - GUARD_GAP, lanes)


def _stubs_apart(channel):
    for first in channel.stubs:
        for second in channel.stubs:
            if first.side == second.side != 0 and first.net != second.net and first.layer == second.layer == "metal2" \
                    and first.row == second.row and abs(first.x - second.x) < REACH:
                raise LayoutError(f"{first.net} and {second.net} leave row {first.row} side by side at "
                                  f"{first.x / 1000:g} and {second.x / 1000:g} um")


def _home(channel, stub):
    """The trunk that a stub lands on; the joint of a dogleg counts as landing on the upper part."""
    for trunk in channel.trunks.get(stub.net, []):
        if trunk.joint is stub:
            return trunk
    for trunk in channel.trunks.get(stub.net, []):
        if trunk.sides_of is not None and stub.side not in trunk.sides_of:
            continue
        if trunk.twist is not None and trunk is trunk.twist.middles[trunk.net]:
            continue
        if trunk.low <= stub.x <= trunk.high:
            return trunk
    return None


def _overlap(first, second):
    return first.low - ALONG < second.high and second.low - ALONG < first.high


def _clusters(xs, reach=3000):
    groups = [[xs[0]]]
    for x in xs[1:]:
        if x - groups[-1][-1] > reach:
            groups.append([])
        groups[-1].append(x)
    return groups


def plan_channels(plan, well_half):
    return Channels(plan, well_half)


# drawing

def route(plan, canvas):
    """Draw the gate web of the input pair, every channel's trunks, stubs, rings landings, twists and links, and
    finish them to the rules."""
    channels = plan.channels
    drawing = Drawing()
    if plan.web is not None:
        plan.web.draw(canvas)
    pins = [pin for unit in plan.units for pin in unit.pins]
    for pin in pins:
        drawing.block("metal2", (pin.x - WIRE // 2, pin.y - END, pin.x + WIRE // 2, pin.y + END), pin.net)
        drawing.block("via1", (pin.x - 95, pin.y - 95, pin.x + 95, pin.y + 95), pin.net)
    lanes = {}
    for channel in channels.items:
        top = _top(plan, channels, channel)
        lanes[channel.index] = top
        channel.top = top
    pin_at = {}
    for pin in pins:
        pin_at[(pin.x, pin.y)] = pin

    rows = plan.rows
    for channel in channels.items:
        top = channel.top
        ring_y = _ring_y(plan, channel)
        _stubs_apart(channel)
        for stubs in channel.directs:
            upper = next(stub for stub in stubs if stub.side == UP)
            lower = next(stub for stub in stubs if stub.side == DOWN)
            drawing.vertical("metal2", upper.net, upper.x, rows[upper.row].y + upper.y, rows[lower.row].y + lower.y, 0)
        for stub in channel.stubs:
            if stub.net == channel.ring:
                start = rows[stub.row].y + stub.y
                drawing.vertical("metal2", stub.net, stub.x, start, ring_y)
                drawing.via("via1", stub.net, stub.x, ring_y)
        for group in channel.trunks.values():
            for trunk in group:
                _trunk(drawing, plan, channel, trunk, top - trunk.depth)
        for twist in channel.twists:
            for net, x, first, second, (low, high) in twist.jogs():
                drawing.vertical("metal2", net, x, top - low, top - high, 0)
                for trunk in (first, second):
                    drawing.via("via2", net, x, top - trunk.depth)
    _links(drawing, plan, channels)
    fixed = [("metal2", (pin.x - WIRE // 2, pin.y - END, pin.x + WIRE // 2, pin.y + END), pin.net) for pin in pins]
    drawing.fill_gaps(fixed)
    drawing.fill_areas(fixed)
    drawing.fill_gaps(fixed)
    drawing.paint(canvas)
    return drawing


def _top(plan, channels, channel):
    """y of the first lane of a channel."""
    rows = plan.rows
    if channel.index == 0:
        return plan.ring[3] - PITCH
    upper = rows[channel.index - 1]
    return upper.y + channels.extent[channel.index - 1][2] - CLEAR


def _ring_y(plan, channel):
    rows = plan.rows
    if channel.index == 0:
        return plan.ring[3]
    if channel.index == len(rows):
        return plan.ring[1]
    if channel.ring == "vdd":
        well = plan.well
        upper = rows[channel.index - 1]
        return well[1] if upper.kind == "pmos" else well[3]
    return None


def _trunk(drawing, plan, channel, trunk, y):
    rows = plan.rows
    stubs = [stub for stub in channel.stubs if stub.net == trunk.net and _home(channel, stub) is trunk
             and stub is not trunk.joint]
    vias = [stub.x for stub in stubs if stub.link is not None and stub.layer == "metal2"]
    if trunk.joint is not None:
        joint = trunk.joint
        lower = next(item for item in channel.trunks[trunk.net] if item is not trunk)
        drawing.vertical("metal2", trunk.net, joint.x, rows[joint.row].y + joint.y, y)
        drawing.via("via2", trunk.net, joint.x, y)
        drawing.via("via2", trunk.net, joint.x, channel.top - lower.depth)
        vias.append(joint.x)
    for stub in stubs:
        if stub.layer != "metal2" or stub.link is not None:
            continue
        start = rows[stub.row].y + stub.y
        far = _far_end(plan, channel, trunk, stub, y)
        try:
            drawing.vertical("metal2", trunk.net, stub.x, start, far)
        except LayoutError:
            drawing.vertical("metal2", trunk.net, stub.x, start, y)
        # stubs this near share one via; their Metal2 overlaps or is joined by a fill
        if all(abs(stub.x - x) >= VIA_PITCH for x in vias):
            drawing.via("via2", trunk.net, stub.x, y)
            vias.append(stub.x)
    drawing.horizontal("metal3", trunk.net, y, trunk.low, trunk.high)
    for side in trunk.sides:
        x = plan.well[0] if side < 0 else plan.well[2]
        drawing.via("via2", trunk.net, x, y)
        drawing.vertical("metal2", trunk.net, x, y, y, 360)
        drawing.via("via1", trunk.net, x, y)


def _far_end(plan, channel, trunk, stub, y):
    """Where a stub of a latch node ends: past the trunk of its image as well, so that the two nodes are wired
    alike; other stubs, and those of a twist, whose halves are mirror images already, end on their own trunk."""
    if trunk.net not in plan.channels.matched or trunk.twist is not None:
        return y
    image = plan.mirror_nets.get(trunk.net)
    partner = next((other for other in channel.trunks.get(image, []) if _overlap(trunk, other)), None)
    if partner is None or partner.depth is None:
        return y
    far = channel.top - partner.depth
    if not (stub.side == UP and far < y or stub.side == DOWN and far > y):
        return y
    low, high = min(far, y) - END - WIRE_SPACE, max(far, y) + END + WIRE_SPACE
    rows = plan.rows
    for other in channel.stubs:
        if other.net == stub.net or other.layer != "metal2" or abs(other.x - stub.x) >= REACH:
            continue
        lane = next((channel.top - item.depth for item in channel.trunks.get(other.net, [])
                     if item.low <= other.x <= item.high), None)
        if lane is None:
            return y
        start = rows[other.row].y + other.y if other.row is not None else (channel.top if other.side == UP else lane)
        if other.side == UP:
            start = max(start, channel.top + CLEAR)
        reach = (min(start, lane) - END, max(start, lane) + END)
        if reach[0] < high and low < reach[1]:
            return y
    return far


def _links(drawing, plan, channels):
    """Metal2 links through a row, and Metal4 links from channel to channel with a Via3 on each trunk they meet."""
    by_link = defaultdict(list)
    for channel in channels.items:
        for stub in channel.stubs:
            if stub.link is not None:
                trunk = _home(channel, stub)
                by_link[id(stub.link)].append((stub, channel.top - trunk.depth))
    for ends in by_link.values():
        link = ends[0][0].link
        ys = [y for _, y in ends]
        net = ends[0][0].net
        if link.layer == "metal2":
            reach = []
            for stub, y in ends:
                channel = channels.items[next(index for index, item in enumerate(channels.items) if stub in item.stubs)]
                trunk = _home(channel, stub)
                reach.append(_far_end(plan, channel, trunk, stub, y))
            drawing.vertical("metal2", net, link.x, min(ys + reach), max(ys + reach))
            for y in ys:
                drawing.via("via2", net, link.x, y)
        else:
            drawing.vertical("metal4", net, link.x, min(ys), max(ys))
            for y in ys:
                drawing.via("via3", net, link.x, y)


def label_ports(plan, drawing, canvas):
    """A label for every port on metal of its net: the supplies on their rings, the rest on their longest wire."""
    rings = {"vss": plan.ring, "vdd": plan.well}
    for port in topology.PORTS:
        if rings.get(port):
            left, _, right, top = rings[port]
            canvas.text("metal1", (left + right) // 2, top, port)
            continue
        wires = [(layer, box) for layer, box, net in drawing.drawn if net == port and layer.startswith("metal")]
        if not wires and plan.web is not None and port in plan.web.labels:
            canvas.text("metal1", *plan.web.labels[port], port)
            continue
        if not wires:
            raise LayoutError(f"the port {port} has no wire to carry its label")
        layer, box = max(wires, key=lambda item: max(item[1][2] - item[1][0], item[1][3] - item[1][1]))
        canvas.text(layer, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2, port)
