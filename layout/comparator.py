import sys
from pathlib import Path

import pya

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from layout import devices, floorplan, wiring  # noqa: E402
from layout.devices import Canvas, LayoutError  # noqa: E402
from wrasp import sizes as sizes_file  # noqa: E402

TOP = "comparator"
TECHNOLOGY = "sg13g2"
# a floorplan whose wires find no way is tried again with this many more tracks in every gap, one at a time
SPARE_TRACKS = 3


def draw(size_path):
    sizes, _ = sizes_file.load(size_path)
    by_device = sizes_file.device_sizes(sizes)
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    for spare in range(SPARE_TRACKS + 1):
        top.clear()
        plan = floorplan.build(by_device)
        floorplan.place(plan, layout, wiring.extra_gaps(plan), spare)
        for unit in plan.units:
            unit.draw(canvas)
        devices.well_ring(canvas, plan.well)
        devices.guard_ring(canvas, plan.ring)
        try:
            router = wiring.route(plan, canvas)
        except LayoutError as error:
            if spare == SPARE_TRACKS:
                raise LayoutError(f"{error}, even with {spare} more tracks in every gap") from None
            continue
        wiring.label_ports(plan, router, canvas)
        return layout, plan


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
