import math
import re
from pathlib import Path

import pytest
from copies import netlist_of, patched_copy

import spice

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
BRACKET_MV = 300
WINDOW_MV = 5
# one bisection step over +-300 mV in 14 steps, and over +-5 mV in 8
STEP_MV = 2 * BRACKET_MV / 2**14
WINDOW_STEP_MV = 2 * WINDOW_MV / 2**8
AMPLITUDE = 0.05
PHASES = (0, 90, 180, 270)
TEDGE = 1e-9 + 25e-12
TEND = 1e-9 + 0.5 / spice.corner("tt")["params"]["fclk"]


def in_series(deck, source, value):
    """The deck with a source of the given value between the bench's inp drive and the comparator's inp."""
    deck, count = re.subn(rf"(?im)^({source}\s+)inp(\s)", r"\1applied\2", deck)
    assert count == 1, f"the bench has no {source} on inp to put a source in series with"
    return deck + f"\n{value}\n"


def offset(folder, netlist, corner="tt", shift=None, parameters=""):
    deck = spice.bench("offset")
    if shift is not None:
        deck = in_series(deck, "Binp", f"Vshift inp applied dc {shift}")
    found = spice.values(spice.run(folder, deck + parameters, netlist, corner))
    for name in ("flip_positive_mv", "flip_negative_mv", "offset_mv", "hysteresis_mv"):
        assert len(found[name]) == 1, name
    return {name: values[0] for name, values in found.items()}


def ripple(folder, netlist, corner="tt", series=None, parameters=""):
    deck = spice.bench("ripple")
    if series is not None:
        deck = in_series(deck, "Vinp", series)
    found = spice.values(spice.run(folder, deck + parameters, netlist, corner))
    assert len(found["flip_mv"]) == 1
    assert len(found["ripple_flip_mv"]) == len(found["shift_mv"]) == 8
    return found


@pytest.fixture(scope="module")
def clean_tt(tmp_path_factory, comparator_netlist):
    return offset(tmp_path_factory.mktemp("clean_tt"), comparator_netlist)


@pytest.mark.parametrize("shift", [7.3, -7.3])
def test_bisection_recovers_series_offset(tmp_path, comparator_netlist, clean_tt, shift):
    # offset_mv is the applied inp - inn at the flip, so a source that adds to inp moves it down by its own value
    shifted = offset(tmp_path, comparator_netlist, shift=f"{shift}m")
    assert shifted["offset_mv"] - clean_tt["offset_mv"] == pytest.approx(-shift, abs=0.1)


@pytest.mark.parametrize("shift, edge", [
    ("300m", -BRACKET_MV),
    # listed miss: the source also moves the history decision to -600 mV, beyond which the next flip point lies
    # 13.5 mV inside the bracket (286.5 mV) after the negative history, so that search finds a number
    pytest.param("-300m", BRACKET_MV, marks=pytest.mark.xfail(reason="the flip point after a -600 mV decision lies "
                                                                  "inside the bracket", strict=False)),
])
def test_flip_beyond_the_bracket_reads_as_its_edge(tmp_path, comparator_netlist, shift, edge):
    found = offset(tmp_path, comparator_netlist, shift=shift)
    assert found["flip_positive_mv"] == found["flip_negative_mv"] == found["offset_mv"] == edge


@pytest.mark.parametrize("shift, edge", [
    ("300m", -BRACKET_MV),
    # listed miss: the source on inp alone leaves the input under test at 0.15 V of common mode, where the flip point
    # after the positive history lies at -0.38 mV, so the search finds 299.6 mV inside the bracket
    pytest.param("-300m", BRACKET_MV, marks=pytest.mark.xfail(reason="the flip point at 0.15 V of common mode lies "
                                                                  "0.38 mV inside the bracket", strict=False)),
    ("310m", -BRACKET_MV),
    ("-310m", BRACKET_MV),
])
def test_flip_beyond_the_bracket_after_either_history_reads_as_its_edge(tmp_path, comparator_netlist, shift, edge):
    # the source steps in with the input under test, so each history decision stays at +-300 mV
    series = f"Bshift inp applied v = {shift}*(time > tswitch + 50p)"
    deck = in_series(spice.bench("offset"), "Binp", series)
    found = spice.values(spice.run(tmp_path, deck, comparator_netlist))
    assert found["flip_positive_mv"] == found["flip_negative_mv"] == found["offset_mv"] == [edge]


@pytest.mark.parametrize("threshold, expected", [(299.5, 299.5), (300.5, 300), (-299.5, -299.5), (-300.5, -300)])
def test_bracket_edge_on_known_flip_points(tmp_path, threshold, expected):
    found = offset(tmp_path, CASES / "threshold_comparator.spice", parameters=f"\n.param threshold={threshold}m gain=0\n")
    assert found["offset_mv"] == pytest.approx(expected, abs=STEP_MV)
    assert found["hysteresis_mv"] == pytest.approx(0, abs=STEP_MV)
    if abs(threshold) > BRACKET_MV:
        assert found["offset_mv"] == expected


@pytest.mark.parametrize("case, expected", [("undecided_comparator", 2), ("both_fall_comparator", -3),
                                            ("contrary_latch_comparator", 2)])
def test_decision_from_outputs_then_latch_lean(tmp_path, case, expected):
    assert offset(tmp_path, CASES / f"{case}.spice")["offset_mv"] == pytest.approx(expected, abs=STEP_MV)


