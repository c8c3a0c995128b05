"""Transistors drawn from the kit's SG13_dev PCells, with their gate contacts, pins and dummies, and the rings."""

from dataclasses import dataclass

import pya

# GDS layers of SG13G2 (number, datatype)
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
}
LABEL_PURPOSE = 25
LIBRARY = "SG13_dev"

# design rules (nm)
CONT = 160
CONT_SPACE = 180
CONT_IN_POLY = 70
VIA = 190
VIA_END = 50
WIRE = 200
WIRE_SPACE = 210
WIRE_AREA = 144_000
ACTIV_SPACE = 210
M1_WIDTH = 160

# gate contact bar beside the channel: its Metal1 pad clears the strips by M1.b and holds 0.09 um2 (M1.d)
BAR_GAP = 180
BAR_HEIGHT = 300
GATE_PAD = (320, 290)
# Metal1 under the Via1 of a strip: wide enough for V1.c, long enough for M1.d on its own
STRIP_PAD = (210, 440)
VIA_PAD = (WIRE, VIA + 2 * VIA_END)

# the PCell draws a source or drain strip without contacts for these finger widths
SAFE_FINGER = 300
FINGER_STEP = 10

# rings: Activ and Metal1 width, and the enclosures that the deck asks for
RING = 300
PSD_OVER_RING = 100
NWELL_OVER_RING = 240


def nm(microns):
    return int(round(microns * 1000))


def snap(value, step=5):
    return int(round(value / step)) * step


def microns_text(value_nm):
    return f"{value_nm / 1000:.4g}u"


class LayoutError(Exception):
    pass


@dataclass
class Pin:
    """A Via1 landing of a unit; column is None on the gate, and direction says which way (+1 up) its wire leaves."""
    net: str
    x: int
    y: int
    terminal: str
    unit: object = None
    column: int = None
    direction: int = 0


