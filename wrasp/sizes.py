"""Reading and checking design/BLOCK/sizes.toml."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wrasp import topology

GRID_UM = 0.005
# sg13_lv_nmos and sg13_lv_pmos (the kit's Wmin and Lmin)
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13


class SizesError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    ng: int

    @property
    def finger_width(self):
        return self.w / self.ng


def _on_grid(value):
    steps = value / GRID_UM
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def _number(path, key, table, name):
    if name not in table:
        raise SizesError(f"{path}: {key}.{name} is missing")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{path}: {key}.{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SizesError(f"{path}: {key}.{name} must be a finite number, not {value!r}")
    return value


def _size(path, key, table):
    if not isinstance(table, dict):
        raise SizesError(f"{path}: {key} must be a table with w, l and ng")
    unknown = set(table) - {"w", "l", "ng"}
    if unknown:
        raise SizesError(f"{path}: {key} has unknown keys {', '.join(sorted(unknown))}")
    w = _number(path, key, table, "w")
    l = _number(path, key, table, "l")
    ng = _number(path, key, table, "ng")
    if not isinstance(ng, int) or ng < 1:
        raise SizesError(f"{path}: {key}.ng must be a whole number of fingers, at least 1, not {ng!r}")
    for name, value in (("w", w), ("l", l)):
        if not _on_grid(value):
            raise SizesError(f"{path}: {key}.{name} = {value} um is off the {GRID_UM * 1000:.0f} nm grid")
    if l < MIN_LENGTH_UM - 1e-9:
        raise SizesError(f"{path}: {key}.l = {l} um is under the kit's minimum of {MIN_LENGTH_UM} um")
    if w / ng < MIN_WIDTH_UM - 1e-9:
        raise SizesError(f"{path}: {key}.w = {w} um over {ng} fingers is under the kit's minimum "
                         f"finger width of {MIN_WIDTH_UM} um")
    if not _on_grid(w / ng):
        raise SizesError(f"{path}: {key}.w = {w} um over {ng} fingers gives a finger off the "
                         f"{GRID_UM * 1000:.0f} nm grid")
    return Size(float(w), float(l), ng)


def load(path):
    """Sizes of every group (and group.kind for logic), and the operating point."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SizesError(f"{path}: not valid TOML (not UTF-8 text)") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None

    known = set(topology.CORE_GROUPS) | set(topology.LOGIC_GROUPS) | {"operating"}
    unknown = set(data) - known
    if unknown:
        raise SizesError(f"{path}: unknown tables {', '.join(sorted(unknown))}")

    sizes = {}
    for group in topology.CORE_GROUPS:
        if group not in data:
            raise SizesError(f"{path}: {group} is missing")
        sizes[group] = _size(path, group, data[group])
    for group in topology.LOGIC_GROUPS:
        if group not in data:
            raise SizesError(f"{path}: {group} is missing")
        table = data[group]
        if not isinstance(table, dict) or set(table) != {"pmos", "nmos"}:
            raise SizesError(f"{path}: {group} must hold exactly a pmos and an nmos size")
        for kind in ("pmos", "nmos"):
            sizes[f"{group}.{kind}"] = _size(path, f"{group}.{kind}", table[kind])

    operating = data.get("operating")
    if not isinstance(operating, dict):
        raise SizesError(f"{path}: operating is missing")
    vcm = _number(path, "operating", operating, "vcm")
    return sizes, {"vcm": float(vcm)}


def device_sizes(sizes):
    """Size of each device of the topology, by instance name."""
    return {device.name: sizes[device.size_key] for device in topology.DEVICES}
