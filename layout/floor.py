import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pya

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from layout.comparator import check_device, check_range  # noqa: E402
from layout.devices import BAR, CONT, PSD_OVER_RING, STRIP_PAD, UP, Canvas, LayoutError, Run, nm  # noqa: E402
from wrasp import sizes as sizes_file  # noqa: E402
from wrasp import topology  # noqa: E402

TECHNOLOGY = "sg13g2"
PREFIX = "floor_"
KINDS = ("nmos", "pmos")
PLAN_KEYS = ("name", "kind", "drain", "gate", "source", "bulk")
NUMBERS = ("w", "l", "ng")

# the combs (nm): the source comb below the run, the drain comb above the gate bar
COMB = 300
COMB_HALF = 120
OVER_BAR = 100
# the tap stands under the first strip, this far below the Activ; its side gives Activ the area of Act.d
TAP_BELOW = 700
TAP = 350
# Metal1 area of M1.d (nm2)
METAL1_AREA = 90_000
# Magic spreads a wire's fringe over this halo (sidehalo of the kit's extraction rules, section extract), so the
# n-well reaches that far past the drawing and the fringe of a pmos lands on its well as inside the comparator's
WELL_REACH = 8000
METAL1_SPACE = 180


@dataclass(frozen=True)
class Part:
    """One device drawn alone: its cell name, kind, size and terminal nets."""
    cell: str
    kind: str
    size: sizes_file.Size
    drain: str
    gate: str
    source: str
    bulk: str


class Metal1:
    """Metal1 of the cell by net, with the spacing between nets checked as each box is drawn."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.boxes = []

    def block(self, layer, box, net):
        if layer == "metal1":
            self.boxes.append((tuple(box), net))

    def draw(self, layer, box, net, mirrored=False):
        box = (min(box[0], box[2]), min(box[1], box[3]), max(box[0], box[2]), max(box[1], box[3]))
        for other, owner in self.boxes:
            if owner != net and _distance(box, other) < METAL1_SPACE:
                raise LayoutError(f"Metal1 of {net} at {_microns(box)} comes too near {owner} at {_microns(other)}")
        self.block(layer, box, net)
        self.canvas.box(layer, *box)


def _distance(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return math.hypot(dx, dy)


def _microns(box):
    return "(" + ", ".join(f"{value / 1000:g}" for value in box) + ") um"


def strips(part):
    return [part.source if index % 2 == 0 else part.drain for index in range(part.size.ng + 1)]


def extend(metal, run, column, y):
    x = run.strip_x(column)
    metal.draw("metal1", (x - 80, min(y, run.y), x + 80, max(y, run.y + run.height)), run.strips[column])


def comb(metal, run, columns, y):
    """The strips of columns carried to a comb centred at height y."""
    for column in columns:
        extend(metal, run, column, y + (COMB_HALF if y > run.y else -COMB_HALF))
    if len(columns) > 1:
        net = run.strips[columns[0]]
        left, right = run.strip_x(columns[0]) - 80, run.strip_x(columns[-1]) + 80
        metal.draw("metal1", (left, y - COMB_HALF, right, y + COMB_HALF), net)


def tap(canvas, metal, part, x, y):
    """A tap on the bulk net of one contact centred at (x, y): p+ in the substrate, n+ in the n-well."""
    half = TAP // 2
    canvas.box("activ", x - half, y - half, x + half, y + half)
    canvas.centred("cont", x, y, CONT, CONT)
    metal.draw("metal1", (x - half, y - half, x + half, y + half), part.bulk)
    if part.kind == "nmos":
        canvas.centred("psd", x, y, TAP + 2 * PSD_OVER_RING, TAP + 2 * PSD_OVER_RING)


def draw_part(layout, part):
    if part.drain == part.bulk:
        raise LayoutError(f"{part.cell}: a drain on the bulk net ({part.bulk}) is not drawn by the floor generator")
    top = layout.create_cell(part.cell)
    canvas = Canvas(layout, top)
    metal = Metal1(canvas)
    size = part.size
    run = Run(part.cell, part.kind, nm(size.w) // size.ng, nm(size.l), [part.gate] * size.ng, strips(part),
              {part.gate: UP}, {part.gate: -1})
    run.prepare(layout)
    run.draw(canvas, metal)

    sources, drains = run.columns(part.source), run.columns(part.drain)
    source_y = run.y - COMB
    if len(sources) > 1:
        comb(metal, run, sources, source_y)
    if len(drains) > 1:
        comb(metal, run, drains, run.bar_y(part.gate) + BAR // 2 + OVER_BAR + COMB_HALF)

    tap_x, tap_y = run.strip_x(0), run.y - TAP_BELOW - TAP // 2
    tap(canvas, metal, part, tap_x, tap_y)
    if part.source == part.bulk:
        # the design's own tie of the source to its rail, drawn as short as the tap allows
        low = source_y - COMB_HALF if len(sources) > 1 else run.y
        metal.draw("metal1", (tap_x - 80, tap_y, tap_x + 80, low), part.source)
    for net, columns in ((part.source, sources), (part.drain, drains)):
        if len(columns) == 1 and net != part.bulk and 160 * run.height < METAL1_AREA:
            x, y = run.strip_x(columns[0]), run.y + run.height // 2
            metal.draw("metal1", (x - STRIP_PAD[0] // 2, y - STRIP_PAD[1] // 2, x + STRIP_PAD[0] // 2,
                                  y + STRIP_PAD[1] // 2), net)

    if part.kind == "pmos":
        box = pya.Box()
        for name in ("activ", "poly", "metal1"):
            box += top.bbox_per_layer(canvas.index(name))
        scale = canvas.scale
        canvas.box("nwell", box.left // scale - WELL_REACH, box.bottom // scale - WELL_REACH,
                   box.right // scale + WELL_REACH, box.top // scale + WELL_REACH)

    gate_x, gate_y = run.pad(part.gate)
    labels = {part.gate: (gate_x, gate_y), part.bulk: (tap_x, tap_y),
              part.drain: (run.strip_x(drains[0]), run.y + run.height // 2)}
    labels.setdefault(part.source, (run.strip_x(sources[0]), run.y + run.height // 2))
    for net, (x, y) in labels.items():
        canvas.text("metal1", x, y, net)
    # a label on a strip needs Metal1 of the top cell under it, which is the strip again
    for column in {drains[0], sources[0]}:
        x = run.strip_x(column)
        metal.draw("metal1", (x - 80, run.y, x + 80, run.y + run.height), run.strips[column])
    return top


def design_parts(size_path, names):
    """The topology's devices at the sizes of size_path, each in a cell of its own."""
    sizes, _ = sizes_file.load(size_path)
    check_range(sizes)
    by_device = sizes_file.device_sizes(sizes)
    chosen = names or [device.name for device in topology.DEVICES]
    parts = []
    for name in chosen:
        try:
            device = topology.device(name)
        except KeyError:
            raise LayoutError(f"the topology has no device {name}") from None
        parts.append(Part(PREFIX + device.name, device.kind, by_device[device.name], device.drain, device.gate,
                          device.source, device.bulk))
    return parts


