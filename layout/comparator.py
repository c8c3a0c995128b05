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
# a layout whose wires do not fit is drawn again with this much more room (nm) in every channel, a few times
SPARE = 420
RETRIES = 2


def draw(size_path):
    sizes, _ = sizes_file.load(size_path)
    by_device = sizes_file.device_sizes(sizes)
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    for attempt in range(RETRIES + 1):
        top.clear()
        plan = floorplan.build(by_device, layout)
        channels = wiring.plan_channels(plan, floorplan.well_half(plan))
        floorplan.place(plan, channels, attempt * SPARE)
        for unit in plan.units:
            unit.draw(canvas)
        devices.well_ring(canvas, plan.well)
        devices.guard_ring(canvas, plan.ring)
        try:
            router = wiring.route(plan, canvas)
        except LayoutError as error:
            if attempt == RETRIES:
                raise LayoutError(f"{error}, even with {attempt * SPARE} nm more in every channel") from None
            continue
        wiring.label_ports(plan, router, canvas)
        return layout, plan


def main(size_path, out_path, generator=draw, name="layout/comparator.py"):
    try:
        layout, _ = generator(size_path)
    except (LayoutError, sizes_file.SizesError) as error:
        sys.stderr.write(f"{name}: {error}\n")
        sys.exit(1)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    print(f"wrote {out_path}")


if __name__ == "__main__":
    main(Path(globals().get("sizes", "design/comparator/sizes.toml")), Path(globals().get("out", "build/gds/comparator.gds")))
