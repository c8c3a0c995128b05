import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import spice
from wrasp import topology, wiring

ROOT = Path(__file__).resolve().parents[1]
KNOWN = Path(__file__).parent / "cases" / "wiring_known.spice"
ROWS = [row for row in tomllib.loads((ROOT / "signoff" / "comparator.toml").read_text())["spec"]
        if row["figure"].startswith("wiring.") and "max" in row]

# every budgeted net on a device, and no capacitor yet
BARE = """.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos w=1u l=0.25u ng=1
XM2 vop von vss vss sg13_lv_nmos w=1u l=0.25u ng=1
XM7 von clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM8 vop clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM11 vl clk2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM9 sp clk3 xp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
{capacitors}
.ends
"""


def netlist(tmp_path, capacitors, name="case.spice"):
    path = tmp_path / name
    path.write_text(BARE.format(capacitors="\n".join(capacitors)))
    return path


def bench(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "wrasp.wiring", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=os.environ | (environment or {}))


def test_known_capacitors():
    found = wiring.figures(wiring.read(KNOWN))
    expected = {"von_ff": 1.2, "vop_ff": 1.194, "latch_coupling_ff": 0.5, "latch_difference_af": 6,
                "neighbour_difference_af": 10, "clk_ff": 0.5, "clk2_ff": 0.3, "clk3_ff": 0.2, "total_ff": 2.884}
    assert found == pytest.approx(expected, abs=1e-9)


def test_capacitor_between_signal_nets_counts_on_both_and_to_a_rail_once(tmp_path):
    found = wiring.figures(wiring.read(netlist(tmp_path, ["C1 von clk 1f", "C2 clk vss 2f", "C3 von vdd 0.5f"])))
    assert found["von_ff"] == pytest.approx(1.5)
    assert found["clk_ff"] == pytest.approx(3)
    assert found["total_ff"] == pytest.approx(3.5)


def test_parallel_capacitors_add(tmp_path):
    found = wiring.figures(wiring.read(netlist(tmp_path, ["C1 von vop 0.1f", "C2 vop von 0.2f"])))
    assert found["latch_coupling_ff"] == pytest.approx(0.3)
    assert found["von_ff"] == found["vop_ff"] == pytest.approx(0.3)


@pytest.mark.parametrize("clk_af, sp_af", [(10, 4), (4, 10)])
@pytest.mark.parametrize("heavier", ["von", "vop"])
def test_larger_neighbour_difference_wins(tmp_path, clk_af, sp_af, heavier):
    # each difference sits once on von's side and once on vop's, and the larger is reported whichever net comes first
    lighter = "vop" if heavier == "von" else "von"
    near = {"von": "sp", "vop": "sn"}
    capacitors = [f"C1 {heavier} clk {20 + clk_af}a", f"C2 {lighter} clk 20a",
                  f"C3 {lighter} {near[lighter]} {30 + sp_af}a", f"C4 {heavier} {near[heavier]} 30a"]
    found = wiring.figures(wiring.read(netlist(tmp_path, capacitors)))
    assert found["neighbour_difference_af"] == pytest.approx(10)
    # the net is named as von sees it
    assert wiring.neighbour_difference(wiring.read(netlist(tmp_path, capacitors)))[1] == ("clk" if clk_af > sp_af else "sp")


def test_equal_totals_with_clock_and_complement(tmp_path):
    # design review W3: 25 aF from von to clk against 25 aF from vop to clkb
    found = wiring.figures(wiring.read(netlist(tmp_path, ["C1 von clk 25a", "C2 vop clkb 25a"])))
    assert found["latch_difference_af"] == pytest.approx(0, abs=1e-9)
    assert found["neighbour_difference_af"] == pytest.approx(25)


