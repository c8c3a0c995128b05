import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def patched_copy(folder, patch):
    """The parts of the project that build the views, copied to folder with the patch applied."""
    copy = folder / "project"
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
