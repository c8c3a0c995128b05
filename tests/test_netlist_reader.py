import re
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

import pytest

from wrasp import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
SCHEMATIC = FIXTURES / "comparator_schematic.spice"
EXTRACTED = FIXTURES / "comparator_extracted.spice"
RAILS = ("vdd", "vss")


def dummy(device):
    return len({device.drain, device.gate, device.source, device.bulk}) == 1 and device.drain in RAILS


def fails(path, *words):
    with pytest.raises(netlist.NetlistError) as raised:
        netlist.read(path)
    message = str(raised.value)
    assert all(word in message for word in words), message
    return message


# schematic from xschem

def test_schematic_devices():
    read = netlist.read(SCHEMATIC)
    assert len(read.devices) == 41
    assert read.ports == ("vdd", "vss", "clk", "inp", "inn", "vrefp", "vrefn", "outp", "outn", "rdy")
    assert read.capacitors == [] and read.capacitance() == {}

    m3 = read.device("XM3")
    assert (m3.model, m3.kind, m3.drain, m3.gate, m3.source, m3.bulk) == ("sg13_lv_pmos", "pmos", "von", "inp", "sp", "vdd")
    assert m3.w == pytest.approx(4e-6) and m3.l == pytest.approx(0.25e-6)
    assert (m3.ng, m3.m) == (4, 1)
    assert m3.drain_area is None and m3.source_perimeter is None


def test_schematic_kinds_follow_models():
    read = netlist.read(SCHEMATIC)
    assert Counter(device.kind for device in read.devices) == {"pmos": 24, "nmos": 17}
    assert all(device.model == f"sg13_lv_{device.kind}" for device in read.devices)


# layout extracted by Magic

def test_extracted_fingers_and_dummies():
    # counted from the fixture's cards: X0 to X60 are 61 MOSFET cards, of which X3, X41, X49, X50, X55 and X56 have
    # all four terminals on vdd and X15 and X35 on vss, so 53 are fingers; Cw0 to Cw166 are 167 capacitors
    read = netlist.read(EXTRACTED)
    assert len(read.devices) == 61
    dummies = [device.name for device in read.devices if dummy(device)]
    assert sorted(dummies) == sorted(["X3", "X41", "X49", "X50", "X55", "X56", "X15", "X35"])
    assert len(read.devices) - len(dummies) == 53
    assert len(read.capacitors) == 167
    assert all(device.ng == 1 and device.m == 1 for device in read.devices)


def test_extracted_fingers_of_the_input_device():
    # M3 (4 um, ng 4) is X18, X26, X46 and X59 in the extracted file, two of them with drain and source swapped
    fingers = [device for device in netlist.read(EXTRACTED).devices if device.gate == "inp"]
    assert sorted(device.name for device in fingers) == ["X18", "X26", "X46", "X59"]
    assert all({device.drain, device.source} == {"von", "sp"} and device.bulk == "vdd" for device in fingers)
    assert sorted(device.drain for device in fingers) == ["sp", "sp", "von", "von"]
    assert sum(device.w for device in fingers) == pytest.approx(4e-6)
    assert all(device.l == pytest.approx(0.25e-6) for device in fingers)


def test_extracted_junctions():
    read = netlist.read(EXTRACTED)
    x8 = read.device("X8")
    assert x8.drain_area == pytest.approx(59e-15)
    assert x8.drain_perimeter == pytest.approx(0.74e-6)
    assert x8.source_area == pytest.approx(0.104e-12)
    assert x8.source_perimeter == pytest.approx(1.34e-6)
    x3 = read.device("X3")
    assert x3.source_area == pytest.approx(44.5445e-12) and x3.source_perimeter == pytest.approx(0.31556e-3)
    assert read.device("X35").source_area == 0


