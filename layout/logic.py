"""The clock, enable, decision and ready logic above the core: an nmos row over a pmos row, gate by gate, with the
nets between gates on Metal3 tracks over the well ring that separates the rows."""

from layout.devices import LayoutError, nm
from layout.devices import DOWN, PSD_APART, PSD_MERGE, UP, Run

PAD_APART = 420
from wrasp import topology

# gates left to right; each entry holds the nmos and the pmos of one column, a tuple where two devices share a run
COLUMNS = (
    (("M25", "M24"), ("M22", "M23")),
    (("M19", "M21"), ("M18", "M20")),
    (("M32", "M33"), ("M30", "M31")),
    (("M37", "M36"), ("M35", "M34")),
    ("M17", "M16"),
    (("M39", "M41"), ("M38", "M40")),
)
# the first column right of the free middle: the decision gate's two halves stand either side of it
RIGHT = "M37_M36"
# the centre line is left free for the clocks that come up from the core
CENTRE = 500
TRACK = 410
GAP = 300


def single(sizes, layout, name, side):
    device = topology.device(name)
    size = sizes[name]
    strips = [device.source if index % 2 == 0 else device.drain for index in range(size.ng + 1)]
    run = Run(name, device.kind, nm(size.w) // size.ng, nm(size.l), [device.gate] * size.ng, strips,
              {device.gate: side}, {device.gate: -1})
    return run.prepare(layout)


def double(sizes, layout, names, side):
    """Two devices on one diffusion: in series through their shared strip, or in parallel with a shared drain."""
    first, second = (topology.device(name) for name in names)
    size = sizes[first.name]
    if sizes[second.name] != size:
        raise LayoutError(f"{first.name} and {second.name} share a diffusion, so they must have one size")
    count = size.ng
    # two devices in parallel share their drain, which keeps the output strip away from both gate contacts
    if first.drain == second.drain:
        shared = first.drain
    elif first.source in (second.drain, second.source):
        shared = first.source
    else:
        shared = first.drain
    other = first.drain if shared == first.source else first.source
    left = [shared if (count - index) % 2 == 0 else other for index in range(count + 1)]
    far = second.source if shared == second.drain else second.drain
    right = [shared if index % 2 == 0 else far for index in range(count + 1)]
    run = Run("_".join(names), first.kind, nm(size.w) // count, nm(size.l), [first.gate] * count + [second.gate] * count,
              left + right[1:], {first.gate: side, second.gate: side}, {first.gate: -1, second.gate: 1})
    # the end strips of a double leave the run beside the gate contacts, so the contacts stand a Metal2 space further out
    run.beside = PAD_APART
    return run.prepare(layout)


class Logic:
    def __init__(self, sizes, layout):
        self.columns = []
        for nmos, pmos in COLUMNS:
            make = double if isinstance(nmos, tuple) else single
            self.columns.append((make(sizes, layout, nmos, DOWN), make(sizes, layout, pmos, UP)))
        self._place()

    def _place(self):
        """Columns from the left, each nmos above its pmos with their left gate contacts on one line, leaving the
        centre line free."""
        x = None
        placed = []
        for nmos, pmos in self.columns:
            shift = pmos.pad(pmos.gates[0])[0] - pmos.x - (nmos.pad(nmos.gates[0])[0] - nmos.x)
            left = min(pmos.reach()[0], nmos.reach()[0] - shift)
            start = 0 if x is None else x + GAP - left
            pmos.x, nmos.x = start, start + shift
            if placed:
                before = placed[-1][1]
                space = pmos.x - (before.x + before.width)
                if PSD_MERGE <= space < PSD_APART:
                    pmos.x += PSD_APART - space
                    nmos.x += PSD_APART - space
            x = max(pmos.x + pmos.reach()[2], nmos.x + nmos.reach()[2])
            placed.append((nmos, pmos))
        # split at the centre: the columns from RIGHT on move right of the free middle
        middle = next(index for index, (nmos, _) in enumerate(self.columns) if nmos.name == RIGHT)
        left_width = max(max(pmos.x + pmos.reach()[2], nmos.x + nmos.reach()[2]) for nmos, pmos in self.columns[:middle])
        shift_left = -CENTRE - left_width
        right_start = min(min(pmos.x + pmos.reach()[0], nmos.x + nmos.reach()[0]) for nmos, pmos in self.columns[middle:])
        shift_right = CENTRE - right_start
        for index, (nmos, pmos) in enumerate(self.columns):
            offset = shift_left if index < middle else shift_right
            nmos.x += offset
            pmos.x += offset

    def stand(self, y_pmos, y_nmos):
        for nmos, pmos in self.columns:
            pmos.y, nmos.y = y_pmos, y_nmos

    def runs(self):
        return [run for column in self.columns for run in column]

    def pins(self):
        """Every pin of a logic net as (net, x, y, gate): the gate contacts and the strips that leave their run."""
        found = []
        for run in self.runs():
            for net in run.sides:
                found.append((net, *run.pad(net), True))
            for column, net in enumerate(run.strips):
                if net not in INTERNAL:
                    found.append((net, run.strip_x(column), run.y + run.height // 2, False))
        return found


# rails and the nodes inside a stack stay in their run
INTERNAL = ("vdd", "vss", "en1", "dna", "dnb")
