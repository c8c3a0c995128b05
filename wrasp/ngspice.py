"""Batch ngspice runs at the corners of the locked specification."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
MODELS_LIB = f"$PDK_ROOT/{KIT}/libs.tech/ngspice/models/cornerMOSlv.lib"

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|no such (vector|command)|"
                   r"undefined parameter|could not find|warning from checkvalid|is not a valid .* line", re.I)
MARK = re.compile(r"^table\s+(\S.*?)\s*$")


class NgspiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()

    def parameter(self, name):
        for key, value in self.params:
            if key == name:
                return value
        raise NgspiceError(f"corner {self.name} has no parameter {name}")

    def describe(self):
        return f"{self.name}: {self.process}, {self.vdd:g} V, {self.temp:g} C"


def corners(path=LIMITS):
    """The corners of the limits file by name, in its order."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text())["corner"]
        return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      tuple((key, float(value)) for key, value in entry.get("params", {}).items()))
                for entry in entries}
    except OSError as error:
        raise NgspiceError(f"{path}: cannot read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise NgspiceError(f"{path}: no corner list with name, process, vdd and temp ({error})") from None


def header(corner):
    """Models, temperature, supply and the corner's other parameters, as signoff's header gives them."""
    parameters = [f".param {key}={value:g}" for key, value in corner.params]
    return "\n".join([f".lib {MODELS_LIB} mos_{corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                      *parameters])


def command_inputs(netlist=None, corner=None):
    """The netlist path and the Corner of a command bench: those given, else signoff's SIGNOFF_NETLIST and
    SIGNOFF_CORNER, and tt for the corner when neither names one."""
    path = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise NgspiceError("no netlist given and SIGNOFF_NETLIST is not set")
    name = corner or os.environ.get("SIGNOFF_CORNER") or "tt"
    known = corners()
    if name not in known:
        raise NgspiceError(f"unknown corner {name} (the limits have {', '.join(known)})")
    return path, known[name]


def environment():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise NgspiceError(f"PDK_ROOT does not point at a folder that holds {KIT}")
    if not shutil.which("ngspice"):
        raise NgspiceError("ngspice is not on the PATH")
    return os.environ | {"PDK": KIT, "PDK_ROOT": root, "OMP_NUM_THREADS": "1"}


def run(folder, deck, corner, head=None, name="deck", tolerated=None):
    """Run a deck (title line first) at a corner in folder as NAME.sp and return its log; head, when given, stands
    in for the corner's own header (models, temperature and supply). Error lines that match tolerated are left to
    the caller, which must account for each."""
    env = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice starts two threads unless the spiceinit says otherwise
    kit = Path(env["PDK_ROOT"], KIT, "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit + "\nset num_threads=1\n")
    title, *lines = deck.strip().splitlines()
    path = folder / f"{name}.sp"
    path.write_text("\n".join([title, header(corner) if head is None else head, *lines, ".end", ""]))

    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if ERROR.search(line) and not (tolerated and tolerated.search(line))]
    if done.returncode or errors:
        raise NgspiceError(f"ngspice failed on {path} (exit {done.returncode}): {'; '.join(errors[:2]) or 'no error line'}")
    return log


def tables(log):
    """Tables printed after an `echo table KEY` line, as {KEY: {column: [values]}}."""
    found, key, columns = {}, None, None
    for line in log.splitlines():
        if mark := MARK.match(line):
            key, columns = mark[1], None
            continue
        fields = line.split()
        if key is None or not fields:
            continue
        if fields[0] == "Index":
            columns = fields[1:]
            found[key] = {name: [] for name in columns}
        elif columns and fields[0].isdigit() and len(fields) == len(columns) + 1:
            for name, text in zip(columns, fields[1:]):
                try:
                    found[key][name].append(float(text))
                except ValueError:
                    raise NgspiceError(f"ngspice printed {text!r} for {name} in table {key}") from None
    return found


def figure(found, key, name, count):
    """The count values of one column of a printed table, all finite."""
    values = found.get(key, {}).get(name)
    if values is None:
        raise NgspiceError(f"ngspice printed no {name} in table {key}")
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise NgspiceError(f"ngspice printed {len(values)} values of {name} in table {key}, expected {count} finite")
    return values