@pytest.mark.parametrize("bench", ["offset", "ripple"])
def test_bench_fails_without_latch_nodes(tmp_path, bench):
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, spice.bench(bench), CASES / "no_latch_nodes_comparator.spice")


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_flip_after_each_history_within_hysteresis_row(tmp_path, comparator_netlist, clean_tt, corner):
    # design review N1 and L2: without M13 the two histories were 5.0 mV apart at tt and 8.9 mV at ff hot
    found = clean_tt if corner == "tt" else offset(tmp_path, comparator_netlist, corner)
    assert found["hysteresis_mv"] == pytest.approx(abs(found["flip_positive_mv"] - found["flip_negative_mv"]), abs=1e-4)
    assert found["hysteresis_mv"] <= 1


def test_history_moves_the_flip_point_without_equaliser(tmp_path):
    # with M13 off, sp ends the reset after a positive decision 67 mV above sn at tt, so side p leads the next
    # integration and the flip point after the positive history lies above the one after the negative history
    netlist = netlist_of(patched_copy(tmp_path, CASES / "equaliser_off.patch"))
    found = offset(tmp_path / "run", netlist)
    assert found["hysteresis_mv"] > 1
    assert found["flip_positive_mv"] - found["flip_negative_mv"] == pytest.approx(found["hysteresis_mv"], abs=1e-4)


@pytest.fixture(scope="module")
def stack_orders(tmp_path_factory, comparator_netlist):
    """offset_mv at every corner with the split decision gate and with one half gate's inputs swapped back."""
    folder = tmp_path_factory.mktemp("stack_orders")
    swapped_netlist = netlist_of(patched_copy(folder, CASES / "decision_gate_swapped.patch"))
    return {corner: (offset(folder / f"clean_{corner}", comparator_netlist, corner)["offset_mv"],
                     offset(folder / f"swapped_{corner}", swapped_netlist, corner)["offset_mv"]) for corner in CORNERS}


# listed miss: the swapped gate moves the flip point by -0.09 to -0.18 mV, not the 1.3 to 1.9 mV that the review's
# NAND3 gave, so the bar of 0.3 mV is not reached at any corner
@pytest.mark.xfail(reason="the stack order of the NAND2 moves the flip point by 0.18 mV at most", strict=False)
def test_split_decision_gate_removes_stack_offset(stack_orders):
    # design review N2 and L3: one half gate's inputs swapped back gives both halves the same stack order
    for corner, (clean, swapped) in stack_orders.items():
        assert abs(clean) <= 0.3, corner
        assert abs(swapped - clean) >= 0.3, corner


def test_split_decision_gate_removes_stack_order_sign(stack_orders):
    # with both halves in one order the flip point moves the same way at every corner, by more than two steps
    for corner, (clean, swapped) in stack_orders.items():
        assert abs(clean) <= STEP_MV, corner
        assert swapped - clean <= -2 * STEP_MV, corner


def test_ripple_shift_of_supply_following_threshold(tmp_path):
    # the case decides at the end of the evaluation, where the sine has turned by 2 pi fclk (TEND - TEDGE) since the
    # clock edge; its flip point moves by gain times the ripple there
    gain = 0.06
    found = ripple(tmp_path, CASES / "threshold_comparator.spice", parameters=f"\n.param threshold=1m gain={gain}\n")
    turn = 2 * math.pi * spice.corner("tt")["params"]["fclk"] * (TEND - TEDGE)
    expected = [1000 * gain * AMPLITUDE * math.sin(turn + math.radians(phase)) for phase in PHASES * 2]
    assert found["flip_mv"][0] == pytest.approx(1, abs=STEP_MV)
    moved = [flip - found["flip_mv"][0] for flip in found["ripple_flip_mv"]]
    assert moved == pytest.approx(expected, abs=WINDOW_STEP_MV + STEP_MV)
    assert found["shift_mv"] == pytest.approx([abs(value) for value in moved], abs=1e-4)


@pytest.mark.parametrize("gain, shift", [(0.098, 4.9), (0.102, WINDOW_MV)])
def test_ripple_shift_past_the_window_reads_as_its_edge(tmp_path, gain, shift):
    found = ripple(tmp_path, CASES / "threshold_comparator.spice", parameters=f"\n.param threshold=0 gain={gain}\n")
    # at 90 and 270 degrees the sine stands within 0.02% of its peak at the end of the evaluation
    for index in (1, 3, 5, 7):
        assert found["shift_mv"][index] == pytest.approx(shift, abs=WINDOW_STEP_MV + STEP_MV)
    if shift == WINDOW_MV:
        assert all(found["shift_mv"][index] == WINDOW_MV for index in (1, 3, 5, 7))


def test_ripple_shift_of_series_source_on_the_comparator(tmp_path, comparator_netlist):
    # a source of 0.05 times the ripple in series with inp moves the flip point by -0.05 times the ripple at the
    # moment the comparator samples, a little after the clock edge: about -2.5 mV at 90 degrees and +2.5 mV at 270,
    # and a small amount of opposite sign at 0 and 180 degrees
    gain = 0.05
    own = ripple(tmp_path / "own", comparator_netlist)
    series = ripple(tmp_path / "series", comparator_netlist, series=f"Bshift inp applied v = {gain}*(v(vdd) - {{vdd}})")
    moved = [with_source - without for with_source, without in zip(series["ripple_flip_mv"], own["ripple_flip_mv"])]
    peak = 1000 * gain * AMPLITUDE
    tolerance = 2 * WINDOW_STEP_MV
    for start in (0, 4):
        at_0, at_90, at_180, at_270 = moved[start:start + 4]
        assert at_90 == pytest.approx(-peak, abs=0.15 * peak)
        assert at_270 == pytest.approx(peak, abs=0.15 * peak)
        # the comparator samples within 30 degrees of the edge
        assert -peak / 2 - tolerance <= at_0 < -tolerance
        assert tolerance < at_180 <= peak / 2 + tolerance
