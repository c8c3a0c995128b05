import re
import subprocess

import pytest
from copies import FAULTS, patched_copy
from layouts import ROOT, SIZES, draw_all, environment, generate, sizes_with

from wrasp import topology

METALS = {8, 10, 30, 50}
LABEL_PURPOSE = 25

# run by klayout itself, since the test's own python need not have the klayout module
READER = """
import pya
layout = pya.Layout()
layout.read(gds)
print("tops", " ".join(cell.name for cell in layout.top_cells()))
top = layout.top_cell()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each(pya.Shapes.STexts):
        text = shape.text
        metal = pya.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
        inside = metal.interacting(pya.Region(pya.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() > 0
        print("label", info.layer, info.datatype, text.string, int(inside))
# Magic's input rules for the kit grow Via1, Via2 and Via3 cuts by 110 nm and merge those that then touch
for layer in (19, 29, 49):
    cuts = pya.Region(top.begin_shapes_rec(layout.layer(layer, 0)))
    for group in cuts.sized(round(0.11 / layout.dbu)).merged().each():
        inside = cuts.interacting(pya.Region(group))
        if inside.count() > 1:
            for cut in inside.each():
                centre = cut.bbox().center()
                print("merged", layer, round(centre.x * layout.dbu * 1000), round(centre.y * layout.dbu * 1000))
"""


# the input pair's gates, found from the poly under the inp label: each M3 finger's width beside that of the finger
# across the centre line from it
GATES = """
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
gates = (poly & pya.Region(top.begin_shapes_rec(layout.layer(1, 0)))).merged()
texts = top.shapes(layout.layer(8, 25)).each(pya.Shapes.STexts)
label = next(shape.text for shape in texts if shape.text.string == "inp")
inp = poly.interacting(pya.Region(pya.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
for gate in gates.interacting(inp).each():
    box = gate.bbox()
    for other in gates.interacting(pya.Region(pya.Box(-box.right, box.bottom, -box.left, box.top))).each():
        print("gate", round(box.height() * layout.dbu * 1000), round(other.bbox().height() * layout.dbu * 1000))
"""

# a latch run drawn from device sizes in which one half of the pair is narrowed
UNEVEN = """
import sys
from pathlib import Path
sys.path.insert(0, {root!r})
from layout import comparator
from wrasp import sizes
whole = sizes.device_sizes


def uneven(table):
    found = whole(table)
    size = found[{device!r}]
    found[{device!r}] = sizes.Size(size.w / 2, size.l, size.ng)
    return found


comparator.sizes_file.device_sizes = uneven
comparator.main(Path({sizes!r}), Path({out!r}))
"""


def run_reader(script, gds):
    reader = gds.parent / "reader.py"
    reader.write_text(script)
    read = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-r", str(reader)],
                          capture_output=True, text=True, timeout=300)
    assert read.returncode == 0, read.stderr
    return read.stdout


def input_widths(gds):
    return [(int(m3), int(m4)) for m3, m4 in re.findall(r"^gate (\d+) (\d+)$", run_reader(GATES, gds), re.M)]


def read_layout(gds):
    return run_reader(READER, gds)


def merged_cuts(text):
    return {(int(layer), int(x), int(y)) for layer, x, y in re.findall(r"^merged (\d+) (-?\d+) (-?\d+)$", text, re.M)}


@pytest.fixture(scope="module")
def committed_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "comparator.gds"
    run = generate(SIZES, out)
    assert run.returncode == 0, run.stderr
    return out


@pytest.fixture(scope="module")
def committed_layout(committed_gds):
    return read_layout(committed_gds)


@pytest.fixture(scope="module")
def half_width_input(tmp_path_factory):
    folder = tmp_path_factory.mktemp("half_width_input")
    copy = patched_copy(folder, FAULTS / "half_width_input.patch")
    out = folder / "comparator.gds"
    return generate(copy / "design" / "comparator" / "sizes.toml", out, root=copy), out


def test_committed_sizes_give_one_top_cell_named_comparator(committed_layout):
    tops = re.search(r"^tops (.*)$", committed_layout, re.M)[1].split()
    assert tops == ["comparator"]


def test_every_port_has_a_label_on_metal_in_the_top_cell(committed_layout):
    labels = re.findall(r"^label (\d+) (\d+) (\S+) (\d)$", committed_layout, re.M)
    on_metal = {text for layer, purpose, text, inside in labels
                if int(layer) in METALS and int(purpose) == LABEL_PURPOSE and inside == "1"}
    assert set(topology.PORTS) <= on_metal, f"unlabelled ports: {sorted(set(topology.PORTS) - on_metal)}"


def test_cuts_that_magic_merges_are_mirrored(committed_layout):
    # a merged pair of stacked Via2 cuts in the latch crossing gave vop 25 aF more than von to vss
    merged = merged_cuts(committed_layout)
    assert {(layer, -x, y) for layer, x, y in merged} == merged


