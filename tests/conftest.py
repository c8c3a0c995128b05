import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def comparator_netlist(tmp_path_factory):
    """The committed schematic netlisted afresh, so tests never read a stale build/ netlist."""
    folder = tmp_path_factory.mktemp("netlist")
    subprocess.run([str(ROOT / "scripts" / "netlist.sh"), str(ROOT / "design" / "comparator" / "comparator.sch"),
                    str(folder)], check=True, cwd=ROOT, timeout=120)
    return folder / "comparator.spice"
