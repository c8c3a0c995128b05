import math
import re
import shutil
from pathlib import Path

import pytest

import spice

CASES = Path(__file__).parent / "cases"
TRESET = 100e-9
VDD = spice.corner("tt")["vdd"]
TPER = 1 / spice.corner("tt")["params"]["fclk"]
TFIRST, TPLUS, TMINUS = TRESET, TRESET + 2 * TPER, TRESET + 3 * TPER


def transient_parts(pattern):
    return spice.cards(spice.bench("transient"), pattern)


def pwl(name, node, points):
    pairs = " ".join(f"{time:.6e} {volts:.6e}" for time, volts in points)
    return f"{name} {node} 0 pwl({pairs})"


def falling(edges, end):
    """Points of an output that sits at vdd and dips to a level at each (start, level), back up half a period later."""
    points = [(0, VDD)]
    for start, level in edges:
        points += [(start, VDD), (start + 20e-12, level), (start + TPER / 2, level), (start + TPER / 2 + 20e-12, VDD)]
    return points + [(end, VDD)]


def test_energy_matches_hand_calculation(tmp_path):
    loads = """
Rsupply vdd 0 12k
Rrefp vrefp 0 24k
Rrefn vrefn 0 48k
Rclock clock 0 6k
Spull switched vdd 0 clock pull
Spush switched 0 clock 0 push
Cswitched switched 0 1p
.model pull sw vt=-0.4 vh=0 ron=100 roff=1e12
.model push sw vt=0.8 vh=0 ron=100 roff=1e12
"""
    deck = "\n".join(["energy on known loads", transient_parts(r"\.param|\.tran|V(supply|refp|refn|clock)\s|\.meas\w*\s+tran\s+energy_fj\s"), loads])
    found = spice.values(spice.run(tmp_path, deck))

    # one period of each resistor, the clock resistor through its 50 ps edges, and one charge of 1 pF from vdd
    resistors = VDD**2 * TPER * (1 / 12e3 + 1 / 24e3 + 1 / 48e3)
    clock = VDD**2 / 6e3 * (TPER / 2 - 50e-12 + 2 * 50e-12 / 3)
    capacitor = 1e-12 * VDD**2
    expected = (resistors + clock + capacitor) * 1e15
    assert len(found["energy_fj"]) == 2
    for energy in found["energy_fj"]:
        assert energy == pytest.approx(expected, rel=0.02)


def test_delay_of_ideal_edges(tmp_path):
    # clk crosses vdd/2 25 ps into each evaluation, and each output crosses 10 ps into its ramp
    crossing = {0: 150e-12, 1: 400e-12, 2: 180e-12, 3: 210e-12}
    starts = {k: TRESET + k * TPER + 25e-12 + delay - 10e-12 for k, delay in crossing.items()}
    end = TRESET + 4 * TPER
    sources = [
        "Vclk clk 0 pulse({vdd} 0 {treset} 50p 50p {tper/2-50p} {tper})",
        pwl("Voutn", "outn", falling([(starts[0], 0), (starts[2], 0)], end)),
        pwl("Voutp", "outp", falling([(starts[1], 0), (starts[3], 0)], end)),
    ]
    deck = "\n".join(["delay on ideal edges", transient_parts(r"\.param|\.csparam|\.tran"), *sources,
                      spice.control(spice.bench("transient"))])
    found = spice.values(spice.run(tmp_path, deck))
    assert found["delay_ps"] == pytest.approx([150, 180, 210], abs=0.5)


# outp and outn dip to these fractions of vdd (None: held), and the held_output_pct that follows
HELD = {
    "both below half, outn higher": (0, 0.3, 30),
    "both below half, outp higher": (0.3, 0.1, 30),
    "outn falls, outp held": (None, 0, 100),
    "outp falls, outn held": (0, None, 100),
    "outn dips to 49 percent": (0.05, 0.49, 49),
    "outp dips to 49 percent": (0.49, 0.05, 49),
    "outn dips to 51 percent": (0, 0.51, 51),
    "outp dips to 51 percent": (0.51, 0, 51),
}


@pytest.mark.parametrize("case", list(HELD))
def test_held_output_on_synthetic_outputs(tmp_path, case):
    outp, outn, expected = HELD[case]
    end = TRESET + 4 * TPER

    # the same dip in each of the three measured evaluations
    def source(name, node, level):
        dips = [] if level is None else [(start + 100e-12, level * VDD) for start in (TFIRST, TPLUS, TMINUS)]
        return pwl(name, node, falling(dips, end))

    deck = "\n".join(["held output on synthetic outputs", transient_parts(r"\.param|\.tran|\.meas\w*\s+tran\s+held_output_pct\s"),
                      source("Voutp", "outp", outp), source("Voutn", "outn", outn)])
    found = spice.values(spice.run(tmp_path, deck))
    assert found["held_output_pct"] == pytest.approx([expected] * 3, abs=0.05)


def flip_mv(folder, netlist, shift=None):
    deck = spice.bench("metastable")
    if shift is not None:
        deck, count = re.subn(r"(?im)^Vinp\s+inp\s+0\s", "Vinp applied 0 ", deck)
        assert count == 1, "the metastable bench has no Vinp from inp to ground to shift"
        deck += f"\nVshift inp applied dc {shift}\n"
    found = spice.values(spice.run(folder, deck, netlist))
    assert len(found["flip_mv"]) == 1 and len(found["held_output_pct"]) == 2
    return found["flip_mv"][0]


def test_flip_point_follows_input_offset(tmp_path, comparator_netlist):
    # flip_mv is the applied inp - inn at the flip, so a source that adds to inp moves it down by its own value
    base = flip_mv(tmp_path / "base", comparator_netlist)
    assert flip_mv(tmp_path / "plus", comparator_netlist, "7.3m") - base == pytest.approx(-7.3, abs=0.1)
    assert flip_mv(tmp_path / "minus", comparator_netlist, "-7.3m") - base == pytest.approx(7.3, abs=0.1)


@pytest.mark.parametrize("case, expected", [("undecided_comparator", 2), ("both_fall_comparator", -3),
                                            ("contrary_latch_comparator", 2)])
def test_flip_point_from_outputs_then_latch_lean(tmp_path, case, expected):
    assert flip_mv(tmp_path, CASES / f"{case}.spice") == pytest.approx(expected, abs=0.001)


def test_helper_refuses_missing_netlist(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        spice.run(tmp_path, spice.bench("metastable"), tmp_path / "absent.spice")


def test_helper_refuses_garbled_netlist(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt comparator vdd vss clk inp inn vrefp vrefn outn outp rdy\nR1 outp outn 1k\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no comparator subcircuit"):
        spice.run(tmp_path, spice.bench("metastable"), garbled)


def test_helper_fails_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.run(tmp_path, spice.bench("transient"))


def test_helper_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("ngspice") is None
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run(tmp_path, spice.bench("transient"))


def test_failed_measure_reads_as_nan(tmp_path):
    deck = "\n".join(["failed measure", "Vsupply vdd 0 {vdd}", "Rsupply vdd 0 1k", ".tran 1n 10n",
                      ".meas tran never trig v(vdd) val=0.5 rise=1 targ v(vdd) val=0.5 fall=1"])
    found = spice.values(spice.run(tmp_path, deck))
    assert len(found["never"]) == 1 and math.isnan(found["never"][0])
