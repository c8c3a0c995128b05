import sys
from pathlib import Path

import pya

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from layout.devices import (BOTH, DOWN, MIDDLE, NWELL_OVER_RING, PSD_APART, PSD_MERGE, RING, STRIP_PAD, UP, Canvas,  # noqa: E402
                            LayoutError, Run, check_finger, contact, dummy, guard_ring, image, nm, snap, tie, well_ring)
from layout.logic import Logic  # noqa: E402
from layout.routing import END, WIDE_SPACE, Drawing  # noqa: E402
from wrasp import sizes as sizes_file  # noqa: E402
from wrasp import topology  # noqa: E402

TOP = "comparator"
TECHNOLOGY = "sg13g2"

# the sizes that the generator draws (um)
WIDTHS = {"input_pair": (0.5, 8), "latch_nmos": (0.5, 8), "hold_switch": (0.5, 6), "eval_switch": (0.5, 6)}
# the latch pmos, reset, enable, equaliser and logic, which stand on the centre line or beside the latch rows
OTHER_WIDEST = 2
OTHER_LENGTHS = (0.13, 0.5)
OTHER_FINGERS = (1, 4)
# groups drawn as one run across the centre line, where a second finger would break the mirror
ONE_FINGER = {
    "equaliser": "M13 stands alone on the centre line, sp on one side and sn on the other",
    "decision_nand": "the decision gate's four devices of a kind share one diffusion across the centre line",
}
LENGTHS = (0.13, 1)
FINGERS = (1, 8)

# clearances (nm)
PITCH = 410
UNIT_GAP = 300
SPINE_CLEAR = 400
COMB = 300
# a comb is tall enough to hold a Via1 without a pad of its own
COMB_HALF = 120
ROW_GAP = 500
WELL_TO_NMOS = 350
WELL_INSIDE = 400
# the inner spines stand at least this far from the centre line; the crossings use the middle
INNER = 1500
# a centre run's gate contact and the inner spine keep a Metal2 space apart
CENTRE_CLEAR = 400
# a crossing's jogs beside the centre line
JOG = 750
NEAR_JOG = 300
# Magic's input rules for the kit merge Via2 cuts up to 0.22 um apart into one contact, which bridges the Metal3
# between two tracks, so the tracks of a crossing are further apart than the routing pitch
CROSSING_PITCH = 420
# the crossing of the latch nodes below the latch nmos row
LOW_TRACK = 200
ABOVE_CROSSING = 300
# the input pair's bars face each other this far apart
WEB_GAP = 500
# height of a bar that passes the fingers of another gate, above its run
BAR_LEVEL = 460
# Metal3 tracks of the logic over the well ring
TRACK_PITCH = 420


def check_range(sizes):
    for group, size in sizes.items():
        if group == "operating":
            continue
        key = group.split(".")[0]
        if key in ONE_FINGER and size.ng != 1:
            raise LayoutError(f"{group}: ng = {size.ng}, but the layout draws one finger a device, because "
                              f"{ONE_FINGER[key]}")
        if key in WIDTHS:
            check_size(group, size, WIDTHS[key], LENGTHS, FINGERS)
        else:
            check_size(group, size, (0, OTHER_WIDEST), OTHER_LENGTHS, OTHER_FINGERS)


def check_device(name, size):
    """A device drawn alone, held to the widest range of any group."""
    check_size(name, size, (min(low for low, _ in WIDTHS.values()), max(high for _, high in WIDTHS.values())), LENGTHS,
               FINGERS)


def check_size(group, size, widths, lengths, fingers):
    low, high = widths
    if not low - 1e-9 <= size.w <= high + 1e-9:
        raise LayoutError(f"{group}: w = {size.w:g} um is outside the {low:g} to {high:g} um that the layout draws")
    if not lengths[0] - 1e-9 <= size.l <= lengths[1] + 1e-9:
        raise LayoutError(f"{group}: l = {size.l:g} um is outside the {lengths[0]:g} to {lengths[1]:g} um that the "
                          "layout draws")
    if not fingers[0] <= size.ng <= fingers[1]:
        raise LayoutError(f"{group}: ng = {size.ng} is outside the {fingers[0]} to {fingers[1]} fingers that the "
                          "layout draws")
    check_finger(group, nm(size.w), size.ng)


def partner(name):
    """The device drawn across the centre line from name: its matched pair, else the device on the mirrors of its
    nets, else itself."""
    for pair in topology.MATCHED_PAIRS:
        if name in pair:
            return pair[1 - pair.index(name)]
    device = topology.device(name)
    ends = {topology.mirror(device.drain), topology.mirror(device.source)}
    terminals = (device.kind, topology.mirror(device.gate), ends)
    for other in topology.DEVICES:
        if other.name != name and (other.kind, other.gate, {other.drain, other.source}) == terminals:
            return other.name
    return name


def comb_offset(*runs):
    """Distance of a comb from the Activ of its run, clear of the strip pads, which reach past a short strip."""
    return max(COMB, max((STRIP_PAD[1] - run.height) // 2 for run in runs) + WIDE_SPACE + COMB_HALF)


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count + 1)]


class Row:
    def __init__(self, name, runs):
        self.name = name
        self.runs = runs
        self.y = 0

    def low(self):
        return min(run.reach()[1] for run in self.runs)

    def high(self):
        return max(run.reach()[3] for run in self.runs)

    def place(self, y):
        self.y = y
        for run in self.runs:
            run.y = y


