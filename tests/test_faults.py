import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))


def patched_copy(tmp_path, patch):
    copy = tmp_path / "project"
    for part in ("wrasp", "design", "xschem", "scripts", "layout"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    return copy


def netlist_of(copy):
    environment = os.environ | {"PYTHONPATH": str(copy)}
    subprocess.run([sys.executable, "-m", "wrasp.cli", "schematic"], cwd=copy, env=environment, check=True, timeout=60)
    subprocess.run([str(copy / "scripts" / "netlist.sh"), "design/comparator/comparator.sch", "build/netlist"],
                   cwd=copy, check=True, timeout=120, capture_output=True)
    return copy / "build" / "netlist" / "comparator.spice"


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
    # the kit's PCell library loads through the temporary folder, which must not be shared with other klayout runs
    environment = os.environ | {"KLAYOUT_PATH": f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                                "TMPDIR": str(tmp_path)}
    subprocess.run(["klayout", "-zz", "-rd", f"out={gds}", "-r", "layout/comparator.py"], cwd=copy, env=environment,
                   check=True, timeout=300, capture_output=True)
    assert gds.stat().st_size > 0
