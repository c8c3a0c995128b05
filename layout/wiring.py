"""Wires of the comparator: trunks of the common-centroid row, crossings of the centre line, and the router's jobs."""

from collections import defaultdict

from layout.devices import WIRE, WIRE_SPACE, LayoutError
from layout.floorplan import SUPPLIES, TRACK
from layout.routing import Blocked, Router
from wrasp import topology

# nets routed first, in this order; the others follow by name
FIRST = ("vdd", "vss", "von", "sp", "xp", "vl", "outp", "dna", "clk3")
# the trunks of the common-centroid row lie at least this far (nm) from its pins, so that its anchors clear them
STUB = 510
# a job that finds no way takes up the wires of the jobs this near (nm) to where it was going, this often at most
RIP_REACH = 1200
RETRIES = 8
# places tried for the crossing of a pair of nets
CROSSING_TRIES = 40
# tracks that a wire keeps clear of rows, and that pins of another net keep clear of a trunk (nm)
ROW_CLEARANCE = 400
ANCHOR_OFFSET = 205


def grid_above(y):
    return -(-y // TRACK) * TRACK


def grid_below(y):
    return (y // TRACK) * TRACK


def route(plan, canvas):
    """Route every net of the plan and draw the wires."""
    pins = [pin for unit in plan.units for pin in unit.pins]
    heights = centroid_heights(plan) if plan.centroid else {}
    xs, ys = tracks(plan, pins, [y for pair in heights.values() for y in pair])
    router = Router(xs, ys, [y for y in ys if y % TRACK == 0])
    nodes = defaultdict(list)
    for pin in pins:
        nodes[pin.net].append(router.pin(pin.net, pin.x, pin.y))
    for net, found in nodes.items():
        for node in found:
            router.reserve(net, node)

    # vss lands on the guard ring, vdd on the n-well ring
    for net, box in (("vss", plan.ring), ("vdd", plan.well)):
        if box:
            left, bottom, right, top = box
            for side in ((left, bottom, right, bottom), (left, top, right, top), (left, bottom, left, top),
                         (right, bottom, right, top)):
                router.landing_line(net, *side)

    # planned wires
    trunk_nets = set()
    if plan.centroid:
        trunks(plan, router, heights)
        keep_clear(plan, router, heights)
        trunk_nets = {getattr(device, terminal) for device in (plan.centroid["first"], plan.centroid["second"])
                      for terminal in ("drain", "gate", "source")}
    for net, partner in sorted(plan.mirror_nets.items()):
        if net < partner and net not in trunk_nets:
            images = {router.mirror(node) for node in nodes.get(partner, [])}
            mirrored = [node for node in nodes[net] if node in images]
            if {-1, 1} <= {(router.point(node)[0] > 0) - (router.point(node)[0] < 0) for node in mirrored}:
                crossing(router, net, partner, mirrored, plan.rows)
    spines = spine_targets(plan, router)
    fence = other_rows_fence(plan, router, spines)

    # one job for each net, or for a net and its image
    order = [net for net in FIRST if net in nodes] + sorted(net for net in nodes if net not in FIRST)
    jobs, seen = [], set()
    for net in order:
        if net not in seen:
            partner = plan.mirror_nets.get(net, net)
            jobs.append((net, partner) if partner != net else (net,))
            seen.update((net, partner))

    def run(job):
        net = job[0]
        partner = plan.mirror_nets.get(net)
        if partner is not None:
            images = {router.mirror(node) for node in nodes.get(partner, [])}
            router.route_pair(net, partner, [node for node in nodes[net] if node in images] + spines.get(net, []))
        router.fence = fence
        try:
            for one in job:
                router.route(one, nodes[one])
        finally:
            router.fence = None
        for one in job:
            router.join(one)

    # a job that finds no way takes up the wires in its path and goes again before their jobs
    tries = defaultdict(int)
    waiting = list(jobs)
    while waiting:
        job = waiting.pop(0)
        try:
            run(job)
        except Blocked as error:
            tries[job] += 1
            if tries[job] > RETRIES:
                raise
            router.urgent.update((error.point, (-error.point[0], error.point[1])))
            owners = router.owners(error.point, RIP_REACH) - set(job)
            blocking = [other for other in jobs if set(other) & owners]
            for other in [job] + blocking:
                for net in other:
                    router.rip(net)
            waiting = [job] + blocking + [other for other in waiting if other not in blocking]

    router.thin_cuts()
    router.fill_gaps()
    router.fill_areas()
    router.fill_gaps()
    router.paint(canvas)
    return router


def tracks(plan, pins, heights):
    """x of every pin and of a uniform grid where no pin is near; y of every pin, the grid and the rings."""
    xs = {pin.x for pin in pins}
    ys = {pin.y for pin in pins} | set(heights)
    left, bottom, right, top = plan.ring
    grid = [step * TRACK for step in range(left // TRACK, right // TRACK + 1)]
    xs |= {x for x in grid if all(abs(x - other) >= WIRE + WIRE_SPACE for other in xs)}
    xs |= {left, right}
    ys |= set(range(grid_above(bottom), top + 1, TRACK)) | {bottom, top}
    if plan.well:
        xs |= {plan.well[0], plan.well[2]}
        ys |= {plan.well[1], plan.well[3]}
    return xs, ys


def extra_gaps(plan):
    """Room between rows, by the index of the row above the gap: the trunks of the common-centroid row, and a
    track for each net that leaves the mirrored rows."""
    gaps = defaultdict(int)
    rows = plan.rows
    for index, row in enumerate(rows):
        if plan.centroid and plan.centroid["units"][0] in row.units:
            above, below = (2, 4) if row.gate_below else (4, 2)
            if index > 0:
                gaps[index - 1] += above * TRACK
            gaps[index] += below * TRACK
        if index + 1 < len(rows) and row.symmetric != rows[index + 1].symmetric:
            gaps[index] += len(shared_nets(plan)) * TRACK
    return gaps


# common-centroid row

def centroid_heights(plan):
    """Trunk heights of the common-centroid row: gates and drains beyond its gate contacts, sources on the far side."""
    units = plan.centroid["units"]
    gate_y = units[1].gate_pin()[1]
    source_y = units[1].pin_y(0)
    outward = -1 if units[1].gate_below else 1
    if outward > 0:
        first, far = grid_above(gate_y + STUB), grid_below(source_y - STUB)
    else:
        first, far = grid_below(gate_y - STUB), grid_above(source_y + STUB)
    near = [first + outward * TRACK * step for step in range(4)]
    # the drain trunks lie between the gate trunks, so that each has a gate trunk on one side and the other drain
    # trunk on the other
    return {"gate": [near[0], near[3]], "drain": near[1:3], "source": [far, far - outward * TRACK]}


def trunks(plan, router, heights):
    """A pair of trunks for each terminal of the common-centroid row, and anchors where the rest of a net joins them.

    Every stub runs past both trunks of its pair and lands on its own with a via, and a net and its image reach
    their trunks through Metal2 anchors that are mirror images spanning both trunks. So the two nets of a pair
    have wires of one shape, although the row itself is no mirror image.
    """
    first, second = plan.centroid["first"], plan.centroid["second"]
    inside = [pin for unit in plan.centroid["units"] if not unit.dummy for pin in unit.pins]
    taken = {id(pin) for pin in inside}
    outside = defaultdict(list)
    for pin in (pin for unit in plan.units for pin in unit.pins):
        if id(pin) not in taken:
            outside[pin.net].append(pin.x)
    for terminal in ("gate", "drain", "source"):
        pair = (getattr(first, terminal), getattr(second, terminal))
        levels = [router.level[y] for y in heights[terminal]]
        stubs = [pin for pin in inside if pin.terminal == terminal]
        for pin in stubs:
            column, start = router.column[pin.x], router.level[pin.y]
            far = max(levels, key=lambda level: abs(level - start))
            step = 1 if far > start else -1
            own = levels[pair.index(pin.net)]
            router.fixed(pin.net, [(0, column, one) for one in range(start, far + step, step)])
            router.fixed(pin.net, [(0, column, own), (1, column, own)])
        reach = max(abs(pin.x) for pin in stubs)
        sides = sorted({(x > 0) - (x < 0) for x in outside.get(pair[0], [])} - {0})
        span = max([reach] + [anchor(router, pair, levels, side, outside[pair[0]], reach) for side in sides])
        for net, level in zip(pair, levels):
            router.fixed(net, [(1, router.column[x], level) for x in router.xs if -span <= x <= span])


def anchor(router, pair, levels, side, others, reach):
    """Metal2 from one trunk of the pair to the other where the net's pins on one side join it, and its image;
    the nearest place to those pins within the stubs' reach, or else beyond it. Returns its distance from the centre."""
    net, image = pair
    aim = sum(abs(x) for x in others if x * side > 0) / sum(1 for x in others if x * side > 0)
    candidates = sorted((x for x in router.xs if x * side > 0), key=lambda x: (abs(x) > reach, abs(abs(x) - aim)))
    step = 1 if levels[1] > levels[0] else -1
    for x in candidates:
        column = router.column[x]
        wire = [(0, column, one) for one in range(levels[0], levels[1] + step, step)]
        via, image_via = ((1, column, levels[0]), wire[0]), ((1, router.flip[column], levels[1]), router.mirror(wire[-1]))
        if all(router.legal(a, b, net, image) for a, b in zip(wire, wire[1:])) and router.legal(*via, net, None) \
                and router.legal(*image_via, image, None):
            router.commit(net, [via[0]] + wire, fixed=True)
            router.commit(image, [image_via[0]] + [router.mirror(node) for node in wire[::-1]], fixed=True)
            return abs(x)
    raise LayoutError(f"no room for the anchor of {net} on its trunk in the common-centroid row")


def keep_clear(plan, router, heights):
    """Only the nets of the common-centroid row, and its dummies' rail, are routed over it and its trunks, since a
    net passing near its middle would couple to the inner device more than to the outer one."""
    units = plan.centroid["units"]
    nets = {net for unit in units for net in unit.columns + [unit.gate]}
    levels = [y for pair in heights.values() for y in pair]
    left = min(unit.x + unit.shape.activ[0] for unit in units) - TRACK
    right = max(unit.x + unit.shape.activ[2] for unit in units) + TRACK
    low = min(min(levels), min(unit.y + unit.extent()[0] for unit in units)) - TRACK
    high = max(max(levels), max(unit.y + unit.extent()[1] for unit in units)) + TRACK
    router.keepouts.append(((left, low, right, high), nets))


# crossings of the centre line

def crossing(router, net, partner, targets, rows):
    """Two trunks on neighbouring tracks where a net and its image cross the centre line, with mirrored anchors.

    The net lands on the lower trunk at -near and +far, its image on the upper one at +near and -far, so both
    trunks have one length and every anchor spans both tracks. Each place is tried by routing the pins to it.
    """
    aim = sum(router.point(node)[1] for node in targets) / len(targets)

    def free(y):
        return router.ys[0] < y < router.ys[-1] and not any(row.low - ROW_CLEARANCE < y < row.high + ROW_CLEARANCE
                                                                for row in rows)

    # in a channel between rows, with a free track on either side for the wires that come to the anchors
    levels = sorted((level for level, y in enumerate(router.ys)
                     if y % TRACK == 0 and all(free(y + step * TRACK) for step in (-1, 0, 1, 2))),
                    key=lambda level: abs(router.ys[level] - aim))
    offsets = [x for x in router.xs if x >= ANCHOR_OFFSET]
    tried = 0
    for low in levels:
        high = router.level[router.ys[low] + TRACK]
        for near in offsets:
            far = next((x for x in offsets if x >= near + 2 * ANCHOR_OFFSET), None)
            if far is None or tried >= CROSSING_TRIES:
                break
            wires = [(net, [(1, router.column[-near], low), (0, router.column[-near], low), (0, router.column[-near], high)]),
                     (net, [(1, router.column[far], low), (0, router.column[far], low), (0, router.column[far], high)]),
                     (net, [(1, router.column[x], low) for x in router.xs if -near <= x <= far]),
                     (partner, [(1, router.column[near], high), (0, router.column[near], high), (0, router.column[near], low)]),
                     (partner, [(1, router.column[-far], high), (0, router.column[-far], high), (0, router.column[-far], low)]),
                     (partner, [(1, router.column[x], high) for x in router.xs if -far <= x <= near])]
            if not all(router.legal(a, b, owner, None) for owner, path in wires for a, b in zip(path, path[1:])):
                continue
            for owner, path in wires:
                router.commit(owner, path, fixed=True)
            tried += 1
            try:
                # the trial routes are taken up again; they are routed in their turn
                router.route_pair(net, partner, targets)
                router.rip(net)
                router.rip(partner)
                return
            except Blocked:
                router.rip(net, planned=True)
                router.rip(partner, planned=True)
    raise LayoutError(f"no room for the crossing of {net} and {partner}")


# nets shared by the mirrored rows and the others

def shared_nets(plan):
    """Nets that are their own image and have pins in both the mirrored rows and the others."""
    shared = []
    for net, partner in sorted(plan.mirror_nets.items()):
        if net == partner and net not in SUPPLIES:
            serves = {row.symmetric for row in plan.rows for unit in row.units if net in unit.columns + [unit.gate]}
            if serves == {True, False}:
                shared.append(net)
    return shared


def spine_targets(plan, router):
    """A point on the centre line between the mirrored rows and the others for each shared net, so that its mirrored
    part reaches that far and only the rest is routed without its image."""
    mirrored_rows = [row for row in plan.rows if row.symmetric]
    other_rows = [row for row in plan.rows if not row.symmetric]
    if not mirrored_rows or not other_rows:
        return {}
    if max(row.high for row in other_rows) < min(row.low for row in mirrored_rows):
        low, high = max(row.high for row in other_rows), min(row.low for row in mirrored_rows)
    else:
        low, high = max(row.high for row in mirrored_rows), min(row.low for row in other_rows)
    levels = [level for level, y in enumerate(router.ys)
              if y % TRACK == 0 and low + ROW_CLEARANCE <= y <= high - ROW_CLEARANCE]
    levels.sort(key=lambda level: abs(router.ys[level] - (low + high) / 2))
    shared = shared_nets(plan)
    if len(shared) > len(levels):
        raise LayoutError(f"the gap between the mirrored rows and the others has {len(levels)} tracks for {len(shared)} nets")
    return {net: [(1, router.column[0], level)] for net, level in zip(shared, levels)}


def other_rows_fence(plan, router, spines):
    """Heights that the routes without an image keep to: from the spines' tracks to the end of the other rows."""
    if not spines:
        return None
    heights = [router.ys[node[2]] for targets in spines.values() for node in targets]
    others = [row for row in plan.rows if not row.symmetric]
    if min(row.low for row in others) < min(heights):
        return (plan.ring[1], max(heights))
    return (min(heights), plan.ring[3])


def label_ports(plan, router, canvas):
    """A label for every port on metal of its net: the supplies on their rings, the rest on their longest wire."""
    rings = {"vss": plan.ring, "vdd": plan.well}
    for port in topology.PORTS:
        if rings.get(port):
            left, _, right, top = rings[port]
            canvas.text("metal1", (left + right) // 2, top, port)
            continue
        wires = [(layer, box) for layer, box, net, _ in router.drawn if net == port and layer.startswith("metal")]
        if not wires:
            raise LayoutError(f"the port {port} has no wire to carry its label")
        layer, box = max(wires, key=lambda item: max(item[1][2] - item[1][0], item[1][3] - item[1][1]))
        canvas.text(layer, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2, port)
