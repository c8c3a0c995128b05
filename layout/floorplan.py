"""Rows of the comparator, mirrored about x = 0 in the core, with the clock and decision logic above them."""

from dataclasses import dataclass, field

from layout.devices import (ACTIV_SPACE, BAR_GAP, CONT, CONT_IN_POLY, GATE_PAD, M1_WIDTH, NWELL_OVER_RING, RING,
                            LayoutError, Unit, check_finger, nm, snap)
from wrasp import topology

SUPPLIES = ("vdd", "vss")
RAIL = {"nmos": "vss", "pmos": "vdd"}
UP, DOWN = 1, -1
# a strip wired both ways joins the channels above and below its row
BOTH = 2

# clearances (nm)
RING_INSIDE = 350
WELL_TO_NMOS = 350
PAD_REACH = 150
# a gate contact placed beside a device keeps this far from the strip next to it, so that both strips pass it
PAD_OFFSET = 460
# centre-to-centre reach within which two vertical Metal2 wires of different nets collide
REACH = 410

COMMON_CENTROID = "input_pair"


@dataclass
class Row:
    name: str
    kind: str
    units: list = field(default_factory=list)
    # where the strips of this row send their wires unless a unit says otherwise, and where its rail lies
    strips: int = DOWN
    rail: int = DOWN
    y: int = 0
    low: int = 0
    high: int = 0


@dataclass
class Link:
    """A vertical wire of the net of a reference pin through the rows between two channels, on Metal2 or Metal4."""
    unit: str
    column: object
    x: int
    channels: tuple
    layer: str = "metal2"