@pytest.mark.parametrize("gap, merged", [(220, True), (225, False)])
def test_reader_finds_cuts_that_magic_merges(tmp_path, gap, merged):
    gds = tmp_path / "cuts.gds"
    writer = tmp_path / "writer.py"
    writer.write_text(f"""
import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cuts")
top.shapes(layout.layer(29, 0)).insert(pya.Box(0, 0, 190, 190))
top.shapes(layout.layer(29, 0)).insert(pya.Box(0, 190 + {gap}, 190, 380 + {gap}))
layout.write("{gds}")
""")
    subprocess.run(["klayout", "-zz", "-r", str(writer)], check=True, capture_output=True, timeout=120)
    found = merged_cuts(read_layout(gds))
    assert found == ({(29, 95, 95), (29, 95, 285 + gap)} if merged else set())


@pytest.mark.parametrize("contents", [None, "[input_pair\nw = "])
def test_missing_or_garbled_sizes_fail_without_a_layout(tmp_path, contents):
    sizes = tmp_path / "sizes.toml"
    if contents is not None:
        sizes.write_text(contents)
    out = tmp_path / "comparator.gds"
    run = generate(sizes, out)
    assert run.returncode != 0
    assert "sizes.toml" in run.stderr, run.stderr
    assert not out.exists()


# each case lies just past a limit of the range that the generator draws
RANGE_CASES = [
    ("[input_pair]\nw = 4.0\nl = 0.25\nng = 4", "[input_pair]\nw = 8.2\nl = 0.25\nng = 2", ("input_pair", "w = 8.2")),
    ("[input_pair]\nw = 4.0\nl = 0.25\nng = 4", "[input_pair]\nw = 0.45\nl = 0.25\nng = 2", ("input_pair", "w = 0.45")),
    ("[latch_nmos]\nw = 2.0\nl = 0.25\nng = 2", "[latch_nmos]\nw = 8.2\nl = 0.25\nng = 2", ("latch_nmos", "w = 8.2")),
    ("[latch_nmos]\nw = 2.0\nl = 0.25\nng = 2", "[latch_nmos]\nw = 0.45\nl = 0.25\nng = 1", ("latch_nmos", "w = 0.45")),
    ("[hold_switch]\nw = 3.0", "[hold_switch]\nw = 6.2", ("hold_switch", "w = 6.2")),
    ("[hold_switch]\nw = 3.0\nl = 0.13\nng = 2", "[hold_switch]\nw = 0.45\nl = 0.13\nng = 1", ("hold_switch", "w = 0.45")),
    ("[eval_switch]\nw = 3.0", "[eval_switch]\nw = 0.48", ("eval_switch", "w = 0.48")),
    ("[eval_switch]\nw = 3.0", "[eval_switch]\nw = 6.2", ("eval_switch", "w = 6.2")),
    ("[latch_enable]\nw = 1.0", "[latch_enable]\nw = 2.05", ("latch_enable", "w = 2.05", "0 to 2 um")),
    ("[latch_enable]\nw = 1.0\nl = 0.13", "[latch_enable]\nw = 1.0\nl = 0.505", ("latch_enable", "l = 0.505")),
    ("[latch_enable]\nw = 1.0\nl = 0.13\nng = 1", "[latch_enable]\nw = 2.0\nl = 0.13\nng = 5",
     ("latch_enable", "ng = 5", "1 to 4 fingers")),
    ("[equaliser]\nw = 0.3\nl = 0.13\nng = 1", "[equaliser]\nw = 0.6\nl = 0.13\nng = 2",
     ("equaliser: ng = 2", "one finger a device")),
    ("nmos = { w = 0.3, l = 0.13, ng = 1 }", "nmos = { w = 0.6, l = 0.13, ng = 2 }",
     ("decision_nand.nmos: ng = 2", "one finger a device")),
    ("[latch_nmos]\nw = 2.0\nl = 0.25", "[latch_nmos]\nw = 2.0\nl = 1.005", ("latch_nmos", "l = 1.005")),
    ("[latch_nmos]\nw = 2.0\nl = 0.25", "[latch_nmos]\nw = 2.0\nl = 0.125", ("latch_nmos", "l = 0.125")),
    ("[latch_nmos]\nw = 2.0\nl = 0.25\nng = 2", "[latch_nmos]\nw = 4.5\nl = 0.25\nng = 9", ("latch_nmos", "ng = 9")),
    ("[latch_nmos]\nw = 2.0\nl = 0.25\nng = 2", "[latch_nmos]\nw = 2.0\nl = 0.25\nng = 0", ("latch_nmos", "ng")),
    ("[input_pair]\nw = 4.0\nl = 0.25\nng = 4", "[input_pair]\nw = 4.0\nl = 0.25\nng = 6", ("input_pair", "5 nm grid")),
]