class Core:
    """The left half of the core, drawn and then mirrored about x = 0, with the logic above it."""

    def __init__(self, sizes, layout, canvas):
        self.size = sizes
        self.layout = layout
        self.canvas = canvas
        self.drawing = Drawing(topology.mirror)

    # runs

    def device(self, name, first, sides, ends, fingers=None):
        """A run of one device, planned at the wider finger of the device and its image, each drawn at its own."""
        device = topology.device(name)
        size, mate = self.size[name], self.size[partner(name)]
        if (mate.l, mate.ng) != (size.l, size.ng):
            raise LayoutError(f"{name} and {partner(name)} face each other across the centre line, so they may differ "
                              "in width only")
        check_finger(name, nm(size.w), size.ng)
        drawn, across = nm(size.w) // size.ng, nm(mate.w) // mate.ng
        count = fingers or size.ng
        other = device.source if first == device.drain else device.drain
        run = Run(name, device.kind, max(drawn, across), nm(size.l), [device.gate] * count,
                  alternate(first, other, count), {device.gate: sides}, {device.gate: ends}, drawn, across)
        return run.prepare(self.layout)

    def latch(self, inner, outer, inner_side):
        """The left half of a latch pair: the outer device's fingers, then the inner's, on one diffusion with their
        sources shared where they meet; each gate has its bar on its own side and its contact at the end nearer the
        spine of its net."""
        first, second = topology.device(inner), topology.device(outer)
        size = self.size[inner]
        if self.size[outer] != size:
            raise LayoutError(f"{inner} and {outer} are drawn as one latch run and its image, so they must have "
                              "one size")
        count_inner, count_outer = (size.ng + 1) // 2, size.ng // 2
        outward = alternate(second.source, second.drain, count_outer)[::-1] if count_outer else []
        inward = alternate(first.source, first.drain, count_inner)
        strips = outward[:-1] + inward if count_outer else inward
        gates = [second.gate] * count_outer + [first.gate] * count_inner
        sides, ends = {first.gate: inner_side}, {first.gate: -1}
        if count_outer:
            sides[second.gate], ends[second.gate] = -inner_side, 1
        run = Run(f"{inner}_{outer}", first.kind, nm(size.w) // size.ng, nm(size.l), gates, strips, sides, ends)
        return run.prepare(self.layout)

    def resets(self):
        """M7 and M8 as one run on the centre line, their sources shared in the middle, with one gate contact above
        the middle strip where clk comes down."""
        size = self.size["M7"]
        if self.size["M8"] != size:
            raise LayoutError("M7 and M8 are drawn as one run on the centre line, so they must have one size")
        check_finger("M7", nm(size.w), size.ng)
        left = ["vss" if (size.ng - index) % 2 == 0 else "von" for index in range(size.ng + 1)]
        strips = left + [topology.mirror(net) for net in left[::-1]][1:]
        run = Run("M7_M8", "nmos", nm(size.w) // size.ng, nm(size.l), ["clk"] * (2 * size.ng), strips, {"clk": UP},
                  {"clk": MIDDLE})
        run.prepare(self.layout)
        run.x = -run.width // 2
        return run

    def enables(self):
        """M11 and M12, which are in parallel, as one run on the centre line under the latch pmos's vl comb: vl on
        the middle strip, the gate bar below with a contact at each end."""
        size = self.size["M11"]
        if self.size["M12"] != size:
            raise LayoutError("M11 and M12 are drawn as one run on the centre line, so they must have one size")
        check_finger("M11", nm(size.w), size.ng)
        count = 2 * size.ng
        strips = ["vl" if (index - size.ng) % 2 == 0 else "vdd" for index in range(count + 1)]
        run = Run("M11_M12", "pmos", nm(size.w) // size.ng, nm(size.l), ["clk2"] * count, strips, {"clk2": DOWN},
                  {"clk2": BOTH})
        run.prepare(self.layout)
        run.x = -run.width // 2
        return run

    def filler(self, name, kind, like, side=UP):
        run = dummy(name, kind, like.finger, like.length, "vss" if kind == "nmos" else "vdd", side)
        return run.prepare(self.layout)

    def rows(self):
        pair = self.size["M3"]
        self.latch_n = self.latch("M1", "M2", DOWN)
        self.latch_p = self.latch("M5", "M6", UP)
        self.reset = self.resets()
        self.out_n = self.device("M27", "vop", UP, -1)
        self.out_p = self.device("M26", "vdd", UP, -1)
        self.enable = self.enables()
        # an odd finger count puts the extra finger of each device in the upper row; a single finger has no lower
        # row, and its gate contact stands at the inner end of the row instead of on the web
        upper, lower = pair.ng - pair.ng // 2, pair.ng // 2
        self.upper = self.device("M3", "sp", DOWN, None if lower else 1, upper)
        self.lower = self.device("M4", "sn", UP, None, lower) if lower else None
        hold, evaluation = topology.device("M9"), topology.device("M14")
        self.hold = self.device("M9", hold.source, UP, 1)
        # the evaluation switch ends in its drain on the side of the hold switch
        self.evaluation = self.device("M14", evaluation.source if self.size["M14"].ng % 2 else evaluation.drain, UP, -1)
        self.equaliser = self.device("M13", "sp", UP, 0)
        self.equaliser.x = -self.equaliser.width // 2
        # the inner spines stand clear of the runs on the centre line, each a Metal2 space from their contacts
        self.inner = max(INNER, *(max(-run.x - run.reach()[0], run.x + run.reach()[2]) + CENTRE_CLEAR
                                  for run in (self.reset, self.enable)),
                         max(-self.equaliser.x - self.equaliser.reach()[0], 0) - SPINE_CLEAR + UNIT_GAP)
        # the lower row's dummy has its contact below it, clear of the web
        self.dummies = {name: self.filler(f"dummy_{name}", kind, like, side) for name, kind, like, side in (
            ("n", "nmos", self.latch_n, UP), ("p", "pmos", self.latch_p, UP), ("lower", "pmos", self.lower, DOWN),
            ("upper", "pmos", self.upper, UP)) if like}
        # the output devices and the enable switch stand beside the latch rows, inside the outer spines
        self.row_n = Row("latch_n", self.outward([self.latch_n, self.dummies["n"], self.out_n]))
        self.row_p = Row("latch_p", self.outward([self.latch_p, self.dummies["p"], self.out_p]))
        self.row_lower = Row("pair_lower", self.outward([self.lower, self.dummies["lower"]])) if self.lower else None
        self.row_upper = Row("pair_upper", self.outward([self.upper, self.dummies["upper"]]))
        # the switches stand in one row, or the evaluation switch in a row of its own above the hold switch where one
        # row would be wider than every other core row
        others = min(run.x + run.reach()[0] for row in (self.row_n, self.row_p, self.row_lower, self.row_upper) if row
                     for run in row.runs)
        together = self.outward([self.hold, self.evaluation])
        self.folded = min(run.x + run.reach()[0] for run in together) < others
        if self.folded:
            self.row_switch = Row("switch", self.outward([self.hold]))
            self.row_evaluation = Row("evaluation", self.outward([self.evaluation]))
        else:
            self.row_switch = Row("switch", together)
            self.row_evaluation = None
        self.outer = min(run.x + run.reach()[0] for row in (self.row_n, self.row_p, self.row_lower, self.row_upper)
                         if row for run in row.runs)
        self.outer -= SPINE_CLEAR

    def outward(self, runs):
        """Runs of the left half from the centre line outward, the first with its reach at the inner spines."""
        edge = -self.inner - SPINE_CLEAR
        for index, run in enumerate(runs):
            left, _, right, _ = run.reach()
            if index:
                edge -= UNIT_GAP
            run.x = edge - right
            if index and run.kind == "pmos":
                inner = runs[index - 1]
                space = inner.x - (run.x + run.width)
                if PSD_MERGE <= space < PSD_APART:
                    run.x -= PSD_APART - space
            edge = run.x + left
        return runs

    # heights

    def stack(self):
        self.ring_bottom = 0
        # the crossings' tracks, a free track between them, where their jogs beside the centre line would meet
        self.twist_low = tuple(LOW_TRACK + CROSSING_PITCH * step for step in (0, 1, 2, 3, 5, 6, 7, 8))
        self.row_n.place(snap(self.twist_low[-1] + ABOVE_CROSSING - self.row_n.low()))
        self.reset.y = self.row_n.y
        nmos_top = max(self.row_n.y + run.height for run in self.row_n.runs + [self.reset])
        self.well_bottom = snap(max(nmos_top + WELL_TO_NMOS + NWELL_OVER_RING + RING // 2,
                                    self.row_n.y + self.row_n.high() + WIDE_SPACE + RING // 2,
                                    self.reset.y + self.reset.reach()[3] + WIDE_SPACE + RING // 2,
                                    self.outp_low() + STRIP_PAD[1] // 2 + WIDE_SPACE + RING // 2))
        below = max(WELL_INSIDE - min(self.row_p.low(), self.enable.reach()[1]),
                    WIDE_SPACE + comb_offset(self.latch_p) + COMB_HALF)
        self.row_p.place(snap(self.well_bottom + RING // 2 + below))
        self.enable.y = self.row_p.y
        if self.lower:
            below = max(-self.row_lower.low(), comb_offset(self.lower) + COMB_HALF)
            self.row_lower.place(snap(self.row_p.y + self.row_p.high() + ROW_GAP + PITCH + below))
            # the input pair's bars face each other across the web
            self.web_low = self.lower.bar_y("inn")
            self.web_high = self.web_low + WEB_GAP
            self.row_upper.place(snap(self.web_high - (self.upper.bar_y("inp") - self.upper.y)))
        else:
            self.row_upper.place(snap(self.row_p.y + self.row_p.high() + ROW_GAP + PITCH - self.row_upper.low()))
        above = self.row_upper.y + self.upper.height + comb_offset(self.upper) + ROW_GAP
        if self.lower:
            self.twist_sources = tuple(above + CROSSING_PITCH * step for step in range(3))
            above = self.twist_sources[2] + ROW_GAP
        self.row_switch.place(snap(above + comb_offset(*self.row_switch.runs) + COMB_HALF - min(self.row_switch.low(), 0)))
        if self.folded:
            self.row_evaluation.place(snap(self.row_switch.y + self.row_switch.high() + ROW_GAP - self.row_evaluation.low()))
        self.equaliser.y = self.row_switch.y
        self.rows_core = [row for row in (self.row_n, self.row_p, self.row_lower, self.row_upper, self.row_switch,
                                          self.row_evaluation) if row]

    def xp_levels(self):
        """Heights of the Metal3 that joins the xp strips of the hold switch and of the evaluation switch: the middle
        of the shorter run of a row, but never so low that a strip pad reaches below the row, where the sp comb runs."""
        if self.folded:
            return tuple(run.y + max(STRIP_PAD[1] // 2, run.height // 2) for run in (self.hold, self.evaluation))
        level = self.row_switch.y + max(STRIP_PAD[1] // 2, min(self.hold.height, self.evaluation.height) // 2)
        return level, level

    def vrefp_level(self):
        """Height of the evaluation switch's vrefp comb, clear of the xp strip pads that reach above a short run."""
        run = self.evaluation
        return max(run.y + run.height + comb_offset(run), self.xp_levels()[1] + STRIP_PAD[1] // 2 + WIDE_SPACE + COMB_HALF)

    def outp_low(self):
        """Height where outp leaves the output nmos for its riser, a pitch above the run."""
        return self.out_n.y + self.out_n.height + PITCH

    def out_gate_level(self):
        """Height of the Metal3 that takes the output nmos's gate to von, above the latch's gate contacts and a pitch
        above the outp via."""
        return max(self.latch_n.y + self.latch_n.height + BAR_LEVEL + PITCH, self.outp_low() + PITCH)

    def clk_branch(self):
        """Height of clk's Metal3 branch from the evaluation switch's contact to the centre line, a pitch clear of
        the xp Metal3."""
        return max(self.evaluation.pad("clk")[1], self.xp_levels()[1] + PITCH)

    def clk3_turn(self):
        """Height where clk3 turns from Metal2 to Metal4 above the hold switch, a pitch clear of clk's branch; at the
        contact itself where the evaluation switch stands in the row above."""
        if self.folded:
            return self.hold.pad("clk3")[1]
        return max(self.hold.pad("clk3")[1], self.clk_branch()) + PITCH

    def draw_devices(self):
        for row in self.rows_core:
            for run in row.runs:
                run.draw(self.canvas, self.drawing)
                image(run, topology.mirror).draw(self.canvas, self.drawing)
        self.equaliser.draw(self.canvas, self.drawing)
        self.reset.draw(self.canvas, self.drawing)
        self.enable.draw(self.canvas, self.drawing)
        for run in self.dummies.values():
            tie(run, self.drawing)
            tie(image(run, topology.mirror), self.drawing)

    def rings(self, top_pmos, top, logic):
        """The n-well ring around the pmos rows and the guard ring around everything, each as wide as the widest row."""
        runs = [run for row in self.rows_core for run in row.runs] + logic.runs()
        half = max(max(abs(run.x + run.reach()[0]), abs(run.x + run.reach()[2])) for run in runs) + SPINE_CLEAR + RING
        self.well = (-half, self.well_bottom, half, top_pmos)
        well_ring(self.canvas, self.drawing, self.well)
        outer = half + RING // 2 + NWELL_OVER_RING + WELL_TO_NMOS + RING // 2
        self.ring = (-outer, self.ring_bottom, outer, top)
        guard_ring(self.canvas, self.drawing, self.ring)


class Wiring:
    """The nets of the core's left half, drawn on a Drawing that mirrors them afterwards; pieces on the centre line
    that are not their own mirror are drawn once, unmirrored."""

    def __init__(self, core):
        self.core = core
        self.d = core.drawing
        self.via, self.lift, self.h, self.v = self.d.via, self.d.lift, self.d.horizontal, self.d.vertical

    def m1(self, net, box, mirrored=True):
        self.d.draw("metal1", box, net, mirrored)

    def extend(self, run, column, y, net=None):
        """Carry a strip's Metal1 on to height y."""
        x = run.strip_x(column)
        top = run.y + run.height
        self.m1(net or run.strips[column], (x - 80, min(y, run.y), x + 80, max(y, top)))

    def comb(self, run, net, side, reach=None, via=None, beside=None, at=None):
        """The strips of one net joined by Metal1 beside the run, and beside the run beside too where given, at height
        at if given; returns the comb's height and its x span."""
        columns = run.columns(net)
        runs = [run] + ([beside] if beside else [])
        offset = comb_offset(*runs)
        y = max(other.y + other.height for other in runs) + offset if side == UP else min(other.y for other in runs) - offset
        y = y if at is None else at
        xs = [run.strip_x(column) for column in columns] + ([reach] if reach is not None else [])
        left, right = min(xs), max(xs)
        if right - left < 600:
            right = left + 600 if reach is None or reach <= left else right
        for column in columns:
            self.extend(run, column, y + (COMB_HALF if side == UP else -COMB_HALF))
        # a via at the reach point, which may lie at either end, takes the comb an end cap past it
        at_left = via == "left" or (via and reach is not None and reach < left + END)
        at_right = via == "right" or (via and reach is not None and reach > right - END)
        self.m1(net, (left - (END if at_left else 80), y - COMB_HALF, right + (END if at_right else 80), y + COMB_HALF))
        return y, left, right

    def stub(self, net, x, y, spine, pad=True):
        """A pin lifted to Metal3 and carried to the spine of its net."""
        self.lift(net, x, y, pad=pad)
        self.h("metal3", net, y, x, spine)
        self.via("via2", net, spine, y)

    def mid(self, *runs):
        """Height at which the strips of runs that stand on one line are lifted: the middle of the shortest."""
        return runs[0].y + min(run.height for run in runs) // 2

    def twist(self, ys, upper, lower, upper_reach, lower_reach):
        """Two mirrored nets exchange their tracks at the centre line on three tracks. On the left, upper runs on the
        top track from upper_reach and lower on the bottom one from lower_reach. upper drops across the centre line on
        Metal2; lower climbs on Metal2 beside it to the middle track, crosses above upper on Metal3 and climbs again on
        the right. Both have the same lengths of Metal2 and Metal3 between their vias, but lower has two Metal2 pieces
        to upper's one."""
        low, middle, high = ys
        self.h("metal3", upper, high, upper_reach, -JOG)
        self.h("metal3", lower, low, lower_reach, -JOG)
        self.h("metal3", upper, high, -JOG, 0, False)
        self.via("via2", upper, 0, high, False)
        self.v("metal2", upper, 0, high, low, False)
        self.via("via2", upper, 0, low, False)
        self.h("metal3", upper, low, 0, JOG, False)
        for x, y1, y2 in ((-JOG, low, middle), (JOG, middle, high)):
            self.via("via2", lower, x, y1, False)
            self.v("metal2", lower, x, y1, y2, False)
            self.via("via2", lower, x, y2, False)
        self.h("metal3", lower, middle, -JOG, JOG, False)

    def cross(self, ys, upper, lower, upper_reach, lower_reach):
        """Two mirrored nets exchange their tracks at the centre line on four tracks, each with one jog of two pitches
        and one of a pitch in Metal2, so that both have the same Metal2 and the same line ends. On the left, upper runs
        on the top track from upper_reach and lower on the bottom one from lower_reach. upper drops to the second track
        under lower's crossing on the third, and lower climbs to the third outside upper's drop."""
        first, second, third, top = ys
        self.h("metal3", upper, top, upper_reach, -JOG)
        self.h("metal3", lower, first, lower_reach, -JOG)
        self.via("via2", upper, upper_reach, top)
        self.via("via2", lower, lower_reach, first)
        pieces = ((upper, top, -JOG, -NEAR_JOG, second, JOG, first),
                  (lower, first, -JOG, -JOG, third, NEAR_JOG, top))
        for net, start, x0, x1, middle, x2, end in pieces:
            self.h("metal3", net, start, x0, x1, False)
            for x, y1, y2 in ((x1, start, middle), (x2, middle, end)):
                self.via("via2", net, x, y1, False)
                self.v("metal2", net, x, y1, y2, False)
                self.via("via2", net, x, y2, False)
            self.h("metal3", net, middle, x1, x2, False)
            self.h("metal3", net, end, x2, JOG, False)

    def latch_rows(self):
        core = self.core
        inner, outer = -core.inner, core.outer
        ring_top = core.ring_bottom + RING // 2
        well_top = core.well_bottom + RING // 2

        # latch nmos row: the sources and the dummy drop to the guard ring
        run = core.latch_n
        for column in run.columns("vss"):
            self.extend(run, column, ring_top)
        reset = core.reset
        for column in reset.columns("vss"):
            self.extend(reset, column, ring_top, net="vss")
        dummy = core.dummies["n"]
        self.m1("vss", (dummy.strip_x(0) - 80, ring_top, dummy.strip_x(1) + 80, dummy.y))
        level = self.mid(run, core.out_n)
        for column in run.columns("von"):
            self.stub("von", run.strip_x(column), level, inner)
        # the reset's drains reach the inner spine at the latch's level, so that the stubs on the spine stay a pitch
        # apart
        for column in reset.columns("von"):
            self.extend(reset, column, level + COMB_HALF)
            self.stub("von", reset.strip_x(column), level, inner)
        for column in run.columns("vop"):
            self.stub("vop", run.strip_x(column), level, outer)
        self.stub("vop", *run.pad("vop"), outer, pad=False)
        if "von" in run.sides:
            self.stub("von", *run.pad("von"), inner, pad=False)
        self.gate_up("von", core.out_n, core.out_gate_level(), inner)
        out = core.out_n
        for column in out.columns("vop"):
            self.stub("vop", out.strip_x(column), level, outer)
        self.outp = self.outp_x()
        self.outp_low = core.outp_low()
        xs = [out.strip_x(column) for column in out.columns("outp")]
        for column, x in zip(out.columns("outp"), xs):
            self.extend(out, column, self.outp_low + COMB_HALF)
            self.lift("outp", x, self.outp_low)
        self.h("metal3", "outp", self.outp_low, min(xs + [self.outp]), max(xs + [self.outp]))
        x, y = reset.pad("clk")
        self.lift("clk", x, y, pad=False, mirrored=False)
        self.clk_low = y

        # latch pmos row: vl joined below the row and carried out to the enable switch
        run = core.latch_p
        for column in run.columns("von"):
            self.stub("von", run.strip_x(column), self.mid(run), inner)
        for column in run.columns("vop"):
            self.stub("vop", run.strip_x(column), self.mid(run), outer)
        self.stub("vop", *run.pad("vop"), outer, pad=False)
        self.vop_top = run.pad("vop")[1]
        if "von" in run.sides:
            self.stub("von", *run.pad("von"), inner, pad=False)
        gate = core.row_p.y + core.row_p.high() + PITCH
        self.gate_up("von", core.out_p, gate, inner)
        out = core.out_p
        # outp leaves the output pmos a pitch clear of the Metal3 of vop and von that passes over it, on its strip
        # or on a stub of Metal1 below it
        passing = [run.pad("vop")[1], gate] + ([self.mid(run)] if run.columns("vop") else [])
        lowest = well_top + RING // 2 + WIDE_SPACE + STRIP_PAD[1] // 2
        self.outp_high = next(y for y in range(snap(max(lowest, out.y + STRIP_PAD[1] // 2 - 200)), gate + 3 * PITCH, 5)
                              if all(abs(y - other) >= PITCH for other in passing))
        xs = [out.strip_x(column) for column in out.columns("outp")]
        for column, x in zip(out.columns("outp"), xs):
            self.extend(out, column, self.outp_high)
            if x != self.outp:
                self.lift("outp", x, self.outp_high)
        if len(xs) > 1:
            self.h("metal3", "outp", self.outp_high, min(xs), max(xs))
        for column in out.columns("vdd"):
            self.extend(out, column, well_top)
        dummy = core.dummies["p"]
        self.m1("vdd", (dummy.strip_x(0) - 80, well_top, dummy.strip_x(1) + 80, dummy.y))
        y, _, _ = self.comb(run, "vl", UP, reach=0, beside=core.enable)
        enable = core.enable
        for column in enable.columns("vl"):
            self.extend(enable, column, y + COMB_HALF)
        for column in enable.columns("vdd"):
            self.extend(enable, column, well_top)

    def outp_x(self):
        out = self.core.out_p
        return out.strip_x(out.columns("outp")[0])

    def rail_tab(self, run):
        """The outer strip of a run on the side of the n-well ring, joined to it in Metal1 at mid-height."""
        y = run.y + run.height // 2
        self.m1("vdd", (self.core.well[0], y - 100, run.strip_x(0), y + 100))

    def gate_up(self, net, run, y, spine):
        """A gate contact carried up on Metal2 to height y, and on to its spine."""
        x, low = run.pad(net)
        self.via("via1", net, x, low, pad=False)
        self.v("metal2", net, x, low, y)
        self.via("via2", net, x, y)
        self.h("metal3", net, y, x, spine)
        self.via("via2", net, spine, y)

    def tab(self, net, run, y, x):
        """A strip carried sideways on Metal1 to x and lifted to Metal2 there."""
        column = run.columns(net)[0]
        self.m1(net, (x - END, y - COMB_HALF, run.strip_x(column), y + COMB_HALF))
        self.via("via1", net, x, y, pad=False)

    def pair_rows(self):
        core = self.core
        inner, outer = -core.inner, core.outer
        run = core.lower
        if run:
            self.vop_top = self.mid(run)
            for column in run.columns("vop"):
                self.stub("vop", run.strip_x(column), self.mid(run), outer)
            y, _, right = self.comb(run, "sn", DOWN, via="right")
            self.riser = (right, y)
        run = core.upper
        self.von_top = self.mid(run)
        for column in run.columns("von"):
            self.stub("von", run.strip_x(column), self.mid(run), inner)
        y, left, _ = self.comb(run, "sp", UP, via="left")
        self.sources_at = (left, y)
        for name in ("lower", "upper"):
            if name in core.dummies:
                self.rail_tab(core.dummies[name])

    def switch_row(self):
        core = self.core
        hold, evaluation, equaliser = core.hold, core.evaluation, core.equaliser
        # the nets come from the connection table, so that a fault planted there is drawn as it is
        sp, xp, vrefp = topology.device("M9").drain, topology.device("M9").source, topology.device("M14").source
        x_sp, y_sp = self.sources_at
        y, _, _ = self.comb(hold, sp, DOWN, reach=x_sp, via="left")
        self.extend(equaliser, 0, y - 80)
        self.m1(sp, (hold.strip_x(hold.columns(sp)[-1]), y - 80, equaliser.strip_x(0), y + 80))
        self.via("via1", sp, x_sp, y, pad=False)
        self.v("metal2", sp, x_sp, y_sp, y)
        self.via("via1", sp, x_sp, y_sp, pad=False)
        low, high = core.xp_levels()
        below = [hold.strip_x(column) for column in hold.columns(xp)]
        above = [evaluation.strip_x(column) for column in evaluation.columns(topology.device("M14").drain)]
        for x in below:
            self.lift(xp, x, low)
        for x in above:
            self.lift(xp, x, high)
        if low == high:
            self.h("metal3", xp, low, min(below + above), max(below + above))
        else:
            # the two rows' xp joined on Metal2 at the hold switch's outermost xp strip
            joint = min(below)
            self.h("metal3", xp, low, joint, max(below))
            self.h("metal3", xp, high, min(above + [joint]), max(above + [joint]))
            self.v("metal2", xp, joint, low, high)
            self.via("via2", xp, joint, high)
        y, _, _ = self.comb(evaluation, vrefp, UP, at=core.vrefp_level())
        self.vrefp = y
        x, y = evaluation.pad("clk")
        branch = core.clk_branch()
        self.via("via1", "clk", x, y, pad=False)
        if branch > y:
            self.v("metal2", "clk", x, y, branch)
        self.via("via2", "clk", x, branch)
        self.h("metal3", "clk", branch, x, 0)
        self.clk_high = branch

    def web(self):
        """The gates of the input pair, joined where their bars face each other. M3's bar crosses the centre line
        in poly, from its upper left quarter down to its lower right one; M4's lower left and upper right bars end at
        contacts joined in Metal1 over it. Contacts on M3's bars at the images of those carry its label."""
        core = self.core
        if not core.lower:
            x, y = core.upper.pad("inp")
            self.labels = {"inp": ("metal1", x, y), "inn": ("metal1", -x, y)}
            return
        low, high = core.web_low, core.web_high
        half, reach = 100, 100 + 180 + 150
        canvas = core.canvas
        upper, lower = core.upper, core.lower
        upper_edge = upper.x + upper.shape.fingers[-1][1]
        lower_edge = lower.x + lower.shape.fingers[-1][1]
        canvas.box("poly", upper_edge, high - 100, half, high + 100)
        canvas.box("poly", -half, low - 100, half, high + 100)
        canvas.box("poly", -half, low - 100, -lower_edge, low + 100)
        canvas.box("poly", lower_edge, low - 100, -reach + 150, low + 100)
        canvas.box("poly", reach - 150, high - 100, -upper_edge, high + 100)
        for x, y, net in ((-reach, low, "inn"), (reach, high, "inn"), (reach, low, "inp"), (-reach, high, "inp")):
            contact(canvas, self.d, net, x, y)
        self.d.draw("metal1", (-reach, low - 80, 80, low + 80), "inn", False)
        self.d.draw("metal1", (-80, low - 80, 80, high + 80), "inn", False)
        self.d.draw("metal1", (-80, high - 80, reach, high + 80), "inn", False)
        self.labels = {"inp": ("metal1", -reach, high), "inn": ("metal1", 0, (low + high) // 2)}

    def sources(self):
        """sn from the lower left quarter climbs on Metal4 to the crossing of the sources above the input pair; with no
        lower row each source stays on its own side."""
        core = self.core
        if not core.lower:
            return
        x, y = self.riser
        self.lift("sn", x, y, top=4, pad=False)
        low, middle, high = core.twist_sources
        self.v("metal4", "sn", x, y, low)
        self.via("via3", "sn", x, low)
        x_sp, _ = self.sources_at
        self.via("via2", "sp", x_sp, high)
        self.twist(core.twist_sources, "sp", "sn", x_sp, x)

    def clocks(self, band):
        """clk down the centre line on Metal4 from the logic past the reset devices and over the crossing below them;
        clk3, clk2 and outp climb on Metal4 from their devices to the logic."""
        core = self.core
        self.v("metal4", "clk", 0, self.clk_low, band["clk"], mirrored=False)
        for y in (self.clk_low, self.clk_high, band["clk"]):
            self.via("via3", "clk", 0, y, False)
        # clk3 leaves the hold switch's contact on Metal2 and turns up a pitch above clk's branch to the evaluation
        # switch, which passes over it on Metal3
        x, y = core.hold.pad("clk3")
        turn = core.clk3_turn()
        self.via("via1", "clk3", x, y, pad=False)
        self.v("metal2", "clk3", x, y, turn)
        self.lift("clk3", x, turn, top=4, bottom=2)
        self.v("metal4", "clk3", x, turn, band["clk3"])
        self.via("via3", "clk3", x, band["clk3"])
        x, y = core.enable.pad("clk2")
        self.lift("clk2", x, y, top=4, pad=False)
        # the contact at the other end is drawn with the mirror
        self.v("metal4", "clk2", x, y, band["clk2"])
        self.via("via3", "clk2", x, band["clk2"])
        for net, sign in (("outp", 1), ("outn", -1)):
            self.via("via3", net, sign * self.outp, self.outp_low, False)
            self.lift(net, sign * self.outp, self.outp_high, top=4, mirrored=False)
            self.v("metal4", net, sign * self.outp, self.outp_low, band[net], mirrored=False)
            self.via("via3", net, sign * self.outp, band[net], False)
        x, y = core.equaliser.pad("clkb")
        self.via("via1", "clkb", 0, y, False, pad=False)
        self.v("metal2", "clkb", 0, y, band["clkb"], mirrored=False)
        self.via("via2", "clkb", 0, band["clkb"], False)

    def spines(self):
        core = self.core
        self.v("metal2", "von", -core.inner, core.twist_low[3], self.von_top)
        self.v("metal2", "vop", core.outer, core.twist_low[0], self.vop_top)
        # the second crossing is the first's image across the track between them, with the other net on top, so that
        # each net has the middle track nearer the guard ring in one crossing and nearer the latch nmos in the other
        self.cross(core.twist_low[:4], "von", "vop", -core.inner, core.outer)
        self.cross(core.twist_low[4:][::-1], "vop", "von", core.outer, -core.inner)


def logic_rows(core, risers):
    """The logic above the switch row: its pmos inside the top of the n-well, its nmos above the well's top ring, and
    every net between gates on a Metal3 track across both rows."""
    logic = Logic(core.size, core.layout)
    spans = {}
    for net, x, *_ in logic.pins():
        spans.setdefault(net, []).append(x)
    for net, xs in risers.items():
        for x in xs:
            spans.setdefault(net, []).append(x)
            spans.setdefault(topology.mirror(net), []).append(-x)
    tracks = assign_tracks({net: (min(xs), max(xs)) for net, xs in spans.items()})
    switch_top = max(max(row.y + row.high() for row in core.rows_core), core.vrefp_level() + COMB_HALF,
                     core.equaliser.y + core.equaliser.reach()[3])
    low = min(run.reach()[1] for _, run in logic.columns)
    # the gate contacts under the pmos row clear the Metal2 that lifts clk3 from the hold switches
    y_pmos = snap(max(switch_top + WIDE_SPACE, core.clk3_turn() + 500) - low)
    pmos_top = max(y_pmos + run.reach()[3] for _, run in logic.columns)
    ring = snap(pmos_top + WIDE_SPACE + RING // 2)
    below = min(run.reach()[1] for run, _ in logic.columns)
    y_nmos = snap(max(ring + RING // 2 + NWELL_OVER_RING + WELL_TO_NMOS, ring + RING // 2 + WIDE_SPACE - below))
    logic.stand(y_pmos, y_nmos)
    # the tracks are spread over both rows about the ring, where only the pins' own vias stand on Metal3
    count = max(tracks.values()) + 1
    first = ring - TRACK_PITCH * (count - 1) // 2
    y_track = {net: snap(first + TRACK_PITCH * index) for net, index in tracks.items()}
    return logic, ring, y_track, {net: (min(xs), max(xs)) for net, xs in spans.items()}


def assign_tracks(spans):
    """Nets on tracks by the left edge of their span; two spans on one track keep a via pad and a space apart."""
    tracks, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if low - end >= 2 * END + 210:
                ends[index] = high
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks


def logic_wiring(core, wiring, logic, ring, y_track, spans):
    d = wiring
    for net, x, y, gate in logic.pins():
        d.via("via1", net, x, y, pad=not gate)
        d.v("metal2", net, x, y, y_track[net])
        d.via("via2", net, x, y_track[net])
    for net, (low, high) in spans.items():
        d.h("metal3", net, y_track[net], low, high)
    for run in logic.runs():
        for column, net in enumerate(run.strips):
            if net in ("en1", "dna", "dnb"):
                x, y = run.strip_x(column), run.y + run.height // 2
                d.m1(net, (x - 105, y - 220, x + 105, y + 220))
    guard_top = core.ring[3] - RING // 2
    for nmos, pmos in logic.columns:
        for column in nmos.columns("vss"):
            d.extend(nmos, column, guard_top)
        for column in pmos.columns("vdd"):
            d.extend(pmos, column, ring)


def label_ports(core, wiring):
    """A label for every port on metal of its net: the supplies on their rings, inp and inn on the web, the rest on
    their longest wire."""
    canvas = core.canvas
    canvas.text("metal1", 0, core.ring[1], "vss")
    canvas.text("metal1", 0, core.well[1], "vdd")
    for port in topology.PORTS:
        if port in ("vdd", "vss"):
            continue
        if port in wiring.labels:
            canvas.text(*wiring.labels[port], port)
            continue
        wires = core.drawing.wires(port)
        if not wires:
            raise LayoutError(f"the port {port} has no wire to carry its label")
        layer, box = max(wires, key=lambda item: max(item[1][2] - item[1][0], item[1][3] - item[1][1]))
        canvas.text(layer, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2, port)


def draw(size_path):
    sizes, _ = sizes_file.load(size_path)
    check_range(sizes)
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    core = Core(sizes_file.device_sizes(sizes), layout, canvas)
    core.rows()
    core.stack()
    wiring = Wiring(core)
    risers = {"clk": (0,), "clkb": (0,), "clk3": (core.hold.pad("clk3")[0],), "clk2": (core.enable.pad("clk2")[0],),
              "outp": (wiring.outp_x(),)}
    logic, ring, y_track, spans = logic_rows(core, risers)
    core.draw_devices()
    for run in logic.runs():
        run.draw(canvas, core.drawing)
    top = max(run.y + run.reach()[3] for run in logic.runs()) + 450
    core.rings(ring, top, logic)
    wiring.latch_rows()
    wiring.pair_rows()
    wiring.switch_row()
    wiring.spines()
    wiring.web()
    wiring.sources()
    wiring.clocks(y_track)
    core.drawing.mirror()
    logic_wiring(core, wiring, logic, ring, y_track, spans)
    core.drawing.fill_areas(mirrored=False)
    label_ports(core, wiring)
    core.drawing.paint(canvas)
    return layout, core


def main(size_path, out_path):
    try:
        layout, _ = draw(size_path)
    except (LayoutError, sizes_file.SizesError) as error:
        sys.stderr.write(f"layout/comparator.py: {error}\n")
        sys.exit(1)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    print(f"wrote {out_path}")


if __name__ == "__main__":
    main(Path(globals().get("sizes", "design/comparator/sizes.toml")), Path(globals().get("out", "build/gds/comparator.gds")))
