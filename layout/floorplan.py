"""Rows of the comparator, mirrored about x = 0, and the rings around them."""

from dataclasses import dataclass, field

from layout.devices import ACTIV_SPACE, RING, NWELL_OVER_RING, LayoutError, Unit, check_finger, nm, snap
from wrasp import topology

# rows from top to bottom: device kind, the groups whose devices of that kind it holds, and the side of the gate contacts
ROWS = (
    ("nmos", ("output", "decision_nand"), "below"),
    ("nmos", ("latch_nmos", "reset"), "below"),
    ("pmos", ("latch_pmos", "latch_enable", "output", "decision_nand"), "below"),
    ("pmos", ("input_pair",), "above"),
    ("pmos", ("equaliser", "hold_switch", "eval_switch"), "below"),
    ("pmos", ("clock_inverter", "enable_delay", "enable_nand", "ready_buffer"), "above"),
    ("nmos", ("clock_inverter", "enable_delay", "enable_nand", "ready_buffer"), "above"),
)
COMMON_CENTROID = "input_pair"
INTERDIGITATED = ("latch_nmos", "latch_pmos")
SUPPLIES = ("vdd", "vss")
RAIL = {"nmos": "vss", "pmos": "vdd"}
TRACK = 420

# clearances (nm)
ROW_GAP = 3 * TRACK
PAD_REACH = 150
RING_INSIDE = 350
WELL_TO_NMOS = 350
SIDE = TRACK


@dataclass
class Row:
    kind: str
    groups: tuple
    gate_below: bool
    units: list = field(default_factory=list)
    symmetric: bool = True
    y: int = 0
    low: int = 0
    high: int = 0


@dataclass
class Plan:
    rows: list
    mirror_nets: dict
    centroid: dict
    well: tuple = None
    ring: tuple = None

    @property
    def units(self):
        return [unit for row in self.rows for unit in row.units]

    def unit(self, device):
        """The (first) unit of a device, by its instance name."""
        return next(unit for unit in self.units if unit.device and unit.device.name == device)


def mirror_map():
    """Partner devices and nets under the mirror about the centre line, from the matched pairs outwards, and the
    devices that go left of it: the first of each matched pair, and of the other pairs the one whose gate, or else
    drain, is on a net already on the left."""
    nets = {supply: supply for supply in SUPPLIES}
    partners = {}
    left = set()
    side = {}

    def orient(first, second):
        for terminal in ("gate", "drain", "source"):
            net = getattr(first, terminal)
            if side.get(net):
                return (first, second) if side[net] < 0 else (second, first)
        return first, second

    def settle(first, second):
        left.add(first.name)
        for device, where in ((first, -1), (second, 1)):
            if nets.get(device.drain) != device.drain:
                side.setdefault(device.drain, where)

    def terminals(device):
        return device.drain, device.gate, device.source

    def agrees(first, second):
        return all(nets.get(one, two) == two and nets.get(two, one) == one for one, two in zip(terminals(first), terminals(second)))

    def bind(first, second):
        if not agrees(first, second):
            raise LayoutError(f"{first.name} and {second.name} are a matched pair, but their nets do not mirror each other")
        for one, two in zip(terminals(first), terminals(second)):
            nets[one], nets[two] = two, one
        partners[first.name], partners[second.name] = second.name, first.name

    for first, second in topology.MATCHED_PAIRS:
        bind(topology.device(first), topology.device(second))
        settle(topology.device(first), topology.device(second))
    changed = True
    while changed:
        changed = False
        for device in topology.DEVICES:
            if device.name in partners:
                continue
            # a device across the centre line from itself swaps its drain and source
            if nets.get(device.drain) == device.source and nets.get(device.gate, device.gate) == device.gate:
                nets[device.gate] = device.gate
                partners[device.name] = device.name
                changed = True
                continue
            anchored = any(net in nets and nets[net] != net for net in terminals(device))
            if not anchored:
                continue
            for other in topology.DEVICES:
                if other.name in partners or other is device or other.size_key != device.size_key:
                    continue
                if agrees(device, other):
                    bind(device, other)
                    settle(*orient(device, other))
                    changed = True
                    break
    return nets, partners, left


