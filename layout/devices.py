"""Transistor runs drawn from the kit's SG13_dev PCells, with their gate bars and contacts, and the rings."""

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
GATE_PAD = (320, 290)
# Metal1 under the Via1 of a strip, and Metal2 or Metal3 under a via
STRIP_PAD = (210, 440)
VIA_PAD = (WIRE, VIA + 2 * VIA_END)

# the PCell draws a source or drain strip without contacts for these finger widths
SAFE_FINGER = 300
FINGER_STEP = 10

# rings: Activ and Metal1 width, and the enclosures that the deck asks for
RING = 300
PSD_OVER_RING = 100
NWELL_OVER_RING = 240

POLY_SPACE = 180
# pSD of two pmos runs merges below this Activ spacing and keeps pSD.b from the second
PSD_MERGE = 360
PSD_APART = 670

# the PCell's fingers reach this far past the Activ; a bar that passes the fingers of another gate stands further out
FINGER_END = 180
BAR_FAR = FINGER_END + POLY_SPACE
BAR = 200
# gate contact beside the run: its Metal1 pad clears the end strip by M1.b, its poly pad the Activ by Gat.e
PAD_BESIDE = 300
POLY_PAD = CONT + 2 * CONT_IN_POLY

UP, DOWN = 1, -1
# a gate contact over the middle of its run, or one at each end, for a run that is its own mirror
MIDDLE = 2
BOTH = 3


def nm(microns):
    return int(round(microns * 1000))


def snap(value, step=5):
    return int(round(value / step)) * step