def plan_parts(plan_path):
    """Devices listed in a plan file, one [[cell]] each with name, kind, w, l, ng, drain, gate, source and bulk."""
    try:
        plan = tomllib.loads(Path(plan_path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"{plan_path}: cannot read the plan ({error})") from None
    cells = plan.get("cell", [])
    if not isinstance(cells, list) or not all(isinstance(entry, dict) for entry in cells):
        raise LayoutError(f"{plan_path}: the plan's cells must be [[cell]] tables")
    parts = []
    for number, entry in enumerate(cells, 1):
        missing = [key for key in (*PLAN_KEYS, *NUMBERS) if key not in entry]
        if missing:
            raise LayoutError(f"{plan_path}: cell {number} has no {', '.join(missing)}")
        if entry["kind"] not in KINDS:
            raise LayoutError(f"{plan_path}: cell {entry['name']} has kind {entry['kind']!r}, not nmos or pmos")
        if not all(isinstance(entry[key], (int, float)) and not isinstance(entry[key], bool) for key in NUMBERS):
            raise LayoutError(f"{plan_path}: cell {entry['name']} needs numbers for w, l and ng")
        size = sizes_file.Size(float(entry["w"]), float(entry["l"]), int(entry["ng"]))
        check_device(entry["name"], size)
        parts.append(Part(entry["name"], entry["kind"], size, entry["drain"], entry["gate"], entry["source"],
                          entry["bulk"]))
    if not parts:
        raise LayoutError(f"{plan_path}: the plan lists no cell")
    return parts


def write(parts, folder):
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    tops = [draw_part(layout, part) for part in parts]
    folder.mkdir(parents=True, exist_ok=True)
    for part, top in zip(parts, tops):
        options = pya.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        path = folder / f"{part.cell}.gds"
        layout.write(str(path), options)
        print(f"wrote {path}")


def main():
    settings = globals()
    out = Path(settings.get("out", "build/floor/gds"))
    try:
        if "plan" in settings:
            parts = plan_parts(settings["plan"])
        else:
            names = [name for name in settings.get("devices", "").split(",") if name]
            parts = design_parts(Path(settings.get("sizes", "design/comparator/sizes.toml")), names)
        if settings.get("check"):
            print(f"{len(parts)} devices within the range that the layout draws")
            return
        write(parts, out)
    except (LayoutError, sizes_file.SizesError) as error:
        sys.stderr.write(f"layout/floor.py: {error}\n")
        sys.exit(1)


if __name__ == "__main__":
    main()
