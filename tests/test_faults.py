import math

import pytest
from copies import FAULTS, netlist_of, patched_copy
from layouts import generate

import spice

PATCHES = sorted(FAULTS.glob("*.patch"))


def energies(folder, netlist):
    found = spice.values(spice.run(folder, spice.bench("transient"), netlist))
    return found.get("energy_fj", [])


def test_every_fault_says_it_is_a_deliberate_bug():
    assert PATCHES, "no fault patch in tests/faults"
    for patch in PATCHES:
        assert patch.read_text().splitlines()[0].startswith("deliberate test bug"), patch.name


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_every_fault_applies_to_the_current_tree(tmp_path, patch):
    patched_copy(tmp_path, patch)


def test_hold_gate_pair_short_still_prints_energy(tmp_path, comparator_netlist):
    # design review N4 and L4: the energy must come out even when the decision does not
    clean = energies(tmp_path / "clean", comparator_netlist)
    shorted = energies(tmp_path / "shorted", netlist_of(patched_copy(tmp_path, FAULTS / "hold_gate_pair_short.patch")))
    assert len(clean) == len(shorted) == 2
    assert all(math.isfinite(value) for value in clean + shorted)
    assert min(shorted) > 2 * max(clean)


def test_layout_without_guard_ring_is_still_drawn(tmp_path):
    # the fault must reach the DRC deck as a layout, not stop the generator
    copy = patched_copy(tmp_path, FAULTS / "guard_ring_removed.patch")
    gds = tmp_path / "comparator.gds"
    run = generate(copy / "design" / "comparator" / "sizes.toml", gds, root=copy)
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0