def test_one_total_within_budget_while_latch_nodes_are_not(tmp_path):
    # design review W4: the total alone passes a layout that loads each latch node with 5.5 fF
    capacitors = ["C1 von vss 5.5f", "C2 vop vss 5.5f", "C3 clk vss 1f", "C4 clk2 vss 1f", "C5 clk3 vss 1f"]
    found = wiring.figures(wiring.read(netlist(tmp_path, capacitors)))
    assert found["total_ff"] == pytest.approx(14) and found["total_ff"] < 15
    assert found["von_ff"] == found["vop_ff"] == pytest.approx(5.5)


def capacitors_for(figure, value):
    """Capacitors that give one figure this value and leave every other figure of the bench at its smallest."""
    net = {"von_ff": "von", "vop_ff": "vop", "clk_ff": "clk", "clk2_ff": "clk2", "clk3_ff": "clk3"}
    if figure in net:
        return [f"C1 {net[figure]} vss {value}f"]
    if figure == "latch_coupling_ff":
        return [f"C1 von vop {value}f"]
    if figure == "latch_difference_af":
        return [f"C1 von vss {value}a"]
    if figure == "neighbour_difference_af":
        return [f"C1 von clk {100 + value}a", "C2 vop clk 100a", "C3 von vss 100a", f"C4 vop vss {100 + value}a"]
    raise AssertionError(f"no case for {figure}")


@pytest.mark.parametrize("row", ROWS, ids=lambda row: row["name"])
@pytest.mark.parametrize("side", [0.999, 1.001])
def test_figure_on_either_side_of_its_budget(tmp_path, row, side):
    figure, budget = row["figure"].removeprefix("wiring."), row["max"]
    found = wiring.figures(wiring.read(netlist(tmp_path, capacitors_for(figure, budget * side))))
    assert found[figure] == pytest.approx(budget * side, rel=1e-9)
    assert (found[figure] > budget) == (side > 1)


def test_every_budget_row_is_tested():
    assert {row["figure"] for row in ROWS} == {f"wiring.{name}" for name in (
        "von_ff", "vop_ff", "latch_coupling_ff", "latch_difference_af", "neighbour_difference_af",
        "clk_ff", "clk2_ff", "clk3_ff")}


@pytest.mark.parametrize("text", ["1e-15", "1f", "1fF", "1000a", "0.001p", "1e-3pF", "1E-15"])
def test_values_with_scale_factors(text):
    assert wiring.farads(text) == pytest.approx(1e-15)


@pytest.mark.parametrize("absent", ["von", "vop", "clk", "clk2", "clk3"])
def test_absent_budgeted_net_fails(tmp_path, absent):
    lines = BARE.format(capacitors="").splitlines()
    kept = [line for line in lines if line.startswith(".") or not re.search(rf"\s{absent}\s", line)]
    path = tmp_path / "absent.spice"
    path.write_text("\n".join(kept) + "\n")
    done = bench(path)
    assert done.returncode == 1 and f"no net {absent}" in done.stderr
    assert "=" not in done.stdout


@pytest.mark.parametrize("value", ["1.2x", "fF", "1.2.3f", "nan", "-1f"])
def test_garbled_value_fails(tmp_path, value):
    done = bench(netlist(tmp_path, [f"C1 von vss {value}"]))
    assert done.returncode == 1 and "C1" in done.stderr and "=" not in done.stdout


def test_capacitor_without_value_fails(tmp_path):
    done = bench(netlist(tmp_path, ["C1 von vss"]))
    assert done.returncode == 1 and "no value" in done.stderr


def test_unknown_card_fails(tmp_path):
    done = bench(netlist(tmp_path, ["Kcouple L1 L2 0.5"]))
    assert done.returncode == 1 and "Kcouple" in done.stderr


def test_neighbour_without_mirror_fails(tmp_path):
    done = bench(netlist(tmp_path, ["C1 von a_12_34# 10a"]))
    assert done.returncode == 1 and "a_12_34#" in done.stderr and "mirror" in done.stderr