class Canvas:
    """The top cell and its layers, drawn in nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.scale = round(0.001 / layout.dbu)
        self._indexes = {}

    def index(self, name, purpose=None):
        number, datatype = LAYERS[name]
        key = (number, datatype if purpose is None else purpose)
        if key not in self._indexes:
            self._indexes[key] = self.layout.layer(*key)
        return self._indexes[key]

    def box(self, name, x1, y1, x2, y2):
        box = pya.Box(min(x1, x2) * self.scale, min(y1, y2) * self.scale, max(x1, x2) * self.scale, max(y1, y2) * self.scale)
        self.cell.shapes(self.index(name)).insert(box)

    def square(self, name, x, y, size):
        half = size // 2
        self.box(name, x - half, y - half, x + half, y + half)

    def centred(self, name, x, y, width, height):
        self.box(name, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def text(self, name, x, y, string, purpose=LABEL_PURPOSE):
        self.cell.shapes(self.index(name, purpose)).insert(pya.Text(string, pya.Trans(x * self.scale, y * self.scale)))


@dataclass
class Shape:
    """What the PCell drew, in its own nm: strip x centres and y span, finger x spans and y span, Activ box."""
    columns: list
    strip: tuple
    fingers: list
    finger_span: tuple
    activ: tuple


_shapes = {}


def pcell(layout, kind, width_nm, length_nm, fingers):
    """The PCell variant of one unit and what it drew."""
    key = (id(layout), kind, width_nm, length_nm, fingers)
    if key not in _shapes:
        cell = layout.create_cell(kind, LIBRARY, {"w": microns_text(width_nm * fingers), "l": microns_text(length_nm),
                                                  "ng": str(fingers)})
        if cell is None:
            raise LayoutError(f"the library {LIBRARY} has no PCell {kind}; is KLAYOUT_PATH set to the kit's klayout folder?")

        def boxes(name):
            found = []
            for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
                box = shape.bbox()
                found.append((box.left * layout.dbu * 1000, box.bottom * layout.dbu * 1000,
                              box.right * layout.dbu * 1000, box.top * layout.dbu * 1000))
            return sorted({tuple(int(round(value)) for value in box) for box in found})

        strips = boxes("metal1")
        polys = boxes("poly")
        contacts = boxes("cont")
        columns = [(left + right) // 2 for left, _, right, _ in strips]
        if len(columns) != fingers + 1 or len(polys) != fingers:
            raise LayoutError(f"the {kind} PCell drew {len(columns)} strips and {len(polys)} gates for {fingers} fingers")
        for left, _, right, _ in strips:
            if not any(left <= (cl + cr) // 2 <= right for cl, _, cr, _ in contacts):
                raise LayoutError(f"the {kind} PCell drew a strip without contacts for a finger of {width_nm / 1000:g} um")
        activ = boxes("activ")
        _shapes[key] = (cell, Shape(
            columns=columns,
            strip=(min(box[1] for box in strips), max(box[3] for box in strips)),
            fingers=[(left, right) for left, _, right, _ in polys],
            finger_span=(min(box[1] for box in polys), max(box[3] for box in polys)),
            activ=(min(box[0] for box in activ), min(box[1] for box in activ),
                   max(box[2] for box in activ), max(box[3] for box in activ)),
        ))
    return _shapes[key]


def check_finger(group, width_nm, fingers):
    """Refuse the finger widths for which the PCell draws a broken device."""
    finger = width_nm / fingers
    if finger != int(finger) or finger % 5:
        raise LayoutError(f"{group}: w = {width_nm / 1000:g} um over ng = {fingers} gives a finger off the 5 nm grid")
    if finger < SAFE_FINGER and finger % FINGER_STEP:
        raise LayoutError(f"{group}: a finger of {finger / 1000:g} um (w = {width_nm / 1000:g} um, ng = {fingers}) is under "
                          f"{SAFE_FINGER / 1000:g} um and no multiple of {FINGER_STEP} nm, where the kit's PCell draws "
                          "its strips without contacts")


class Unit:
    """One PCell instance: a device, a part of a split device, or a dummy tied to its rail.

    columns holds the net of each source or drain strip from left to right, and gate the net of every finger.
    """

    def __init__(self, name, kind, finger, length, fingers, columns, gate, device=None):
        if len(columns) != fingers + 1:
            raise LayoutError(f"{name}: {fingers} fingers need {fingers + 1} strips, not {len(columns)}")
        self.name = name
        self.kind = kind
        self.finger = finger
        self.length = length
        self.fingers = fingers
        self.columns = list(columns)
        self.gate = gate
        self.device = device
        self.dummy = device is None
        self.pad_column = 0
        # gate contacts at these x (nm from the origin), when set; otherwise over pad_column. An empty list leaves
        # the bar without contacts, where the gates are joined to others in poly
        self.pads = None
        self.gate_below = False
        # gate bar: its distance from the strips and its height
        self.bar_gap = BAR_GAP
        self.bar_height = BAR_HEIGHT
        # wire direction of each strip (+1 up, -1 down), where the floorplan fixes it
        self.directions = {}
        self.x = 0
        self.y = 0
        # height of the origin above the row's, where a row lines up the tops of some units
        self.lift = 0
        self.shape = None
        self.cell = None
        self.pins = []

    def prepare(self, layout):
        try:
            self.cell, self.shape = pcell(layout, self.kind, self.finger, self.length, self.fingers)
        except LayoutError as error:
            raise LayoutError(f"{self.device.size_key if self.device else self.name}: {error}") from None
        return self

    @property
    def width(self):
        return self.shape.activ[2] - self.shape.activ[0]

    def extent(self):
        """Lowest and highest y that the unit draws, relative to its origin, pads and gate bar included."""
        low, high = self.shape.strip[0], self.shape.strip[1]
        low = min(low, self.shape.activ[1], self.shape.finger_span[0])
        high = max(high, self.shape.activ[3], self.shape.finger_span[1])
        bar = self._bar_span()
        low, high = min(low, bar[0]), max(high, bar[1])
        for column in range(len(self.columns)):
            pad = self._strip_pad(column)
            low, high = min(low, pad[0]), max(high, pad[1])
        return low, high

    def column_x(self, column):
        return self.x + self.shape.columns[column]

    def _bar_span(self):
        if self.gate_below:
            top = min(self.shape.strip[0], self.shape.activ[1]) - self.bar_gap
            return top - self.bar_height, top
        bottom = max(self.shape.strip[1], self.shape.activ[3]) + self.bar_gap
        return bottom, bottom + self.bar_height

    def _strip_pad(self, column):
        """y span of the Metal1 landing on a strip, relative to the origin."""
        low, high = self.shape.strip
        length = STRIP_PAD[1]
        if high - low < length:
            # a short strip: the landing reaches out on the side away from the gate bar
            return (high - length, high) if not self.gate_below else (low, low + length)
        bottom = (low + high) // 2 - length // 2
        return bottom, bottom + length

    def pin_y(self, column):
        low, high = self._strip_pad(column)
        return self.y + snap((low + high) // 2)

    def pad_xs(self):
        """x of every gate contact, relative to the origin."""
        return list(self.pads) if self.pads is not None else [self._pad_x()]

    def _pad_x(self):
        """x of the gate contact: over a strip, or over the middle of the unit when pad_column is None."""
        if self.pad_column is not None:
            return self.shape.columns[self.pad_column]
        if self.fingers % 2:
            left, right = self.shape.fingers[self.fingers // 2]
            return (left + right) // 2
        return self.shape.columns[self.fingers // 2]

    def gate_pin(self):
        return self.gate_pins()[0]

    def gate_pins(self):
        bar = self._bar_span()
        return [(self.x + pad, self.y + (bar[0] + bar[1]) // 2) for pad in self.pad_xs()]

    def bar_direction(self):
        return -1 if self.gate_below else 1

    def draw(self, canvas):
        canvas.cell.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(self.x * canvas.scale, self.y * canvas.scale)))
        self._draw_gate(canvas)
        self.pins = []
        if self.dummy:
            self._draw_tie(canvas)
        else:
            for column in range(len(self.columns)):
                x = self.column_x(column)
                low, high = self._strip_pad(column)
                canvas.box("metal1", x - STRIP_PAD[0] // 2, self.y + low, x + STRIP_PAD[0] // 2, self.y + high)
        self.pins = self.pin_list()
        for pin in self.pins:
            self._landing(canvas, pin.x, pin.y)
        return self.pins

    def pin_list(self):
        """The unit's pins where it stands now: strips, then gate contacts; a dummy has one tie on its gate contact."""
        pins = []
        if self.dummy:
            x, y = self.gate_pin()
            return [Pin(self.gate, x, y, "tie", self, None, self.directions.get("tie", 0))]
        for column, net in enumerate(self.columns):
            terminal = {self.device.drain: "drain", self.device.source: "source"}.get(net, net)
            pins.append(Pin(net, self.column_x(column), self.pin_y(column), terminal, self, column,
                            self.directions.get(column, 0)))
        for x, y in self.gate_pins():
            pins.append(Pin(self.gate, x, y, "gate", self, None, self.bar_direction()))
        return pins

    def _landing(self, canvas, x, y):
        canvas.square("via1", x, y, VIA)
        canvas.centred("metal2", x, y, *VIA_PAD)

    def _draw_gate(self, canvas):
        bar_low, bar_high = self._bar_span()
        left, right = self.bar_extent()
        canvas.box("poly", self.x + left, self.y + bar_low, self.x + right, self.y + bar_high)
        span = self.shape.finger_span
        for finger in self.shape.fingers:
            # narrow fingers stop short of the bar, so they are carried on to it
            if self.gate_below and span[0] > bar_high:
                canvas.box("poly", self.x + finger[0], self.y + bar_high, self.x + finger[1], self.y + span[0])
            if not self.gate_below and span[1] < bar_low:
                canvas.box("poly", self.x + finger[0], self.y + span[1], self.x + finger[1], self.y + bar_low)
        for x, y in self.gate_pins():
            canvas.square("cont", x, y, CONT)
            canvas.centred("metal1", x, y, *GATE_PAD)

    def bar_extent(self):
        """x span of the poly bar, relative to the origin."""
        edges = [edge for finger in self.shape.fingers for edge in finger]
        for pad in self.pad_xs():
            edges += [pad - CONT // 2 - CONT_IN_POLY, pad + CONT // 2 + CONT_IN_POLY]
        return min(edges), max(edges)

    def bar_span(self):
        """y span of the poly bar, where the unit stands now."""
        low, high = self._bar_span()
        return self.y + low, self.y + high

    def _draw_tie(self, canvas):
        """Metal1 over both strips and the gate contact, so that every terminal sits on the rail."""
        x, y = self.gate_pin()
        left = self.column_x(0) - STRIP_PAD[0] // 2
        right = self.column_x(len(self.columns) - 1) + STRIP_PAD[0] // 2
        low, high = self.shape.strip
        if self.gate_below:
            canvas.box("metal1", left, y - GATE_PAD[1] // 2, right, self.y + high)
        else:
            canvas.box("metal1", left, self.y + low, right, y + GATE_PAD[1] // 2)


# rings

def _ring_sides(box, width):
    left, bottom, right, top = box
    half = width // 2
    return [(left - half, bottom - half, right + half, bottom + half), (left - half, top - half, right + half, top + half),
            (left - half, bottom + half, left + half, top - half), (right - half, bottom + half, right + half, top - half)]


def _ring(canvas, box):
    """Activ, Metal1 and a row of contacts along a ring whose centre line is box."""
    for side in _ring_sides(box, RING):
        canvas.box("activ", *side)
        canvas.box("metal1", *side)
    left, bottom, right, top = box
    pitch = CONT + CONT_SPACE
    for start, stop, fixed, horizontal in ((left, right, bottom, True), (left, right, top, True),
                                           (bottom + pitch, top - pitch, left, False), (bottom + pitch, top - pitch, right, False)):
        count = (stop - start) // pitch + 1
        offset = snap((stop - start - (count - 1) * pitch) / 2)
        for step in range(count):
            along = start + offset + step * pitch
            canvas.square("cont", along if horizontal else fixed, fixed if horizontal else along, CONT)


def guard_ring(canvas, box):
    """The substrate ring of p+ Activ around the whole cell, on vss."""
    _ring(canvas, box)
    for side in _ring_sides(box, RING + 2 * PSD_OVER_RING):
        canvas.box("psd", *side)


def well_ring(canvas, box):
    """An n-well with a ring of n+ Activ inside its edge, on vdd."""
    left, bottom, right, top = box
    edge = RING // 2 + NWELL_OVER_RING
    canvas.box("nwell", left - edge, bottom - edge, right + edge, top + edge)
    _ring(canvas, box)