class LayoutError(Exception):
    pass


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

    def centred(self, name, x, y, width, height):
        self.box(name, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def text(self, name, x, y, string, purpose=LABEL_PURPOSE):
        self.cell.shapes(self.index(name, purpose)).insert(pya.Text(string, pya.Trans(x * self.scale, y * self.scale)))


def check_finger(group, width_nm, fingers):
    """Refuse the finger widths for which the PCell draws a broken device; wrasp.sizes has put them on the 5 nm grid."""
    finger = width_nm // fingers
    if finger < SAFE_FINGER and finger % FINGER_STEP:
        raise LayoutError(f"{group}: a finger of {finger / 1000:g} um (w = {width_nm / 1000:g} um, ng = {fingers}) is under "
                          f"{SAFE_FINGER / 1000:g} um and no multiple of {FINGER_STEP} nm, where the kit's PCell draws "
                          "its strips without contacts")


@dataclass
class Shape:
    """What the PCell drew, in its own nm: strip x centres, finger x spans and the Activ's width and height."""
    columns: list
    fingers: list
    width: int
    height: int
    poly: tuple


_shapes = {}


def pcell(layout, kind, finger_nm, length_nm, fingers):
    key = (id(layout), kind, finger_nm, length_nm, fingers)
    if key not in _shapes:
        cell = layout.create_cell(kind, LIBRARY, {"w": f"{finger_nm * fingers / 1000:.4g}u", "l": f"{length_nm / 1000:.4g}u",
                                                  "ng": str(fingers)})
        if cell is None:
            raise LayoutError(f"the library {LIBRARY} has no PCell {kind}; is KLAYOUT_PATH set to the kit's klayout folder?")

        def boxes(name):
            found = {tuple(int(round(value * layout.dbu * 1000)) for value in (box.left, box.bottom, box.right, box.top))
                     for box in (shape.bbox() for shape in cell.shapes(layout.layer(*LAYERS[name])).each())}
            return sorted(found)

        strips, polys, contacts, activ = boxes("metal1"), boxes("poly"), boxes("cont"), boxes("activ")
        if len(strips) != fingers + 1 or len(polys) != fingers:
            raise LayoutError(f"the {kind} PCell drew {len(strips)} strips and {len(polys)} gates for {fingers} fingers")
        for left, _, right, _ in strips:
            if not any(left <= (cl + cr) // 2 <= right for cl, _, cr, _ in contacts):
                raise LayoutError(f"the {kind} PCell drew a strip without contacts for a finger of {finger_nm / 1000:g} um")
        _shapes[key] = (cell, Shape([(left + right) // 2 for left, _, right, _ in strips],
                                    [(left, right) for left, _, right, _ in polys],
                                    max(box[2] for box in activ), max(box[3] for box in activ),
                                    (min(box[1] for box in polys), max(box[3] for box in polys))))
    return _shapes[key]


class Run:
    """One continuous diffusion of fingers: gates holds the gate net of each finger and strips the net of each source or
    drain strip. Each gate net has a poly bar on its own side (UP or DOWN) and a contact beside the run at one end (-1
    left, +1 right), or over the middle of a lone finger (0).

    The run is placed and wired at the finger width finger; its PCell is drawn at drawn, the finger of its own device,
    and its image at across, the finger of the device across the centre line. Both default to finger."""

    def __init__(self, name, kind, finger, length, gates, strips, sides, ends, drawn=None, across=None):
        if len(strips) != len(gates) + 1:
            raise LayoutError(f"{name}: {len(gates)} fingers need {len(gates) + 1} strips, not {len(strips)}")
        self.name, self.kind, self.finger, self.length = name, kind, finger, length
        self.drawn = finger if drawn is None else drawn
        self.across = self.drawn if across is None else across
        self.gates, self.strips = list(gates), list(strips)
        self.sides, self.ends = dict(sides), dict(ends)
        self.x = self.y = 0
        self.beside = PAD_BESIDE
        self.flipped = False
        self.cell = self.shape = self.layout = None
        self.rise = 0

    def prepare(self, layout):
        self.layout = layout
        count = len(self.gates)
        self.cell, drawn = pcell(layout, self.kind, self.drawn, self.length, count)
        if self.drawn == self.finger:
            self.shape, self.rise = drawn, 0
            return self

        # the shape comes from the PCell at the planned width, which the image draws, so no cell is left unused
        _, self.shape = pcell(layout, self.kind, self.finger, self.length, count)
        sides = set(self.sides.values())
        if len(sides) > 1:
            raise LayoutError(f"{self.name}: a finger of {self.drawn / 1000:g} um mirrored by one of "
                              f"{self.finger / 1000:g} um needs every gate bar of the run on one side")
        if (drawn.columns, drawn.fingers, drawn.width) != (self.shape.columns, self.shape.fingers, self.shape.width):
            raise LayoutError(f"{self.name}: the {self.kind} PCell places the strips of a {self.drawn / 1000:g} um "
                              f"finger apart from those of its mirror's {self.finger / 1000:g} um, so the two cannot "
                              "face each other")
        # the narrower PCell stands against its gate bars, so that the bars and the web stay where they were planned
        self.rise = self.shape.poly[1] - drawn.poly[1] if UP in sides else self.shape.poly[0] - drawn.poly[0]
        return self

    @property
    def width(self):
        return self.shape.width

    @property
    def height(self):
        return self.shape.height

    def strip_x(self, column):
        return self.x + self.shape.columns[column]

    def columns(self, net):
        return [column for column, name in enumerate(self.strips) if name == net]

    def _offset(self, net):
        """Bars of two gates on one side run from their own fingers to opposite ends; on opposite sides each passes the
        ends of the other's fingers."""
        others = [other for other in self.sides if other != net]
        for other in others:
            if self.sides[other] == self.sides[net] and (self.ends[other] == self.ends[net] or not self._apart(net, other)):
                raise LayoutError(f"{self.name}: the bars of {net} and {other} would meet")
        if self.ends[net] in (0, MIDDLE, BOTH) or any(self.sides[other] != self.sides[net] for other in others):
            return BAR_FAR
        return FINGER_END

    def _apart(self, net, other):
        """The fingers of net all lie on the side of its contact, those of other on the other side."""
        mine = [index for index, gate in enumerate(self.gates) if gate == net]
        theirs = [index for index, gate in enumerate(self.gates) if gate == other]
        return max(mine) < min(theirs) if self.ends[net] < 0 else min(mine) > max(theirs)

    def bar_y(self, net):
        """Centre of the bar of one gate net, where the run stands now."""
        offset = self._offset(net) - FINGER_END + BAR // 2
        low, high = self.shape.poly
        return self.y + high + offset if self.sides[net] == UP else self.y + low - offset

    def pad(self, net):
        """Centre of the gate contact of one gate net; None where the bar is carried on in poly."""
        end = self.ends[net]
        if end is None:
            return None
        if end == 0:
            left, right = self.shape.fingers[self.gates.index(net)]
            x = (left + right) // 2
        elif end == MIDDLE:
            # the contact sits on top of the bar, clear of the fingers that are carried up to it
            return self.x + self.width // 2, self.bar_y(net) + POLY_PAD // 2
        elif end == BOTH:
            x = -self.beside
        else:
            x = -self.beside if end < 0 else self.width + self.beside
        return self.x + x, self.bar_y(net)

    def pads(self, net):
        """Every gate contact of one gate net."""
        pad = self.pad(net)
        if pad is None:
            return []
        if self.ends[net] == BOTH:
            return [pad, (self.x + self.width + self.beside, pad[1])]
        return [pad]

    def reach(self):
        """Lowest and highest x and y that the run draws, relative to the Activ's lower left corner."""
        low, high = self.shape.poly
        left, right = 0, self.width
        for net in self.sides:
            y = self.bar_y(net) - self.y
            low, high = min(low, y - GATE_PAD[1] // 2), max(high, y + GATE_PAD[1] // 2)
            for pad in self.pads(net):
                x = pad[0] - self.x
                left, right = min(left, x - GATE_PAD[0] // 2), max(right, x + GATE_PAD[0] // 2)
        return left, low, right, high

    def draw(self, canvas, drawing):
        y = (self.y + self.rise) * canvas.scale
        if self.flipped:
            # the PCell draws its substrate mark on one strip, so an image is flipped rather than moved
            place = pya.Trans(pya.Trans.M90, (self.x + self.width) * canvas.scale, y)
        else:
            place = pya.Trans(self.x * canvas.scale, y)
        canvas.cell.insert(pya.CellInstArray(self.cell.cell_index(), place))
        for column, net in enumerate(self.strips):
            x = self.strip_x(column)
            strip = (x - 80, self.y, x + 80, self.y + self.height)
            drawing.block("metal1", strip, net)
            # the strips of a narrower PCell span the planned height, where the mirrored stubs and combs land
            if self.drawn != self.finger:
                canvas.box("metal1", *strip)
        for net in self.sides:
            self._bar(canvas, drawing, net)

    def _bar(self, canvas, drawing, net):
        offset = self._offset(net)
        centre = self.bar_y(net)
        fingers = [finger for finger, gate in zip(self.shape.fingers, self.gates) if gate == net]
        pads = self.pads(net)
        edges = [self.x + edge for finger in fingers for edge in finger]
        for pad in pads:
            edges += [pad[0] - POLY_PAD // 2, pad[0] + POLY_PAD // 2]
        canvas.box("poly", min(edges), centre - BAR // 2, max(edges), centre + BAR // 2)
        if offset > FINGER_END:
            # the fingers of this gate are carried past the ends of the others to their bar
            low, high = self.shape.poly
            for finger in fingers:
                if self.sides[net] == UP:
                    canvas.box("poly", self.x + finger[0], self.y + high, self.x + finger[1], centre)
                else:
                    canvas.box("poly", self.x + finger[0], centre, self.x + finger[1], self.y + low)
        for pad in pads:
            contact(canvas, drawing, net, *pad)


def contact(canvas, drawing, net, x, y):
    """A gate contact with its poly and Metal1 pads."""
    canvas.centred("poly", x, y, POLY_PAD, POLY_PAD)
    canvas.centred("cont", x, y, CONT, CONT)
    drawing.draw("metal1", (x - GATE_PAD[0] // 2, y - GATE_PAD[1] // 2, x + GATE_PAD[0] // 2, y + GATE_PAD[1] // 2), net, False)


def image(run, mirror):
    """The run across the centre line, on the mirrors of its nets and at the finger of the device there."""
    other = Run(run.name + "_image", run.kind, run.finger, run.length, [mirror(net) for net in run.gates[::-1]],
                [mirror(net) for net in run.strips[::-1]], {mirror(net): side for net, side in run.sides.items()},
                {mirror(net): (None if end is None else -end) for net, end in run.ends.items()}, run.across, run.drawn)
    other.prepare(run.layout)
    other.x, other.y = -run.x - run.width, run.y
    other.flipped = not run.flipped
    return other


def dummy(name, kind, finger, length, rail, side=UP):
    """A lone finger with every terminal on its rail; its bar is on side, with the contact over the finger."""
    return Run(name, kind, finger, length, [rail], [rail, rail], {rail: side}, {rail: 0})


def tie(run, drawing):
    """Metal1 over both strips of a dummy and its gate contact."""
    x, y = run.pad(run.gates[0])
    low, high = min(run.y, y - GATE_PAD[1] // 2), max(run.y + run.height, y + GATE_PAD[1] // 2)
    drawing.draw("metal1", (run.strip_x(0) - 80, low, run.strip_x(1) + 80, high), run.gates[0], False)


# rings

def _ring_sides(box, width):
    left, bottom, right, top = box
    half = width // 2
    return [(left - half, bottom - half, right + half, bottom + half), (left - half, top - half, right + half, top + half),
            (left - half, bottom + half, left + half, top - half), (right - half, bottom + half, right + half, top - half)]


def _ring(canvas, drawing, box, net):
    """Activ, Metal1 and a row of contacts along a ring whose centre line is box."""
    for side in _ring_sides(box, RING):
        canvas.box("activ", *side)
        drawing.draw("metal1", side, net, False)
    left, bottom, right, top = box
    pitch = CONT + CONT_SPACE
    for start, stop, fixed, horizontal in ((left, right, bottom, True), (left, right, top, True),
                                           (bottom + pitch, top - pitch, left, False), (bottom + pitch, top - pitch, right, False)):
        count = (stop - start) // pitch + 1
        offset = snap((stop - start - (count - 1) * pitch) / 2)
        for step in range(count):
            along = start + offset + step * pitch
            canvas.centred("cont", along if horizontal else fixed, fixed if horizontal else along, CONT, CONT)


def guard_ring(canvas, drawing, box):
    """The substrate ring of p+ Activ around the whole cell, on vss."""
    _ring(canvas, drawing, box, "vss")
    for side in _ring_sides(box, RING + 2 * PSD_OVER_RING):
        canvas.box("psd", *side)


def well_ring(canvas, drawing, box):
    """An n-well with a ring of n+ Activ inside its edge, on vdd."""
    left, bottom, right, top = box
    edge = RING // 2 + NWELL_OVER_RING
    canvas.box("nwell", left - edge, bottom - edge, right + edge, top + edge)
    _ring(canvas, drawing, box, "vdd")