def test_parameter_card_is_passed_over(tmp_path):
    found = wiring.figures(wiring.read(netlist(tmp_path, [".param scale=1", "C1 von vss 1f"])))
    assert found["von_ff"] == pytest.approx(1)


def test_other_control_card_fails(tmp_path):
    done = bench(netlist(tmp_path, [".model nch nmos level=1", "C1 von vss 1f"]))
    assert done.returncode == 1 and ".model" in done.stderr


def test_continuation_without_card_fails(tmp_path):
    path = tmp_path / "orphan.spice"
    path.write_text("+ von vss 1f\n" + BARE.format(capacitors=""))
    done = bench(path)
    assert done.returncode == 1 and f"{path}:1: a continuation line" in done.stderr


def test_missing_file_fails(tmp_path):
    done = bench(tmp_path / "absent.spice")
    assert done.returncode == 1 and "cannot read" in done.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(BARE.format(capacitors="C1 von vss 1f").replace("comparator", "level_shifter", 1))
    done = bench(path)
    assert done.returncode == 1 and "no subcircuit comparator" in done.stderr


def test_cut_netlist_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(BARE.format(capacitors="C1 von vss 1f").replace(".ends", ""))
    done = bench(path)
    assert done.returncode == 1 and "no .ends" in done.stderr


def test_reads_signoff_netlist_from_the_environment():
    done = bench(environment={"SIGNOFF_NETLIST": str(KNOWN)})
    assert done.returncode == 0, done.stderr
    assert "neighbour_difference_af = 10\n" in done.stdout


def test_without_netlist_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    done = subprocess.run([sys.executable, "-m", "wrasp.wiring"], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=environment)
    assert done.returncode == 2 and "SIGNOFF_NETLIST" in done.stderr


def test_mirror_maps_the_topology_onto_itself():
    # the mirror about the centre line exchanges the two halves of the circuit, so each device has an image
    def shape(device, swap):
        ends = tuple(sorted((swap(device.drain), swap(device.source))))
        return device.kind, swap(device.gate), ends

    devices = sorted(map(repr, (shape(device, lambda net: net) for device in topology.DEVICES)))
    images = sorted(map(repr, (shape(device, topology.mirror) for device in topology.DEVICES)))
    assert devices == images
    assert all(topology.mirror(topology.mirror(net)) == net for net in topology.nets())
    assert topology.mirror("von") == "vop" and topology.mirror("clk") == "clk" and topology.mirror("nokit") is None


def with_capacitors(netlist_path, capacitors, path):
    text = netlist_path.read_text()
    assert text.count(".ends") == 1
    path.write_text(text.replace(".ends", "\n".join([*capacitors, ".ends"])))
    return path


def test_clock_and_complement_move_the_flip_point_with_equal_totals(tmp_path, comparator_netlist):
    # design review W3, on the schematic: -2.9 mV at tt in the review, where 25 aF to ground alone gave 0.75 mV
    loaded = with_capacitors(comparator_netlist, ["Cw3p von clk 25a", "Cw3n vop clkb 25a"], tmp_path / "loaded.spice")
    found = wiring.figures(wiring.read(loaded))
    assert found["latch_difference_af"] == pytest.approx(0, abs=1e-9)
    assert found["neighbour_difference_af"] == pytest.approx(25)

    base = spice.values(spice.run(tmp_path / "base", spice.bench("metastable"), comparator_netlist))["flip_mv"][0]
    moved = spice.values(spice.run(tmp_path / "loaded", spice.bench("metastable"), loaded))["flip_mv"][0]
    assert -4.0 < moved - base < -2.0


def test_net_table_lists_every_net_and_both_sides_of_each_neighbour():
    done = bench("--nets", KNOWN)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "von 1.2000" in lines and "vop 1.1940" in lines and "clk 0.5000" in lines
    assert "clk/clk 30.00 20.00" in lines and "sp/sn 46.00 50.00" in lines