def _sources_first(device, fingers):
    return [device.source if column % 2 == 0 else device.drain for column in range(fingers + 1)]


def _dummy(name, kind, finger, length, right=False):
    unit = Unit(name, kind, finger, length, 1, [RAIL[kind]] * 2, RAIL[kind])
    unit.pad_column = 1 if right else 0
    return unit


def _common_centroid(first, second, size, group):
    """A B B A, each device split in two, with a dummy at each end."""
    if size.ng % 2:
        raise LayoutError(f"{group}.ng = {size.ng}: the A B B A pattern splits each device in two, so ng must be even")
    check_finger(group, nm(size.w), size.ng)
    half = size.ng // 2
    finger, length = nm(size.w) // size.ng, nm(size.l)
    outer = _sources_first(first, half)
    # the middle unit has a source on its centre line, under its gate contact
    middle = [second.source if (column + half) % 2 == 0 else second.drain for column in range(2 * half + 1)]
    units = [
        _dummy(f"{group}_dummy_left", first.kind, finger, length),
        Unit(f"{first.name}_left", first.kind, finger, length, half, outer, first.gate, first),
        Unit(f"{second.name}_middle", second.kind, finger, length, 2 * half, middle, second.gate, second),
        Unit(f"{first.name}_right", first.kind, finger, length, half, outer[::-1], first.gate, first),
        _dummy(f"{group}_dummy_right", first.kind, finger, length, right=True),
    ]
    units[2].pad_column = half
    units[3].pad_column = half
    return units


