"""Wiring floor: the extracted capacitance that the kit's PCells carry by themselves, device by device and net by net.

Run as `python3 -m wrasp.floor`; `--help` lists the options.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from wrasp import devices, topology, wiring
from wrasp import sizes as sizes_file

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "layout" / "floor.py"
LIMITS = "signoff/comparator.limits.toml"
SIZES = ROOT / "design" / "comparator" / "sizes.toml"
FOLDER = ROOT / "build" / "floor"
PREFIX = "floor_"
PROCESSES = 2
WRITTEN = "written by python3 -m wrasp.floor"

# signoff names the substrate of a cell without a substrate tap so; in the comparator the guard ring ties it to vss
UNTIED = "untied_substrate"
SUBSTRATE = "vss"

# per-finger table: the floor of five fingers less that of three, halved, so that the tap, the gate contact and the
# ends of the combs drop out
TABLE_WIDTHS = (0.3, 0.5, 1.0, 1.5)
TABLE_FINGERS = (3, 5)
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"), ("gate", "bulk"), ("drain", "bulk"),
         ("source", "bulk"))
TABLE_COLUMNS = ("kind", "l_um", "finger_um", *(f"{one[0]}{other[0]}_af" for one, other in PAIRS))


class FloorError(Exception):
    pass


@dataclass(frozen=True)
class Part:
    """One device drawn alone in a cell of its own."""
    name: str
    cell: str
    kind: str
    size: sizes_file.Size
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def nets(self):
        return list(dict.fromkeys((self.drain, self.gate, self.source, self.bulk)))

    def schematic(self):
        model = topology.MODELS[self.kind]
        return (f"* {self.name} alone, {WRITTEN}\n.subckt {self.cell} {' '.join(self.nets)}\n"
                f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {model} w={self.size.w:g}u "
                f"l={self.size.l:g}u ng={self.size.ng} m=1\n.ends\n")


def design_parts(size_path, names=None):
    """The topology's devices, or those named, at the sizes of size_path."""
    known = [device.name for device in topology.DEVICES]
    unknown = [name for name in names or () if name not in known]
    if unknown:
        raise FloorError(f"the topology has no device {', '.join(unknown)} (it holds {known[0]} to {known[-1]})")
    try:
        sizes, _ = sizes_file.load(size_path)
    except sizes_file.SizesError as error:
        raise FloorError(str(error)) from None
    by_device = sizes_file.device_sizes(sizes)
    parts = []
    for name in names or known:
        device = topology.device(name)
        parts.append(Part(name, PREFIX + name, device.kind, by_device[name], device.drain, device.gate, device.source,
                          device.bulk))
    return parts


def table_parts():
    """Devices of every kind, device-table length and table finger width, at three and at five fingers."""
    parts = []
    for kind in topology.MODELS:
        for length in devices.GRID.lengths:
            for width in TABLE_WIDTHS:
                for fingers in TABLE_FINGERS:
                    cell = f"table_{kind}_{round(length * 1000)}_{round(width * 1000)}_{fingers}"
                    size = sizes_file.Size(round(width * fingers, 6), length, fingers)
                    parts.append(Part(cell, cell, kind, size, "d", "g", "s", "b"))
    return parts


# tools

