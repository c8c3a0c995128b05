import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from layouts import ROOT, SIZES, sizes_with

from wrasp import floor, sizes, wiring

CASES = ROOT / "tests" / "cases"
EVAL_SWITCH = "[eval_switch]\nw = 3.0\nl = 0.13\nng = 2"

# run by klayout itself, since the test's own python need not have the klayout module: the Metal1 on the device's
# Activ, which is the larger of the two (the other is the tap's)
STRIPS = """
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
def region(number):
    return pya.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
activ = max(region(1).each(), key=lambda polygon: polygon.area())
for polygon in region(8).interacting(pya.Region(activ)).each():
    box = polygon.bbox()
    print("strip", box.left, box.bottom, box.right, box.top)
"""


def run_floor(*args):
    return subprocess.run([sys.executable, "-m", "wrasp.floor", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True)


@pytest.fixture(scope="session")
def eval_switch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("floor_eval_switch")
    found = floor.measure(floor.design_parts(SIZES, ["M14"]), folder, size_path=SIZES, jobs=1)
    return folder, found


@pytest.fixture(scope="session")
def long_finger(tmp_path_factory):
    folder = tmp_path_factory.mktemp("floor_long_finger")
    part = floor.Part("strips", "strips", "nmos", sizes.Size(4.0, 0.13, 1), "d", "g", "s", "b")
    return folder, floor.measure([part], folder, jobs=1)


def bench(folder):
    return wiring.read(folder / "extracted" / "floor_M14.spice", "floor_M14")


def test_floor_of_each_net_is_what_the_wiring_bench_reads(eval_switch):
    folder, found = eval_switch
    read = bench(folder)
    for net in ("xp", "clk", "vrefp", "vdd"):
        assert found.on(net) == pytest.approx(read.on(net), abs=1e-3), net
        assert found.on(net) > 0.01, net
    assert found.total() == pytest.approx(read.total(), abs=1e-3)


def test_command_prints_every_net_and_the_total(eval_switch, tmp_path):
    folder, _ = eval_switch
    run = run_floor("--devices", "M14", "--extracted", folder / "extracted", "--folder", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = {net: float(value) for net, value in re.findall(r"^(\w+) (\d+\.\d+)$", run.stdout, re.M)}
    read = bench(folder)
    for net in ("xp", "clk", "vrefp"):
        assert printed[net] == pytest.approx(read.on(net), abs=1e-3), net
    assert printed["M14"] == pytest.approx(read.total(), abs=1e-3)
    total = float(re.search(r"^total_ff = (\S+)$", run.stdout, re.M)[1])
    assert total == pytest.approx(read.total(), abs=1e-3)


def metal1_sidewall():
    """aF per um and offset in um of the Metal1 sidewall rule in the nominal extraction style."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Magic rules cannot be read"
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    nominal = re.split(r"(?m)^variants \(\)\s*$", tech.read_text(), maxsplit=1)
    assert len(nominal) == 2, f"{tech} has no nominal variant"
    rule = re.search(r"(?m)^\s*defaultsidewall\s+allm1\s+metal1\s+(\S+)\s+(\S+)", nominal[1])
    assert rule, f"{tech} has no Metal1 sidewall rule in its nominal variant"
    return float(rule[1]), float(rule[2])


def test_strip_coupling_is_near_the_hand_estimate(long_finger):
    # the kit's Magic technology file, section extract: a sidewall couples cap * length / (separation + offset)
    folder, found = long_finger
    script = folder / "strips.py"
    script.write_text(STRIPS)
    read = subprocess.run(["klayout", "-zz", "-rd", f"gds={folder / 'gds' / 'strips.gds'}", "-r", str(script)],
                          capture_output=True, text=True)
    assert read.returncode == 0, read.stderr
    strips = sorted(tuple(int(value) for value in line.split()[1:]) for line in read.stdout.splitlines()
                    if line.startswith("strip "))
    assert len(strips) == 2, read.stdout
    (_, bottom, right, top), (left, other_bottom, _, other_top) = strips
    separation = (left - right) / 1000
    length = (min(top, other_top) - max(bottom, other_bottom)) / 1000
    cap, offset = metal1_sidewall()
    estimate = length * cap / (separation + offset)
    extracted = 1000 * found.found["strips"].between("d", "s")
    assert estimate / 1.5 < extracted < estimate * 1.5, (extracted, estimate)


def test_missing_layout_is_named(tmp_path):
    run = run_floor("--devices", "M14", "--layouts", tmp_path, "--folder", tmp_path / "work")
    assert run.returncode != 0
    assert "no layout of M14" in run.stderr and "floor_M14.gds" in run.stderr, run.stderr


def test_missing_netlist_is_named(tmp_path):
    run = run_floor("--devices", "M14", "--extracted", tmp_path, "--folder", tmp_path / "work")
    assert run.returncode != 0
    assert "no extracted netlist of M14" in run.stderr, run.stderr


def test_garbled_netlist_is_named_with_its_line(tmp_path):
    shutil.copy(CASES / "floor_garbled.spice", tmp_path / "floor_M14.spice")
    run = run_floor("--devices", "M14", "--extracted", tmp_path, "--folder", tmp_path / "work")
    assert run.returncode != 0
    assert "floor_M14.spice:6" in run.stderr and "Cw1" in run.stderr, run.stderr


def test_unknown_device_is_named(tmp_path):
    run = run_floor("--devices", "M14", "M42", "--folder", tmp_path)
    assert run.returncode != 0
    assert "no device M42" in run.stderr, run.stderr


@pytest.mark.parametrize("contents", [None, "[eval_switch\nw = "])
def test_missing_or_garbled_sizes_are_named(tmp_path, contents):
    path = tmp_path / "sizes.toml"
    if contents is not None:
        path.write_text(contents)
    run = run_floor("--sizes", path, "--devices", "M14", "--folder", tmp_path / "work")
    assert run.returncode != 0
    assert str(path) in run.stderr, run.stderr


@pytest.mark.parametrize("size, refused", [
    ("w = 6.01\nl = 0.13\nng = 2", "w = 6.01 um is outside"),
    ("w = 3.0\nl = 1.005\nng = 2", "l = 1.005 um is outside"),
    ("w = 2.7\nl = 0.13\nng = 9", "ng = 9 is outside"),
])
def test_size_just_past_the_range_is_refused(tmp_path, size, refused):
    path = sizes_with(tmp_path, EVAL_SWITCH, f"[eval_switch]\n{size}")
    run = run_floor("--sizes", path, "--devices", "M14", "--folder", tmp_path / "work")
    assert run.returncode != 0
    assert "eval_switch" in run.stderr and refused in run.stderr, run.stderr
    assert not (tmp_path / "work" / "gds" / "floor_M14.gds").exists()


@pytest.mark.parametrize("size", ["w = 6.0\nl = 0.13\nng = 2", "w = 3.0\nl = 1.0\nng = 2", "w = 2.4\nl = 0.13\nng = 8"])
def test_size_at_the_edge_of_the_range_passes_the_check(tmp_path, size):
    # with an empty folder of layouts the run stops at the first missing layout, after the range check
    path = sizes_with(tmp_path, EVAL_SWITCH, f"[eval_switch]\n{size}")
    run = run_floor("--sizes", path, "--devices", "M14", "--layouts", tmp_path, "--folder", tmp_path / "work")
    assert run.returncode != 0
    assert "no layout of M14" in run.stderr, run.stderr


def table_part(fingers):
    return floor.Part(f"cell{fingers}", f"cell{fingers}", "nmos", sizes.Size(0.5 * fingers, 0.13, fingers), "d", "g",
                      "s", "b")


def wiring_of(**pairs):
    found = wiring.Wiring()
    for key, value in pairs.items():
        found.pairs[frozenset(key)] += value
    return found


def test_per_finger_is_half_the_difference_of_five_and_three_fingers():
    parts = [table_part(3), table_part(5)]
    found = floor.Floor({"cell3": wiring_of(gs=0.030, ds=0.200, sb=0.050),
                         "cell5": wiring_of(gs=0.050, ds=0.300, sb=0.046)})
    [row] = floor.per_finger(found, parts)
    values = dict(zip(floor.TABLE_COLUMNS, row))
    assert (values["kind"], values["l_um"], values["finger_um"]) == ("nmos", "0.13", "0.5")
    assert float(values["gs_af"]) == pytest.approx(10)
    assert float(values["ds_af"]) == pytest.approx(50)
    assert float(values["sb_af"]) == pytest.approx(-2)
    assert float(values["gd_af"]) == 0


def test_per_finger_needs_both_finger_counts():
    with pytest.raises(floor.FloorError, match="with 3 and 5 fingers"):
        floor.per_finger(floor.Floor({"cell3": wiring_of(gs=0.03)}), [table_part(3)])