def test_extracted_fingers_match_the_schematic():
    # each schematic device, grouped by its connection, against the fingers that carry the same connection
    def groups(devices, count):
        found = defaultdict(lambda: [0, 0.0])
        for device in devices:
            key = (device.model, device.gate, frozenset((device.drain, device.source)), device.bulk, round(device.l * 1e9))
            found[key][0] += count(device)
            found[key][1] += device.w
        return {key: (number, round(width * 1e9)) for key, (number, width) in found.items()}

    schematic = groups(netlist.read(SCHEMATIC).devices, lambda device: device.ng)
    extracted = groups([device for device in netlist.read(EXTRACTED).devices if not dummy(device)], lambda device: 1)
    assert extracted == schematic


def test_extracted_latch_capacitance_matches_the_wiring_bench():
    done = subprocess.run([sys.executable, "-m", "wrasp.wiring", str(EXTRACTED)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    capacitance = netlist.read(EXTRACTED).capacitance()
    assert capacitance["von"] * 1e15 == pytest.approx(printed["von_ff"], rel=1e-5)
    assert capacitance["vop"] * 1e15 == pytest.approx(printed["vop_ff"], rel=1e-5)
    assert capacitance["von"] != capacitance["vop"]


# own cases

def test_base_case():
    read = netlist.read(CASES / "reader_base.spice")
    assert [device.name for device in read.devices] == ["XM3", "X18", "X3", "X7", "XM40"]
    assert {device.name: device.kind for device in read.devices} == {
        "XM3": "pmos", "X18": "pmos", "X3": "pmos", "X7": "nmos", "XM40": "nmos"}
    assert read.device("X18").model == "sg13_hv_pmos" and read.device("XM40").model == "sg13_hv_nmos"

    continued = read.device("X18")
    assert continued.source_area == pytest.approx(0.34e-12) and continued.w == pytest.approx(1e-6)
    assert continued.line == 11
    assert read.device("X3").m == 2 and read.device("XM40").ng == 3

    capacitance = read.capacitance()
    assert capacitance == pytest.approx({"von": 1.75e-15, "vop": 0.75e-15, "vss": 1e-15, "sp": 0.0})
    assert read.capacitors[-1].farads == 0


def test_capacitor_between_two_nets_counts_on_both_and_to_itself_on_neither(tmp_path):
    path = tmp_path / "pairs.spice"
    path.write_text(".subckt comparator a b\nC1 a b 1f\nC2 b a 2f\nC3 a a 4f\nC4 b vss 8f\n.ends\n")
    assert netlist.read(path).capacitance() == pytest.approx({"a": 3e-15, "b": 11e-15, "vss": 8e-15})


def test_other_subcircuit_by_name():
    read = netlist.read(CASES / "reader_base.spice", cell="level_shifter")
    assert [device.name for device in read.devices] == ["XM1"]


@pytest.mark.parametrize("text, expected", [
    ("0.285p", 0.285e-12), ("59f", 59e-15), ("0.31556m", 0.31556e-3), ("1.5u", 1.5e-6), ("1meg", 1e6),
    ("2.1019e-16", 2.1019e-16), ("1E-15", 1e-15), (".5f", 0.5e-15), ("1fF", 1e-15), ("-1a", -1e-18), ("0", 0.0)])
def test_values_with_scale_factors(text, expected):
    assert netlist.value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["abc", "1.2x", "{wid}", "nan", "1e999", "", "u"])
def test_unreadable_values(text):
    assert netlist.value(text) is None


# errors

def test_missing_file(tmp_path):
    fails(tmp_path / "absent.spice", "absent.spice", "cannot read")


def test_binary_file(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt comparator\n")
    fails(path, "binary.spice", "cannot read")


def test_no_subcircuit():
    fails(CASES / "reader_other_cell.spice", "reader_other_cell.spice", "no subcircuit comparator")


def test_no_ends():
    fails(CASES / "reader_no_ends.spice", "reader_no_ends.spice:2:", "no .ends")


def test_second_subcircuit():
    fails(CASES / "reader_twice.spice", "reader_twice.spice:5:", "a second subcircuit comparator", "line 2")


def test_model_other_than_the_kit_mosfets():
    fails(CASES / "reader_foreign_model.spice", "reader_foreign_model.spice:4:", "XR1", "rppd", "not one of the kit")


def test_instance_of_another_subcircuit():
    fails(CASES / "reader_hierarchical.spice", "reader_hierarchical.spice:8:", "XI1", "inverter", "not flat")


def test_expression():
    fails(CASES / "reader_expression.spice", "reader_expression.spice:4:", "XM1", "w={wid}", "expression")


def test_garbled_width():
    fails(CASES / "reader_garbled_width.spice", "reader_garbled_width.spice:3:", "XM1", "w=abc", "cannot be read")


def test_missing_width():
    fails(CASES / "reader_no_width.spice", "reader_no_width.spice:3:", "XM1", "no w")


def test_missing_length():
    fails(CASES / "reader_no_length.spice", "reader_no_length.spice:3:", "XM1", "no l")


def test_fingers_not_whole():
    fails(CASES / "reader_half_finger.spice", "reader_half_finger.spice:3:", "ng=1.5", "positive whole number")


def test_multiplier_zero():
    fails(CASES / "reader_no_multiplier.spice", "reader_no_multiplier.spice:3:", "m=0", "positive whole number")


def test_negative_capacitor():
    # Cw0 of 0 F on the line before is read without complaint
    fails(CASES / "reader_negative_capacitor.spice", "reader_negative_capacitor.spice:5:", "Cw1", "negative")


def test_element_other_than_mosfet_or_capacitor():
    fails(CASES / "reader_resistor.spice", "reader_resistor.spice:4:", "R1")


@pytest.mark.parametrize("key, text, good", [
    ("ng", "1", True), ("ng", "0", False), ("ng", "2.0", True), ("ng", "-2", False),
    ("m", "1", True), ("m", "0", False), ("m", "1.01", False), ("m", "3", True)])
def test_whole_number_limits(tmp_path, key, text, good):
    path = tmp_path / "limits.spice"
    path.write_text(f".subckt comparator vdd vss\nXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u {key}={text}\n.ends\n")
    if good:
        assert getattr(netlist.read(path).devices[0], key) == int(float(text))
    else:
        fails(path, f"{key}={text}", "positive whole number")


@pytest.mark.parametrize("value, good", [("0", True), ("0f", True), ("1a", True), ("-1a", False), ("-0.001a", False)])
def test_capacitor_at_and_past_zero(tmp_path, value, good):
    path = tmp_path / "zero.spice"
    path.write_text(f".subckt comparator vdd vss\nC1 a vss {value}\n.ends\n")
    if good:
        assert netlist.read(path).capacitors[0].farads == pytest.approx(netlist.value(value))
    else:
        fails(path, "zero.spice:2:", "C1", "negative")


@pytest.mark.parametrize("card, words", [
    ("XM1 a b vss vss sg13_lv_nmos w=0 l=0.13u", ["w=0", "not positive"]),
    ("XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u w=2u", ["w twice"]),
    ("XM1 a b vss sg13_lv_nmos w=1u l=0.13u", ["3 nodes"]),
    ("XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u as=-1p", ["as=-1p", "negative"]),
    ("XM1 a b vss vss sg13_lv_nmos w=1u+1u l=0.13u", ["w=1u+1u", "expression"]),
    ("C1 a vss", ["C1", "no value"]),
    ("C1 a vss 1.2x", ["C1", "cannot be read"]),
    (".include other.spice", [".include"]),
    (".subckt inner a b", ["inner", "inside comparator"]),
])
def test_garbled_cards(tmp_path, card, words):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt comparator vdd vss\n{card}\n.ends\n")
    fails(path, "garbled.spice:2:", *words)


def test_continuation_without_card(tmp_path):
    path = tmp_path / "orphan.spice"
    path.write_text("+ w=1u\n.subckt comparator vdd vss\n.ends\n")
    fails(path, "orphan.spice:1:", "continuation")