def _environment(scratch):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FloorError("PDK_ROOT is not set (the folder that holds ihp-sg13g2)")
    for tool in ("klayout", "signoff"):
        if not shutil.which(tool):
            raise FloorError(f"{tool} is not on PATH")
    # the kit's PCell library loads through the temporary folder, which other klayout runs must not share
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", TMPDIR=str(scratch),
                KLAYOUT_PATH=str(Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"))


def _run(command, environment, what):
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    if done.returncode:
        said = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()
        raise FloorError(f"{what} failed (exit {done.returncode}): " + "\n".join(said[-20:]))
    return done.stdout


def _generator(settings, environment):
    command = ["klayout", "-zz"]
    for key, value in settings.items():
        command += ["-rd", f"{key}={value}"]
    return _run(command + ["-r", str(GENERATOR)], environment, "layout/floor.py")


def draw(parts, folder, environment, size_path=None):
    """Draw each part into folder/gds, from the sizes file for the design's devices, else from a plan file."""
    out = folder / "gds"
    for part in parts:
        (out / f"{part.cell}.gds").unlink(missing_ok=True)
    if size_path is not None:
        _generator({"sizes": Path(size_path).resolve(), "out": out, "devices": ",".join(part.name for part in parts)},
                   environment)
    else:
        plan = folder / "plan.toml"
        lines = [f"# devices for layout/floor.py, {WRITTEN}", ""]
        for part in parts:
            lines += ["[[cell]]", f'name = "{part.cell}"', f'kind = "{part.kind}"', f"w = {part.size.w!r}",
                      f"l = {part.size.l!r}", f"ng = {part.size.ng}",
                      *(f'{terminal} = "{getattr(part, terminal)}"' for terminal in TERMINALS), ""]
        plan.write_text("\n".join(lines))
        _generator({"plan": plan, "out": out}, environment)
    return out


def check(size_path, parts, environment):
    """Hold the sizes against the range that the comparator's layout draws, without drawing."""
    _generator({"sizes": Path(size_path).resolve(), "check": 1, "devices": ",".join(part.name for part in parts)},
               environment)


def extract(parts, layouts, folder, environment, jobs=PROCESSES):
    """Extract every part as signoff extracts the comparator, into folder/extracted."""
    schematics = folder / "schematic"
    schematics.mkdir(parents=True, exist_ok=True)
    lines = [f"# devices drawn alone for signoff extract, {WRITTEN}", f'include = "{LIMITS}"', 'name = "floor"', ""]
    for part in parts:
        layout = Path(layouts) / f"{part.cell}.gds"
        if not layout.is_file():
            raise FloorError(f"no layout of {part.name} at {layout}")
        schematic = schematics / f"{part.cell}.spice"
        schematic.write_text(part.schematic())
        lines += ["[[cell]]", f'name = "{part.cell}"', f'layout = "{layout.resolve()}"',
                  f'schematic = "{schematic.resolve()}"', f'ports = "{" ".join(part.nets)}"', ""]
    config = folder / "floor.toml"
    config.write_text("\n".join(lines))
    extracted = folder / "extracted"
    for part in parts:
        (extracted / f"{part.cell}.spice").unlink(missing_ok=True)
    _run(["signoff", "extract", str(config.resolve()), *(part.cell for part in parts), "-j", str(jobs),
          "--out", str((folder / "signoff").resolve()), "--to", str(extracted.resolve())], environment,
         "signoff extract")
    return extracted


# reading

def read(part, path):
    """The capacitors of one part's extracted netlist, with the untied substrate named as in the comparator."""
    path = Path(path)
    if not path.is_file():
        raise FloorError(f"no extracted netlist of {part.name} at {path}")
    try:
        found = wiring.read(path, part.cell)
    except wiring.WiringError as error:
        raise FloorError(str(error)) from None
    missing = [net for net in part.nets if net not in found.nets]
    if missing:
        raise FloorError(f"{path}: the extracted {part.cell} has no net {', '.join(missing)}")
    renamed = wiring.Wiring(nets={SUBSTRATE if net == UNTIED else net for net in found.nets})
    for pair, value in found.pairs.items():
        renamed.pairs[frozenset(SUBSTRATE if net == UNTIED else net for net in pair)] += value
    return renamed


class Floor:
    """The wiring of every part, in fF, summed net by net."""

    def __init__(self, found):
        self.found = dict(found)

    def on(self, net):
        return sum(part.on(net) for part in self.found.values())

    def nets(self):
        return sorted({net for part in self.found.values() for pair in part.pairs for net in pair})

    def total(self):
        return sum(part.total() for part in self.found.values())

    def between(self, one, other):
        return sum(part.between(one, other) for part in self.found.values())

    def lines(self):
        lines = ["net floor_ff"]
        for net in sorted(self.nets(), key=lambda net: (-self.on(net), net)):
            lines.append(f"{net} {self.on(net):.4f}")
        lines.append(f"total_ff = {self.total():.4f}")
        lines.append(f"von_to_vop_ff = {self.between('von', 'vop'):.4f}")
        lines.append("device floor_ff")
        for name, part in self.found.items():
            lines.append(f"{name} {part.total():.4f}")
        return lines


def measure(parts, folder, size_path=None, layouts=None, extracted=None, jobs=PROCESSES):
    """Draw, extract and read the parts; a folder of layouts or of extracted netlists skips the steps before it, and
    the sizes are then only held against the layout's range."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="klayout.", dir=folder))
    try:
        environment = _environment(scratch)
        if layouts is None and extracted is None:
            layouts = draw(parts, folder, environment, size_path)
        elif size_path is not None:
            check(size_path, parts, environment)
        if extracted is None:
            extracted = extract(parts, layouts, folder, environment, jobs)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return Floor({part.name: read(part, Path(extracted) / f"{part.cell}.spice") for part in parts})


def per_finger(floor, parts):
    """Rows of the per-finger table: for each kind, length and finger width, each terminal pair's floor per finger."""
    by_key = {}
    for part in parts:
        key = (part.kind, part.size.l, round(part.size.finger_width, 6))
        by_key.setdefault(key, {})[part.size.ng] = floor.found[part.name]
    few, many = TABLE_FINGERS
    rows = []
    for (kind, length, finger), found in by_key.items():
        if set(found) != set(TABLE_FINGERS):
            raise FloorError(f"the table needs {kind} at l = {length:g} um, finger {finger:g} um with {few} and {many} "
                             "fingers")
        row = [kind, f"{length:g}", f"{finger:g}"]
        for one, other in PAIRS:
            nets = (one[0], other[0])
            step = (found[many].between(*nets) - found[few].between(*nets)) / (many - few)
            row.append(f"{1000 * step:.3f}")
        rows.append(row)
    return rows


def write_table(path, rows, command):
    text = [f"# generated by {command}; the floor of one finger in aF, half the difference between five and three "
            "fingers extracted by signoff extract; do not edit",
            ",".join(TABLE_COLUMNS), *(",".join(row) for row in rows)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wrasp.floor",
                                     description="extracted capacitance of each device of the comparator drawn alone")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes.toml of the comparator (default the committed one)")
    parser.add_argument("--devices", nargs="+", metavar="NAME", help="devices of the topology (default every one)")
    parser.add_argument("--folder", help="work folder (default build/floor/design for the committed sizes, else "
                                         "build/floor/STEM of the sizes file)")
    given = parser.add_mutually_exclusive_group()
    given.add_argument("--layouts", help="folder of floor_NAME.gds to extract instead of drawing them")
    given.add_argument("--extracted", help="folder of floor_NAME.spice to read instead of drawing and extracting")
    given.add_argument("--table", metavar="CSV", help="write the per-finger table of every kind, length and finger "
                                                      "width instead")
    parser.add_argument("-j", "--jobs", type=int, default=PROCESSES, help=f"Magic processes (default {PROCESSES})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        if args.table:
            parts = table_parts()
            floor = measure(parts, Path(args.folder or FOLDER / "table"), jobs=args.jobs)
            write_table(args.table, per_finger(floor, parts), f"python3 -m wrasp.floor --table {args.table}")
            print(f"wrote {args.table}")
            return 0
        parts = design_parts(args.sizes, args.devices)
        path = Path(args.sizes).resolve()
        folder = Path(args.folder or FOLDER / ("design" if path == SIZES.resolve() else path.stem))
        floor = measure(parts, folder, size_path=args.sizes, layouts=args.layouts, extracted=args.extracted,
                        jobs=args.jobs)
    except FloorError as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1
    print("\n".join(floor.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
