from pathlib import Path

import pytest

import flips
import spice

CASES = Path(__file__).parent / "cases"
SPAN_MV = 50
STEP_MV = 2 * SPAN_MV / 2**14
THRESHOLD = (CASES / "threshold_comparator.spice").read_text()


def threshold_text(millivolts):
    return THRESHOLD + f".param threshold={millivolts}m gain=0\n"


@pytest.fixture(scope="module")
def schematic_text(comparator_netlist):
    return comparator_netlist.read_text()


@pytest.fixture(scope="module")
def clean_flip(tmp_path_factory, schematic_text):
    return flips.flip_point(tmp_path_factory.mktemp("clean"), None, text=schematic_text)


@pytest.mark.parametrize("volts", [5e-3, -5e-3])
def test_series_source_on_inp_moves_the_flip_point_by_its_value(tmp_path, schematic_text, clean_flip, volts):
    # XM3 is the only device on inp, so its gate source adds to inp
    shifted = flips.flip_point(tmp_path, None, text=flips.gate_source(schematic_text, "XM3", volts))
    assert shifted - clean_flip == pytest.approx(-1000 * volts, abs=STEP_MV + 0.05)


@pytest.mark.parametrize("threshold, expected", [(49.9, 49.9), (50.5, SPAN_MV), (-49.9, -49.9), (-50.5, -SPAN_MV)])
def test_bracket_edge_on_known_flip_points(tmp_path, threshold, expected):
    found = flips.flip_point(tmp_path, None, text=threshold_text(threshold))
    assert found == pytest.approx(expected, abs=STEP_MV)
    if abs(threshold) > SPAN_MV:
        assert found == expected


@pytest.mark.parametrize("volts, edge", [(80e-3, -SPAN_MV), (-80e-3, SPAN_MV)])
def test_flip_beyond_the_bracket_reads_as_its_edge(tmp_path, schematic_text, volts, edge):
    assert flips.flip_point(tmp_path, None, text=flips.gate_source(schematic_text, "XM3", volts)) == edge


def test_gate_source_in_series_with_the_gate(schematic_text):
    text = flips.gate_source(schematic_text, "XM14", 0.01)
    assert "XM14 xp clk_xm14_gate vrefp vdd sg13_lv_pmos" in text
    assert "Vgate_XM14 clk_xm14_gate clk dc 0.01" in text
    assert text.index("Vgate_XM14") < text.index(".ends")


def test_gate_source_on_a_continued_card():
    text = ".subckt comparator a b\nXM1 a\n+ b b b sg13_lv_nmos\n+ w=1u l=1u\n.ends\n"
    assert "XM1 a b_xm1_gate b b sg13_lv_nmos w=1u l=1u\nVgate_XM1 b_xm1_gate b dc 0.02\n.ends" in \
        flips.gate_source(text, "XM1", 0.02)


def test_gate_source_refuses_a_second_source_on_one_gate(schematic_text):
    with pytest.raises(ValueError, match="XM14 has a gate source"):
        flips.gate_source(flips.gate_source(schematic_text, "XM14", 0.01), "XM14", 0.01)


def test_gate_source_refuses_a_missing_device(schematic_text):
    with pytest.raises(ValueError, match="no transistor XM99"):
        flips.gate_source(schematic_text, "XM99", 0.01)


def test_gate_source_refuses_text_without_the_subcircuit():
    with pytest.raises(ValueError, match="no whole subcircuit comparator"):
        flips.gate_source("XM3 von inp sp vdd sg13_lv_pmos w=4u l=0.25u\n", "XM3", 0.01)


def test_added_capacitor_inside_the_subcircuit(schematic_text):
    text = flips.added_capacitor(schematic_text, "von", 1e-15)
    assert "Cadded_von_1 von vss 1e-15\n.ends" in text
    assert "Cadded_von_2 von vss 2e-15\n.ends" in flips.added_capacitor(text, "von", 2e-15)