# finger counts and widths that the generator draws, and fingers that the kit's PCell would draw without contacts
DRAWN_CASES = {
    "input_pair_six": ("[input_pair]\nw = 4.0\nl = 0.25\nng = 4", "[input_pair]\nw = 6.0\nl = 0.25\nng = 6"),
    "latch_nmos_three": ("[latch_nmos]\nw = 2.0\nl = 0.25\nng = 2", "[latch_nmos]\nw = 3.0\nl = 0.25\nng = 3"),
    "input_pair_three": ("[input_pair]\nw = 4.0\nl = 0.25\nng = 4", "[input_pair]\nw = 3.0\nl = 0.25\nng = 3"),
    "input_pair_one": ("[input_pair]\nw = 4.0\nl = 0.25\nng = 4", "[input_pair]\nw = 0.5\nl = 0.25\nng = 1"),
    # 0.3 um is the narrowest finger that the PCell contacts on any 5 nm step
    "reset_just_wide_enough": ("[reset]\nw = 0.3", "[reset]\nw = 0.305"),
}
UNSUPPORTED_CASES = {
    "reset": ("[reset]\nw = 0.3", "[reset]\nw = 0.255"),
    "ready_buffer.nmos": ("nmos = { w = 0.2, l = 0.13, ng = 1 }", "nmos = { w = 0.55, l = 0.13, ng = 2 }"),
}


@pytest.fixture(scope="module")
def batch(tmp_path_factory):
    """Every case of RANGE_CASES, DRAWN_CASES and UNSUPPORTED_CASES drawn in one klayout run."""
    text = SIZES.read_text()
    cases = {f"case{index:02d}": (old, new) for index, (old, new, _) in enumerate(RANGE_CASES)}
    cases |= {f"drawn_{name}": pair for name, pair in DRAWN_CASES.items()}
    cases |= {f"unsupported_{index}": pair for index, pair in enumerate(UNSUPPORTED_CASES.values())}
    texts = {}
    for name, (old, new) in cases.items():
        assert old in text, f"the committed sizes have no {old!r}"
        texts[name] = text.replace(old, new, 1)
    return draw_all(tmp_path_factory.mktemp("batch"), texts)


@pytest.mark.parametrize("name", sorted(DRAWN_CASES))
def test_finger_counts_and_widths_inside_the_range_are_drawn(batch, name):
    outcome = batch[f"drawn_{name}"]
    assert outcome[0] == "drawn", outcome
    assert outcome[1] == 1 and outcome[2] > 0


@pytest.mark.parametrize("index", range(len(UNSUPPORTED_CASES)), ids=list(UNSUPPORTED_CASES))
def test_unsupported_fingers_are_refused(batch, index):
    group = list(UNSUPPORTED_CASES)[index]
    outcome = batch[f"unsupported_{index}"]
    assert outcome[0] == "refused" and group in outcome[1], outcome


@pytest.mark.parametrize("index", range(len(RANGE_CASES)), ids=lambda index: RANGE_CASES[index][2][0])
def test_sizes_outside_the_range_are_refused(batch, index):
    outcome = batch[f"case{index:02d}"]
    assert outcome[0] == "refused", outcome
    for word in RANGE_CASES[index][2]:
        assert word in outcome[1], outcome


def test_a_size_outside_the_range_is_refused_without_a_layout(tmp_path):
    old, new, words = RANGE_CASES[0]
    out = tmp_path / "comparator.gds"
    run = generate(sizes_with(tmp_path, old, new), out)
    assert run.returncode != 0
    for word in words:
        assert word in run.stderr, run.stderr
    assert not out.exists()


def test_committed_input_pair_has_one_finger_width(committed_gds):
    widths = input_widths(committed_gds)
    assert len(widths) == 4
    assert all(m3 == m4 for m3, m4 in widths), widths


def test_half_width_input_fault_is_still_drawn(half_width_input):
    # the fault must reach LVS and the benches as a layout, not stop the generator
    run, out = half_width_input
    assert run.returncode == 0, run.stderr
    assert out.stat().st_size > 0


def test_half_width_input_fault_halves_m3_in_both_quarters(half_width_input):
    run, out = half_width_input
    assert run.returncode == 0, run.stderr
    widths = input_widths(out)
    assert len(widths) == 4
    assert all(2 * m3 == m4 for m3, m4 in widths), widths


@pytest.mark.parametrize("kept, halved", [("M1", "M2"), ("M5", "M6")])
def test_latch_run_with_unequal_halves_is_refused(tmp_path, kept, halved):
    out = tmp_path / "comparator.gds"
    driver = tmp_path / "uneven.py"
    driver.write_text(UNEVEN.format(root=str(ROOT), device=halved, sizes=str(SIZES), out=str(out)))
    run = subprocess.run(["klayout", "-zz", "-r", str(driver)], cwd=ROOT, env=environment(tmp_path),
                         capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert f"{kept} and {halved}" in run.stderr, run.stderr
    assert not out.exists()