@dataclass
class Web:
    """The gates of the input pair, joined in poly beside the row. In the left half the bars of one device lie above
    the row and those of the other below it, and the other way round in the right half. The first device runs from
    its upper left bar through the middle of the row to its lower right bar in poly; the second is bridged over it in
    Metal1 from a contact on its lower left bar to one on its upper right bar. Contacts of the first device at the
    mirror images of these carry its label."""
    units: list
    labels: dict = field(default_factory=dict)

    def lower(self):
        """y of the middle of the lower bars, where the units stand now."""
        return min(sum(unit.bar_span()) // 2 for unit in self.units if unit.gate_below)

    def draw(self, canvas):
        def group(below, side):
            return [unit for unit in self.units if unit.gate_below == below and (2 * unit.x + unit.width) * side > 0]

        upper_left, upper_right = group(False, -1), group(False, 1)
        lower_left, lower_right = group(True, -1), group(True, 1)
        groups = (upper_left, upper_right, lower_left, lower_right)
        crossing = {unit.gate for unit in upper_left + lower_right}
        bridged = {unit.gate for unit in upper_right + lower_left}
        if not all(groups) or len(crossing) != 1 or len(bridged) != 1:
            raise LayoutError("the gates of the input pair do not alternate above and below the row in its two halves")
        spans = ({unit.bar_span() for unit in upper_left + upper_right},
                 {unit.bar_span() for unit in lower_left + lower_right})
        if any(len(span) != 1 for span in spans):
            raise LayoutError("the gate bars of the input pair do not line up")
        (top, ), (bottom, ) = spans
        upper, lower = (top[0] + top[1]) // 2, (bottom[0] + bottom[1]) // 2

        def reach(units, end):
            edges = [unit.x + edge for unit in units for edge in unit.bar_extent()]
            return min(edges) if end < 0 else max(edges)

        half = WEB_POLY // 2
        pad = CONT // 2 + CONT_IN_POLY
        contact = half + POLY_SPACE + pad
        # the crossing device: its upper left bar, down the middle, its lower right bar
        canvas.box("poly", reach(upper_left, -1), top[0], half, top[1])
        canvas.box("poly", -half, bottom[0], half, top[1])
        canvas.box("poly", -half, bottom[0], reach(lower_right, 1), bottom[1])
        # the bridged device: its lower left bar and upper right bar reach out to a contact each, joined in Metal1
        canvas.box("poly", reach(lower_left, -1), bottom[0], -contact + pad, bottom[1])
        canvas.box("poly", contact - pad, top[0], reach(upper_right, 1), top[1])
        half_m1 = M1_WIDTH // 2
        canvas.box("metal1", -contact, lower - half_m1, half_m1, lower + half_m1)
        canvas.box("metal1", -half_m1, lower - half_m1, half_m1, upper + half_m1)
        canvas.box("metal1", -half_m1, upper - half_m1, contact, upper + half_m1)
        for x, y in ((-contact, lower), (contact, upper), (contact, lower), (-contact, upper)):
            canvas.square("poly", x, y, 2 * pad)
            canvas.square("cont", x, y, CONT)
            canvas.centred("metal1", x, y, *GATE_PAD)
        self.labels = {crossing.pop(): (-contact, upper), bridged.pop(): (0, (lower + upper) // 2)}


@dataclass
class Plan:
    rows: list
    mirror_nets: dict
    centroid: dict
    web: Web = None
    links: list = field(default_factory=list)
    well: tuple = None
    ring: tuple = None
    channels: object = None

    @property
    def units(self):
        return [unit for row in self.rows for unit in row.units]

    def unit(self, device):
        """The (first) unit of a device, by its instance name."""
        return next(unit for unit in self.units if unit.device and unit.device.name == device)

    def named(self, name):
        return next(unit for unit in self.units if unit.name == name)

    def pmos_rows(self):
        return [index for index, row in enumerate(self.rows) if row.kind == "pmos"]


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


# units

def _sources_first(device, fingers):
    return [device.source if column % 2 == 0 else device.drain for column in range(fingers + 1)]


def _dummy(name, kind, finger, length, right=False):
    unit = Unit(name, kind, finger, length, 1, [RAIL[kind]] * 2, RAIL[kind])
    unit.pad_column = 1 if right else 0
    return unit


def _common_centroid(first, second, size, group):
    """The left half of A B B A B A A B in quarters of each device, outermost first: a dummy, a quarter of the first
    device, half of the second and another quarter of the first. The right half is its mirror image with the devices
    exchanged, so the row is a common centroid whose two drains are wired alike."""
    if size.ng % 4:
        raise LayoutError(f"{group}.ng = {size.ng}: the A B B A B A A B pattern splits each device in quarters, "
                          "so ng must be a multiple of 4")
    check_finger(group, nm(size.w), size.ng)
    quarter = size.ng // 4
    finger, length = nm(size.w) // size.ng, nm(size.l)
    units = [_dummy(f"{group}_dummy_left", first.kind, finger, length)]
    for index, (device, fingers, flip) in enumerate(zip((first, second, first), (quarter, 2 * quarter, quarter),
                                                        CENTROID_FLIPS)):
        columns = _sources_first(device, fingers)
        units.append(Unit(f"{device.name}_{index}", device.kind, finger, length, fingers,
                          columns[::-1] if flip else columns, device.gate, device))
    return units


# which of the left units of the input pair stand drain first, outermost first; the inner quarter does, which keeps
# its latch node away from the web in the middle of the row
CENTROID_FLIPS = (False, False, True)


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


def _single(device, size, flip=False):
    """A whole device, source on the left and drain on the right (the other way round with flip)."""
    check_finger(device.size_key, nm(size.w), size.ng)
    columns = _sources_first(device, size.ng)
    if flip:
        columns = columns[::-1]
    return Unit(device.name, device.kind, nm(size.w) // size.ng, nm(size.l), size.ng, columns, device.gate, device)


def _image(unit, partner=None):
    """The unit across the centre line: its partner device (or a dummy), columns and contacts the other way round."""
    if unit.dummy:
        name = unit.name.replace("_left", "_right") if "_left" in unit.name else unit.name + "_image"
        image = Unit(name, unit.kind, unit.finger, unit.length, unit.fingers, list(unit.columns), unit.gate)
    else:
        nets = {getattr(unit.device, terminal): getattr(partner, terminal) for terminal in ("drain", "gate", "source")}
        image = Unit(partner.name if unit.name == unit.device.name else unit.name.replace(unit.device.name, partner.name),
                     unit.kind, unit.finger, unit.length, unit.fingers, [nets[net] for net in unit.columns[::-1]],
                     partner.gate, partner)
    image.cell, image.shape = unit.cell, unit.shape
    image.gate_below = unit.gate_below
    image.bar_gap = unit.bar_gap
    image.bar_height = unit.bar_height
    width = unit.width
    image.pads = [width - pad for pad in unit.pad_xs()]
    last = len(unit.columns) - 1
    image.directions = {("tie" if key == "tie" else last - key): value for key, value in unit.directions.items()}
    image.x = -unit.x - width
    return image


# gate contacts

def pad_over(unit, column):
    unit.pads = [unit.shape.columns[column]]


def pad_middle(unit):
    left, right = unit.shape.fingers[0][0], unit.shape.fingers[-1][1]
    unit.pads = [snap((left + right) // 2)]


def pad_beside(unit, side):
    """A contact beside the device, so that every strip can pass its bar; side -1 is the left."""
    columns = unit.shape.columns
    unit.pads = [columns[0] - PAD_OFFSET] if side < 0 else [columns[-1] + PAD_OFFSET]


# rows

def _outward(row, units, inner, partners):
    """Units of the left half from the centre line outward, the first with its inner edge at -inner, and their images."""
    x = -inner
    images = []
    for unit in units:
        x -= getattr(unit, "gap", 0) if unit is not units[0] else 0
        unit.x = x - unit.width
        x = unit.x
        partner = None if unit.dummy else topology.device(partners[unit.device.name])
        images.append(_image(unit, partner))
    row.units.extend(units[::-1] + images)
    return units


def _prepare(layout, *units):
    for unit in units:
        unit.prepare(layout)
    return units


# logic columns, left to right: an nmos above a pmos with one gate
LOGIC = (
    ("M39", "M38"), ("M41", "M40"),
    ("M37", "M35"), ("M36", "M34"), ("M32", "M30"), ("M33", "M31"),
    ("M25", "M22"), ("M24", "M23"),
    ("M17", "M16"), ("M19", "M18"), ("M21", "M20"),
)


def build(sizes, layout):
    """Units in rows, with their bars, contacts and wire directions, placed across; the heights come later."""
    nets, partners, lefts = mirror_map()
    rows = []

    def unit_of(name, flip=False):
        unit = _single(topology.device(name), sizes[name], flip)
        unit.prepare(layout)
        return unit

    # logic: an nmos row under the top of the guard ring, its pmos row inside the top of the n-well
    logic_n = Row("logic_n", "nmos", strips=DOWN, rail=UP)
    logic_p = Row("logic_p", "pmos", strips=UP, rail=DOWN)
    pairs = []
    for nmos_name, pmos_name in LOGIC:
        nmos, pmos = unit_of(nmos_name), unit_of(pmos_name)
        nmos.gate_below = True
        _logic_nmos(nmos)
        pad_over(pmos, pmos.columns.index(pmos.device.source))
        pmos.directions = {pmos.columns.index(pmos.device.source): DOWN}
        pairs.append((nmos, pmos))
    _logic_columns(logic_n, logic_p, pairs)
    rows += [logic_n, logic_p]

    # switches: gates up toward the logic, strips down to the input pair
    switches = Row("switches", "pmos", strips=DOWN, rail=DOWN)
    equaliser = unit_of("M13")
    equaliser.columns = [topology.device("M13").drain, topology.device("M13").source]
    pad_middle(equaliser)
    equaliser.x = -equaliser.width // 2
    hold, evaluation = unit_of("M9"), unit_of("M14", flip=True)
    for unit in (hold, evaluation):
        unit.pad_column = None
        pad_over(unit, len(unit.columns) // 2)
    hold.gap = 0
    evaluation.gap = ACTIV_SPACE
    _outward(switches, [hold, evaluation], equaliser.width // 2 + ACTIV_SPACE, partners)
    switches.units.insert(len(switches.units) // 2, equaliser)
    rows.append(switches)

    # input pair: sources up, drains down, gates joined in poly beside the row
    pair = Row("pair", "pmos", strips=DOWN, rail=DOWN)
    first, second = topology.device("M3"), topology.device("M4")
    if first.name not in lefts:
        first, second = second, first
    block = list(_prepare(layout, *_common_centroid(first, second, sizes[first.name], COMMON_CENTROID)))
    for unit in block:
        unit.gap = ACTIV_SPACE
        if unit.dummy:
            unit.directions = {"tie": DOWN}
            continue
        unit.pads = []
        unit.gate_below = unit.device is second
        # a bar of the web passes the fingers of the units whose bars lie on the other side
        unit.bar_gap = BAR_GAP + POLY_SPACE
        unit.bar_height = WEB_POLY
        unit.directions = {column: UP for column, net in enumerate(unit.columns) if net == unit.device.source}
    # the middle of the row leaves room for the web and keeps the pSD of the two halves apart; the innermost strips
    # keep a reach from the equaliser's, on whose lines the jogs of a twist near the centre line run
    inner = block[-1]
    strip = max(abs(equaliser.column_x(column)) for column in range(len(equaliser.columns)))
    centre = max(PSD_APART // 2, strip + REACH - (inner.shape.activ[2] - inner.shape.columns[-1]))
    _outward(pair, block[::-1], centre, partners)
    rows.append(pair)
    centroid = {"first": first, "second": second, "units": pair.units}
    web = Web([unit for unit in pair.units if not unit.dummy])

    # latch pmos with the latch enable and the output pmos beside it
    latch_p = Row("latch_p", "pmos", strips=DOWN, rail=DOWN)
    block = list(_prepare(layout, *_interdigitated(topology.device("M5"), topology.device("M6"), sizes["M5"],
                                                    "latch_pmos")))
    inner, dummy = block[1], block[0]
    for unit in (inner, dummy):
        unit.gate_below = True
    if LATCH["pmos_drain_out"]:
        inner.columns = inner.columns[::-1]
    pad_over(inner, len(inner.columns) - 1 if LATCH["pmos_drain_out"] else 0)
    # the latch node passes through its pmos drain, from the input pair's drains above to the nmos below
    inner.directions = {inner.columns.index(inner.device.drain): BOTH}
    enable, output = unit_of("M11", LATCH["enable_flip"]), unit_of("M26", LATCH["output_p_flip"])
    enable.gate_below = True
    pad_over(enable, enable.columns.index(enable.device.drain))
    _contact(output, LATCH["output_p_contact"])
    enable.gap, output.gap = LATCH["enable_gap"], LATCH["output_p_gap"]
    dummy.gap = ACTIV_SPACE
    outward = [enable, output] if LATCH["enable_first"] else [output, enable]
    _outward(latch_p, [inner, dummy] + outward, LATCH["pmos_centre"] // 2, partners)
    rows.append(latch_p)

    # latch nmos with the reset and the output nmos beside it
    latch_n = Row("latch_n", "nmos", strips=UP, rail=DOWN)
    block = list(_prepare(layout, *_interdigitated(topology.device("M1"), topology.device("M2"), sizes["M1"],
                                                    "latch_nmos")))
    inner, dummy = block[1], block[0]
    dummy.gate_below = True
    pad_over(inner, len(inner.columns) - 1 if LATCH["nmos_contact_in"] else 0)
    reset, output = unit_of("M7", LATCH["reset_flip"]), unit_of("M27", LATCH["output_n_flip"])
    _contact(reset, LATCH["reset_contact"])
    _contact(output, LATCH["output_n_contact"])
    dummy.gap = ACTIV_SPACE
    reset.gap, output.gap = LATCH["reset_gap"], LATCH["output_n_gap"]
    outward = [reset, output] if LATCH["reset_first"] else [output, reset]
    _outward(latch_n, [inner, dummy] + outward, LATCH["nmos_centre"] // 2, partners)
    _top_align(latch_n)
    rows.append(latch_n)

    for row in rows:
        _settle(row)
    plan = Plan(rows, nets, centroid, web)
    placed = {unit.device.name for unit in plan.units if unit.device}
    missing = [item.name for item in topology.DEVICES if item.name not in placed]
    if missing:
        raise LayoutError(f"no row holds {', '.join(missing)}; give them a place in the floorplan")
    plan.links = links(plan)
    return plan


# the latch rows: which way the strips of each device face, where its gate contact goes and how far it stands from
# the unit before it; the gaps between two pmos keep their pSD merged or apart
LATCH = {
    "pmos_drain_out": True, "pmos_centre": 210,
    "enable_first": True, "enable_flip": False, "enable_gap": 210,
    "output_p_flip": False, "output_p_contact": "down outer", "output_p_gap": 670,
    "nmos_contact_in": True, "nmos_centre": 210,
    "reset_first": False, "reset_flip": False, "reset_contact": "down drain", "reset_gap": 630,
    "output_n_flip": False, "output_n_contact": "up outer", "output_n_gap": 630,
}


def _contact(unit, where):
    """Bar up or down, and the gate contact over a strip or beside the device (inner is toward the centre line)."""
    side, _, place = where.partition(" ")
    unit.gate_below = side == "down"
    device = unit.device
    if place in ("", "middle"):
        pad_middle(unit)
    elif place == "drain":
        pad_over(unit, unit.columns.index(device.drain))
    elif place == "source":
        pad_over(unit, unit.columns.index(device.source))
    else:
        pad_beside(unit, 1 if place == "inner" else -1)


def _top_align(row):
    """Units with their bar up stand with the top of their Activ level with the tallest, so that a bar reaching
    over a neighbour passes above its Activ."""
    tallest = max(unit.shape.activ[3] for unit in row.units)
    for unit in row.units:
        unit.lift = 0 if unit.gate_below else tallest - unit.shape.activ[3]


def _logic_nmos(unit):
    """An nmos of the logic: a source on the rail goes up past nothing, the drain down past the bar; in a stack
    the node between the two devices goes up."""
    device = unit.device
    source = unit.columns.index(device.source)
    drain = unit.columns.index(device.drain)
    if device.drain in (other.source for other in topology.DEVICES if other.kind == "nmos" and other is not device):
        # the lower device of a stack: both strips go up, the contact sits between them
        pad_middle(unit)
        unit.directions = {source: UP, drain: UP}
    else:
        pad_over(unit, source)
        unit.directions = {source: UP, drain: DOWN}


def _logic_columns(upper, lower, pairs):
    """Columns left to right, each nmos above its pmos with their gate contacts on one line."""
    x = 0
    right = {"n": None, "p": None}
    for nmos, pmos in pairs:
        # gate contacts aligned: origin of the nmos from that of the pmos
        shift = pmos.pad_xs()[0] - nmos.pad_xs()[0]
        candidates = [x]
        if right["n"] is not None:
            candidates.append(right["n"] + ACTIV_SPACE - shift - nmos.shape.activ[0])
            candidates.append(_bar_clear(upper.units[-1], nmos, shift))
        if right["p"] is not None:
            candidates.append(right["p"] + ACTIV_SPACE - pmos.shape.activ[0])
            candidates.append(_bar_clear(lower.units[-1], pmos, 0))
        origin = max(candidates)
        if right["p"] is not None:
            # pSD of two pmos either merges or keeps its spacing
            space = origin + pmos.shape.activ[0] - right["p"]
            if PSD_MERGE < space < PSD_APART:
                origin += PSD_APART - space
        pmos.x = origin
        nmos.x = origin + shift
        right["n"] = nmos.x + nmos.shape.activ[2]
        right["p"] = pmos.x + pmos.shape.activ[2]
        upper.units.append(nmos)
        lower.units.append(pmos)
    # centre the block
    left = min(min(unit.x + unit.shape.activ[0] for unit in row.units) for row in (upper, lower))
    offset = -snap((left + max(right.values())) / 2)
    for unit in upper.units + lower.units:
        unit.x += offset


def _bar_clear(before, unit, shift):
    """Lowest origin (of the pmos of the column) at which the unit's bar and contacts clear those of the unit before."""
    bar = before.bar_extent()
    own = unit.bar_extent()
    metal = max(before.pad_xs()) + REACH - min(unit.pad_xs() + list(unit.shape.columns))
    return max(before.x + bar[1] + POLY_SPACE - own[0], before.x + metal) - shift


POLY_SPACE = 180
# width of the poly of the web: the bars of the input pair and the line through the middle of its row
WEB_POLY = 200
# Activ spacing of two pmos under which their pSD overlaps, and from which it keeps pSD.b
PSD_MERGE = 360
PSD_APART = 670


def _settle(row):
    """Direction of every strip: as the unit says, a rail toward its ring, the rest as the row says; a strip under a
    gate contact must leave away from the bar."""
    for unit in row.units:
        if unit.dummy:
            unit.directions.setdefault("tie", row.rail)
            continue
        away = -unit.bar_direction()
        for column, net in enumerate(unit.columns):
            x = unit.shape.columns[column]
            blocked = any(abs(x - pad) < REACH for pad in unit.pad_xs())
            wanted = unit.directions.get(column)
            if wanted is None:
                wanted = row.rail if net in SUPPLIES else row.strips
                if blocked:
                    wanted = away
            if blocked and wanted not in (away,):
                raise LayoutError(f"{unit.name}: the strip of {net} cannot pass its gate contact")
            unit.directions[column] = wanted


def links(plan):
    """Wires that join a net's parts in two channels: Metal2 over a dummy of the latch pmos for the latch nodes,
    Metal4 from the logic down for the clocks and the outputs."""
    rows = {row.name: index for index, row in enumerate(plan.rows)}
    found = []
    # each latch node also reaches the far half of its channel below, over the dummy of the latch pmos there
    for unit in plan.rows[rows["latch_p"]].units:
        if unit.dummy:
            inner = 1 if unit.x < 0 else 0
            found.append(Link("M6" if unit.x < 0 else "M5", "drain", unit.column_x(inner),
                              (rows["pair"] + 1, rows["latch_p"] + 1)))
    logic = rows["logic_n"] + 1
    below = rows["latch_p"] + 1
    switches = rows["switches"]
    reset = len(plan.rows) if plan.unit("M7").gate_below else below
    # the clock comes down the centre line past the switches to the reset; the inverted clock beside it
    found.append(Link("M7", "gate", 0, (logic, reset), "metal4"))
    found.append(Link("M13", "gate", REACH, (logic, switches), "metal4"))
    for device, terminal, channel in (("M11", "gate", below), ("M12", "gate", below), ("M26", "drain", below),
                                      ("M28", "drain", below), ("M9", "gate", switches), ("M10", "gate", switches)):
        unit = plan.unit(device)
        x = unit.gate_pin()[0] if terminal == "gate" else unit.column_x(unit.columns.index(getattr(unit.device, terminal)))
        found.append(Link(device, terminal, x, (logic, channel), "metal4"))
    return _spread(found)


def _spread(links):
    """Metal4 links that would come too near one another move apart, a link and its image alike."""
    metal4 = sorted((link for link in links if link.layer == "metal4"), key=lambda link: (abs(link.x), link.x))
    placed = []
    done = set()
    for link in metal4:
        if id(link) in done:
            continue
        image = next((other for other in metal4 if other is not link and other.x == -link.x and link.x
                      and other.channels == link.channels and id(other) not in done), None)
        group = [link] + ([image] if image else [])
        sign = 1 if link.x >= 0 else -1
        for step in range(0, 3000, 10):
            for offset in (step, -step):
                xs = [item.x + (offset if item.x * sign >= 0 else -offset) for item in group]
                if all(abs(x - other.x) >= REACH or not _overlaps(item.channels, other.channels)
                       for x, item in zip(xs, group) for other in placed) and (len(xs) < 2 or abs(xs[0] - xs[1]) >= REACH):
                    break
            else:
                continue
            break
        for x, item in zip(xs, group):
            item.x = x
            placed.append(item)
            done.add(id(item))
    return links


def _overlaps(first, second):
    return min(first) < max(second) and min(second) < max(first)


def well_half(plan):
    """Half the width of the n-well ring's centre line: every unit with its bar, plus a margin."""
    half = max(max(abs(unit.x + unit.shape.activ[0]), abs(unit.x + unit.shape.activ[2]),
                   abs(unit.x + unit.bar_extent()[0]), abs(unit.x + unit.bar_extent()[1]))
               for unit in plan.units) + PAD_REACH
    return half + RING_INSIDE + RING // 2


def place(plan, channels, spare=0):
    """Heights of the rows from what their channels need, then the n-well ring around the pmos rows and the guard
    ring around everything; spare adds room to every channel."""
    rows = plan.rows
    rows[-1].y = 0
    for index in range(len(rows) - 2, -1, -1):
        rows[index].y = snap(rows[index + 1].y + channels.gap(index + 1) + spare, 10)
    for index, row in enumerate(rows):
        low, high = channels.extent[index][:2]
        row.low, row.high = row.y + low, row.y + high
        for unit in row.units:
            unit.y = row.y + unit.lift
    pmos = [row for row in rows if row.kind == "pmos"]
    half = channels.well_half
    inside = RING_INSIDE + RING // 2
    plan.well = (-half, min(row.low for row in pmos) - inside, half, max(row.high for row in pmos) + inside)
    outer = half + RING // 2 + NWELL_OVER_RING + WELL_TO_NMOS + RING // 2 + GUARD_SIDE
    plan.ring = (-outer, channels.bottom_ring() - spare, outer, channels.top_ring() + spare)
    plan.channels = channels
    return plan


GUARD_SIDE = 200