@pytest.mark.parametrize("net", ["vonx", "sg13_lv_pmos", "w=2.0u"])
def test_added_capacitor_refuses_a_missing_net(schematic_text, net):
    with pytest.raises(ValueError, match="no net"):
        flips.added_capacitor(schematic_text, net, 1e-15)


def test_added_capacitor_on_a_port_named_on_a_continuation_line():
    text = ".subckt comparator a\n+ spare\nR1 a 0 1k\n.ends\n"
    assert "Cadded_spare_1 spare vss 1e-15\n.ends" in flips.added_capacitor(text, "spare", 1e-15)


def test_added_capacitor_refuses_a_negative_value(schematic_text):
    with pytest.raises(ValueError, match="negative"):
        flips.added_capacitor(schematic_text, "von", -1e-15)


def test_garbled_netlist_text_raises(tmp_path, schematic_text):
    garbled = schematic_text.replace("XM1 von vop vss vss sg13_lv_nmos", "XM1 von vop vss vss sg13_lv_nm(s")
    assert garbled != schematic_text
    with pytest.raises(spice.SpiceError):
        flips.flip_point(tmp_path, None, text=garbled)


def test_comparator_without_latch_nodes_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        flips.flip_point(tmp_path, CASES / "no_latch_nodes_comparator.spice")


def test_log_without_the_figure_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="flip_mv 0 times"):
        flips._figure("Circuit: comparator\nother_mv = 1.5\n", "flip_mv", tmp_path)


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "1"])
def test_seed_must_be_a_whole_number_from_one(tmp_path, seed):
    with pytest.raises(ValueError, match="seed"):
        flips.flip_point(tmp_path, None, seed=seed, text=threshold_text(0))


def test_monte_carlo_keeps_seed_order(tmp_path, comparator_netlist):
    # six steps over +-50 mV keep a step of 1.6 mV, well under the spread of two samples
    alone = [flips.flip_point(tmp_path / f"alone{seed}", comparator_netlist, seed=seed, steps=6) for seed in (1, 2)]
    assert alone[0] != alone[1]
    assert flips.monte_carlo(tmp_path / "pool", comparator_netlist, [2, 1], steps=6) == alone[::-1]
    assert flips.monte_carlo(tmp_path / "pool", comparator_netlist, [1, 2], steps=6, workers=1) == alone
    assert (tmp_path / "pool" / "seed2" / "deck.log").is_file()


@pytest.mark.parametrize("seeds, workers, reason", [([1, 1], 2, "twice"), ([], 2, "at least one"),
                                                    ([1, None], 2, "every seed"), ([1], 0, "workers")])
def test_monte_carlo_refuses_bad_arguments(tmp_path, seeds, workers, reason):
    with pytest.raises(ValueError, match=reason):
        flips.monte_carlo(tmp_path, CASES / "threshold_comparator.spice", seeds, workers=workers)


def test_offset_bench_on_known_flip_point(tmp_path):
    # the bench bisects +-300 mV in 14 steps
    assert flips.offset_bench(tmp_path, threshold_text(2)) == pytest.approx(2, abs=600 / 2**14)


def test_input_pair_without_mismatch_is_balanced(tmp_path):
    assert flips.input_pair_offset(tmp_path, None) == pytest.approx(0, abs=0.1)


def test_input_pair_sample_repeats(tmp_path):
    first = flips.input_pair_offset(tmp_path / "first", 3)
    assert flips.input_pair_offset(tmp_path / "again", 3) == first
    assert flips.input_pair_offset(tmp_path / "other", 4) != first


def test_input_pair_offset_beyond_the_sweep_raises(tmp_path):
    # seed 1 puts the pair at -2.2 mV, outside a sweep of +-1 mV
    with pytest.raises(spice.SpiceError, match="do not cross"):
        flips.input_pair_offset(tmp_path, 1, span=0.001)