def _interdigitated(first, second, size, group):
    """A B A B in units of two fingers (one finger when ng = 1), drains toward the centre, dummies at the ends."""
    if size.ng > 1 and size.ng % 2:
        raise LayoutError(f"{group}.ng = {size.ng}: the pair is interdigitated in units of two fingers, so ng must be 1 or even")
    check_finger(group, nm(size.w), size.ng)
    finger, length = nm(size.w) // size.ng, nm(size.l)
    step = 1 if size.ng == 1 else 2
    units = [_dummy(f"{group}_dummy_left", first.kind, finger, length)]
    for index in range(2 * size.ng // step):
        device = first if index % 2 == 0 else second
        columns = _sources_first(device, step)
        if device is second:
            columns = columns[::-1]
        unit = Unit(f"{device.name}_{index // 2}", device.kind, finger, length, step, columns, device.gate, device)
        unit.pad_column = 0 if device is first else step
        units.append(unit)
    units.append(_dummy(f"{group}_dummy_right", first.kind, finger, length, right=True))
    return units


def _single(device, size, side):
    """A whole device: drain toward the centre on either side, gate contact over the outer strip or on the centre line."""
    check_finger(device.size_key, nm(size.w), size.ng)
    columns = _sources_first(device, size.ng)
    if side == "right":
        columns = columns[::-1]
    unit = Unit(device.name, device.kind, nm(size.w) // size.ng, nm(size.l), size.ng, columns, device.gate, device)
    unit.pad_column = {"left": 0, "right": size.ng, "centre": None}[side]
    return unit


def build(sizes):
    """Units in rows, from the sizes by device name; nothing is placed yet."""
    nets, partners, lefts = mirror_map()
    placed = set()
    rows = []
    centroid = {}
    for kind, groups, gate_side in ROWS:
        row = Row(kind, groups, gate_side == "below")
        members = [device for device in topology.DEVICES if device.kind == kind and device.group in groups]
        row.symmetric = all(device.name in partners and topology.device(partners[device.name]) in members for device in members)
        if not row.symmetric:
            for device in sorted(members, key=lambda device: (groups.index(device.group), topology.DEVICES.index(device))):
                row.units.append(_single(device, sizes[device.name], "left"))
            placed.update(device.name for device in members)
        else:
            blocks, left, right = [], [], []
            for group in groups:
                for device in members:
                    if device.group != group or device.name in placed:
                        continue
                    partner = topology.device(partners[device.name])
                    placed.update((device.name, partner.name))
                    if partner.name in lefts:
                        device, partner = partner, device
                    if group == COMMON_CENTROID:
                        blocks.append(_common_centroid(device, partner, sizes[device.name], group))
                        centroid = {"first": device, "second": partner, "units": blocks[-1]}
                    elif partner is device:
                        blocks.append([_single(device, sizes[device.name], "centre")])
                    elif group in INTERDIGITATED:
                        blocks.append(_interdigitated(device, partner, sizes[device.name], group))
                    else:
                        left.insert(0, _single(device, sizes[device.name], "left"))
                        right.append(_single(partner, sizes[partner.name], "right"))
            if len(blocks) > 1:
                raise LayoutError(f"the row of {', '.join(groups)} has more than one block for its centre line")
            row.units = left + (blocks[0] if blocks else []) + right
        for unit in row.units:
            unit.gate_below = row.gate_below
        rows.append(row)
    missing = [device.name for device in topology.DEVICES if device.name not in placed]
    if missing:
        raise LayoutError(f"no row holds {', '.join(missing)}; give their groups a row in the floorplan")
    kinds = [row.kind for row in rows]
    if "pmos" in kinds and kinds[kinds.index("pmos"):len(kinds) - kinds[::-1].index("pmos")].count("nmos"):
        raise LayoutError("the pmos rows must follow one another, since they share one n-well")
    return Plan(rows, nets, centroid)


def place(plan, layout, gaps=None, spare=0):
    """x and y of every unit, the n-well ring around the pmos rows and the guard ring around everything.

    gaps adds space (nm) below a row, by its index from the top, and spare adds tracks to every gap and side.
    """
    gaps = gaps or {}
    row_gap = ROW_GAP + spare * TRACK
    side = SIDE + spare * TRACK
    for unit in plan.units:
        unit.prepare(layout)
    for row in plan.rows:
        total = sum(unit.width for unit in row.units) + ACTIV_SPACE * (len(row.units) - 1)
        x = -snap(total / 2)
        for unit in row.units:
            unit.x = x - unit.shape.activ[0]
            x += unit.width + ACTIV_SPACE

    # rows upwards from the bottom; a change of well adds the n-well ring and its clearances
    top = None
    for index in range(len(plan.rows) - 1, -1, -1):
        row = plan.rows[index]
        low = min(unit.extent()[0] for unit in row.units)
        high = max(unit.extent()[1] for unit in row.units)
        if top is None:
            base = -low
        else:
            gap = row_gap + gaps.get(index, 0)
            if plan.rows[index + 1].kind != row.kind:
                gap += RING_INSIDE + RING + NWELL_OVER_RING + WELL_TO_NMOS
            base = top + gap - low
        base = snap(base, 10)
        row.y, row.low, row.high = base, base + low, base + high
        for unit in row.units:
            unit.y = base
        top = row.high

    half = max(max(abs(unit.x + unit.shape.activ[0]), abs(unit.x + unit.shape.activ[2])) for unit in plan.units) + PAD_REACH
    pmos = [row for row in plan.rows if row.kind == "pmos"]
    if pmos:
        inside = RING_INSIDE + RING // 2
        plan.well = (-half - inside, min(row.low for row in pmos) - inside, half + inside, max(row.high for row in pmos) + inside)
    outer = half + RING_INSIDE + RING + NWELL_OVER_RING + WELL_TO_NMOS + side
    plan.ring = (-outer, min(row.low for row in plan.rows) - row_gap, outer, max(row.high for row in plan.rows) + row_gap)
    return plan
