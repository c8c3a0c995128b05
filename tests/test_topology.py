from wrasp import topology


def devices_with_gate(net):
    return [device for device in topology.DEVICES if device.gate == net]


def nmos_stacks(output):
    """Series NMOS stacks from output to vss, as lists of gate nets from the output down."""
    stacks = []
    for top in topology.DEVICES:
        if top.kind != "nmos" or top.drain != output:
            continue
        chain, node = [top.gate], top.source
        while node != "vss":
            below = [device for device in topology.DEVICES if device.kind == "nmos" and device.drain == node]
            assert len(below) == 1, f"{node} has {len(below)} NMOS below it"
            chain.append(below[0].gate)
            node = below[0].source
        stacks.append(chain)
    return stacks


def test_every_gate_reading_both_outputs_is_split_with_opposite_order():
    # design review N2 and L3: a NAND with fixed stack positions loads outp and outn unequally
    readers = {device.drain for device in topology.DEVICES if device.kind == "pmos" and device.gate in ("outp", "outn")}
    assert readers, "no gate reads outp or outn"
    for output in readers:
        stacks = [stack for stack in nmos_stacks(output) if set(stack) == {"outp", "outn"}]
        assert sorted(stacks) == [["outn", "outp"], ["outp", "outn"]], f"{output}: {stacks}"


def test_latch_nodes_see_the_same_gates():
    for left, right in (("von", "vop"),):
        assert sorted(d.kind for d in devices_with_gate(left)) == sorted(d.kind for d in devices_with_gate(right))


def test_source_nodes_are_separate_and_equalised_in_reset():
    # design review N1: M13 shorts sp to sn while clkb is low (reset)
    equaliser = topology.device("M13")
    assert (equaliser.kind, {equaliser.drain, equaliser.source}, equaliser.gate) == ("pmos", {"sp", "sn"}, "clkb")
    assert topology.device("M3").source == "sp" and topology.device("M4").source == "sn"


def test_latch_enable_is_delayed_on_its_enabling_edge_only():
    # design review C3: clk2 is a NAND2 of clkb and a delayed copy of clkb
    stacks = nmos_stacks("clk2")
    assert len(stacks) == 1 and set(stacks[0]) == {"clkb", "clkbd"}
    chain, node = [], "clkbd"
    while node != "clkb":
        driver = [device for device in topology.DEVICES if device.drain == node and device.kind == "nmos"]
        assert len(driver) == 1
        chain.append(node)
        node = driver[0].gate
    assert len(chain) % 2 == 0, "the delayed copy must keep the sense of clkb"
    assert {d.name for d in devices_with_gate("clk2")} == {"M11", "M12"}
    assert topology.device("M11").drain == topology.device("M12").drain == "vl"


def test_evaluation_starts_at_the_clock_edge():
    # reset devices and evaluation switches hang directly on clk
    assert {d.name for d in devices_with_gate("clk") if d.name in ("M7", "M8", "M14", "M15")} == {"M7", "M8", "M14", "M15"}
    assert {d.name for d in devices_with_gate("clk3") if d.group != "ready_buffer"} == {"M9", "M10"}


def test_outputs_fall_only_on_a_difference_of_the_latch_nodes():
    # each output NMOS takes its source from the opposite latch node
    pulldowns = {d.drain: (d.gate, d.source) for d in topology.DEVICES if d.kind == "nmos" and d.drain in ("outp", "outn")}
    assert pulldowns == {"outp": ("von", "vop"), "outn": ("vop", "von")}


def test_matched_pairs_share_kind_and_group():
    for left, right in topology.MATCHED_PAIRS:
        a, b = topology.device(left), topology.device(right)
        assert (a.kind, a.group) == (b.kind, b.group)
