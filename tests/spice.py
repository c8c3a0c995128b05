import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from wrasp.ngspice import ERROR
from wrasp.topology import PORTS

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "comparator"

FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SpiceError(RuntimeError):
    pass


def bench(name):
    return (BENCHES / f"{name}.sp").read_text()


def corner(name="tt"):
    for entry in tomllib.loads((ROOT / "signoff" / "comparator.limits.toml").read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise SpiceError(f"no corner {name} in the limits")


def cards(text, pattern):
    """The cards of a deck whose first line matches pattern, with their continuation lines."""
    found, keep = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if keep:
                found.append(line)
            continue
        keep = bool(re.match(pattern, line, re.I))
        if keep:
            found.append(line)
    return "\n".join(found)


def control(text):
    return re.search(r"(?ims)^\.control\b.*?^\.endc\b", text)[0]


def comparator(path):
    """The comparator subcircuit, refused unless it has the topology's ports in order."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no netlist at {path}")
    text = path.read_text()
    head = re.search(r"(?im)^\.subckt\s+comparator\s+(.*)$", text)
    if not head or head[1].split() != list(PORTS) or not re.search(r"(?im)^\.ends\b", text):
        raise SpiceError(f"{path} holds no comparator subcircuit with ports {' '.join(PORTS)}")
    return text


def environment():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SpiceError("PDK_ROOT does not point at a kit with ihp-sg13g2")
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on the PATH")
    return os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": root, "OMP_NUM_THREADS": "1"}


def header(entry, seed=1, mismatch=False):
    """Models, seed, temperature and the corner's parameters; mismatch takes the kit's mismatch section, as signoff
    does for a sample."""
    models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    section = f"mos_{entry['process']}" + "_mismatch" * mismatch
    parameters = {"vdd": entry["vdd"], **entry.get("params", {})}
    return "\n".join([f".lib {models} {section}", f".option seed={seed}", f".temp {entry['temp']}",
                      *(f".param {name}={value}" for name, value in parameters.items())])


def run(folder, deck, netlist=None, corner_name="tt", timeout=900, seed=None):
    """Run a deck (title line first) at a corner in folder and return its log; a failed run raises SpiceError.
    A seed draws one mismatch sample."""
    env = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two threads by default, and OMP_NUM_THREADS does not change that
    kit = Path(env["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit + "\nset num_threads=1\n")
    title, *lines = deck.strip().splitlines()
    entry = corner(corner_name)
    parts = [title, header(entry) if seed is None else header(entry, seed, mismatch=True)]
    if netlist is not None:
        parts.append(comparator(netlist))
    parts += [line for line in lines if line.strip().lower() != ".end"]
    path = folder / "deck.sp"
    path.write_text("\n".join([*parts, ".end", ""]))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {path}") from None
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line) and not FAILED.match(line)]
    if done.returncode or errors:
        raise SpiceError(f"ngspice failed on {path}: {errors[:2] or done.returncode}")
    return log


def values(log):
    """{name: [every value printed as name = number]}, with nan for each failed measure."""
    found = {}
    for line in log.splitlines():
        if (failed := FAILED.match(line)) and failed[2]:
            found.setdefault(failed[2].lower(), []).append(math.nan)
        elif (match := VALUE.match(line)) and NUMBER.fullmatch(match[2]) and not line.rstrip().endswith("bytes."):
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found
