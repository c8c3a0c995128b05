"""The clock, enable, decision and ready logic above the core: an nmos row over a pmos row, gate by gate, with the
decision gate on the centre line and the nets between gates on Metal3 tracks across both rows."""

from layout.devices import DOWN, UP, LayoutError, Run, nm
from wrasp import topology

# columns from the centre line outward, each the nmos and the pmos of one gate, a tuple where two devices share a run
LEFT = (
    (("M19", "M21"), ("M18", "M20")),
    (("M25", "M24"), ("M22", "M23")),
)
RIGHT = (
    ("M17", "M16"),
    (("M39", "M41"), ("M38", "M40")),
)
# the decision gate's two halves as one run of each kind, a mirror image of itself
DECISION = (("M32", "M33", "M37", "M36"), ("M30", "M31", "M35", "M34"))
GAP = 300
# the end strips of a double and of the decision gate leave the run beside the gate contacts, so the contacts stand
# a Metal2 space further out
PAD_APART = 420
# rails and the nodes inside a stack stay in their run
INTERNAL = ("vdd", "vss", "en1", "dna", "dnb")


def single(sizes, layout, name, side):
    device = topology.device(name)
    size = sizes[name]
    strips = [device.source if index % 2 == 0 else device.drain for index in range(size.ng + 1)]
    run = Run(name, device.kind, nm(size.w) // size.ng, nm(size.l), [device.gate] * size.ng, strips,
              {device.gate: side}, {device.gate: -1})
    return run.prepare(layout)


def shared_strip(first, second):
    """The net of the strip that two devices on one diffusion share, first's other net and second's other net. Two
    devices in parallel share their drain, which keeps the output strip away from both gate contacts."""
    if first.drain == second.drain:
        shared = first.drain
    elif first.source in (second.drain, second.source):
        shared = first.source
    else:
        shared = first.drain
    other = first.drain if shared == first.source else first.source
    far = second.source if shared == second.drain else second.drain
    return shared, other, far


def double(sizes, layout, names, side):
    """Two devices on one diffusion: in series through their shared strip, or in parallel with a shared drain."""
    first, second = (topology.device(name) for name in names)
    size = sizes[first.name]
    if sizes[second.name] != size:
        raise LayoutError(f"{first.name} and {second.name} share a diffusion, so they must have one size")
    count = size.ng
    shared, other, far = shared_strip(first, second)
    left = [shared if (count - index) % 2 == 0 else other for index in range(count + 1)]
    right = [shared if index % 2 == 0 else far for index in range(count + 1)]
    run = Run("_".join(names), first.kind, nm(size.w) // count, nm(size.l), [first.gate] * count + [second.gate] * count,
              left + right[1:], {first.gate: side, second.gate: side}, {first.gate: -1, second.gate: 1})
    run.beside = PAD_APART
    return run.prepare(layout)


def decision(sizes, layout, names, side):
    """The decision gate's four devices of one kind on one diffusion across the centre line: the left half's two, then
    their mirrors. The gates alternate, so outp has its bar on side and its contact at the left end, outn the other
    side and the right end."""
    devices = [topology.device(name) for name in names]
    size = sizes[names[0]]
    if any(sizes[name] != size for name in names):
        raise LayoutError(f"{', '.join(names)} share a diffusion, so they must have one size")
    if size.ng != 1:
        raise LayoutError(f"{names[0]}: the decision gate is drawn with one finger a device, not {size.ng}")
    first, second = devices[0], devices[1]
    shared, outer, far = shared_strip(first, second)
    left = [outer, shared, far]
    strips = left + [topology.mirror(net) for net in left[::-1]][1:]
    gates = [first.gate, second.gate, topology.mirror(second.gate), topology.mirror(first.gate)]
    if [device.gate for device in devices] != gates or strips[1:4:2] != [shared, topology.mirror(shared)]:
        raise LayoutError(f"{', '.join(names)} are not two halves that mirror each other")
    run = Run("_".join(names), first.kind, nm(size.w), nm(size.l), gates, strips,
              {first.gate: side, second.gate: -side}, {first.gate: -1, second.gate: 1})
    run.beside = PAD_APART
    return run.prepare(layout)


def make(sizes, layout, names, side):
    if isinstance(names, str):
        return single(sizes, layout, names, side)
    return double(sizes, layout, names, side)


class Logic:
    def __init__(self, sizes, layout):
        self.centre = (decision(sizes, layout, DECISION[0], DOWN), decision(sizes, layout, DECISION[1], UP))
        self.left = [(make(sizes, layout, nmos, DOWN), make(sizes, layout, pmos, UP)) for nmos, pmos in LEFT]
        self.right = [(make(sizes, layout, nmos, DOWN), make(sizes, layout, pmos, UP)) for nmos, pmos in RIGHT]
        self.columns = [self.centre, *self.left, *self.right]
        self._place()

    def _place(self):
        """The decision gate centred on the centre line, the other columns outward from it, each nmos above its pmos
        with their left gate contacts on one line."""
        for run in self.centre:
            run.x = -run.width // 2
        low = min(run.x + run.reach()[0] for run in self.centre) - GAP
        high = max(run.x + run.reach()[2] for run in self.centre) + GAP
        for nmos, pmos in self.left:
            shift = self._shift(nmos, pmos)
            pmos.x = low - max(pmos.reach()[2], shift + nmos.reach()[2])
            nmos.x = pmos.x + shift
            low = min(pmos.x + pmos.reach()[0], nmos.x + nmos.reach()[0]) - GAP
        for nmos, pmos in self.right:
            shift = self._shift(nmos, pmos)
            pmos.x = high - min(pmos.reach()[0], shift + nmos.reach()[0])
            nmos.x = pmos.x + shift
            high = max(pmos.x + pmos.reach()[2], nmos.x + nmos.reach()[2]) + GAP

    @staticmethod
    def _shift(nmos, pmos):
        return pmos.pad(pmos.gates[0])[0] - pmos.x - (nmos.pad(nmos.gates[0])[0] - nmos.x)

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
