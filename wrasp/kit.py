"""Mismatch coefficients of the kit's MOSFETs, read from its ngspice models each time they are asked for."""

import math
import numbers
import os
import re
from dataclasses import dataclass
from pathlib import Path

from wrasp import netlist

KIT = "ihp-sg13g2"
SERVED = (KIT,)
MODELS = "libs.tech/ngspice/models"

# model, file family and the prefix of its mismatch parameters
DEVICES = {
    "sg13_lv_nmos": ("sg13g2_moslv", "sg13g2_lv_nmos"),
    "sg13_lv_pmos": ("sg13g2_moslv", "sg13g2_lv_pmos"),
    "sg13_hv_nmos": ("sg13g2_moshv", "sg13g2_hv_nmos"),
    "sg13_hv_pmos": ("sg13g2_moshv", "sg13g2_hv_pmos"),
}

# the instance parameter and expression by which the kit applies each coefficient, without whitespace; agauss
# draws with a sigma of its second argument over its third, which is 1 unless mm_ok turns mismatch off
FORMS = {
    "delvto": ("delvto", "agauss(0,{name}/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))"),
    "factuo": ("factuo", "agauss(1,{name}/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))"),
    "dw": ("w", "agauss(w,{name},(mm_ok!=1?0:1))"),
    "dl": ("l", "agauss(l,{name},(mm_ok!=1?0:1))"),
}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*'([^']*)'")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Mismatch:
    """Pelgrom coefficients of delvto (V um) and factuo (um, relative), and the one-sigma spreads of w and l (m)."""
    delvto: float
    factuo: float
    dw: float
    dl: float


@dataclass(frozen=True)
class Spread:
    """One-sigma spreads of one instance: delvto in V, factuo as a fraction, w and l in m."""
    delvto: float
    factuo: float
    w: float
    l: float


def folder(kit=KIT):
    """The kit's folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set (the folder that holds ihp-sg13g2)")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    if kit not in SERVED:
        raise KitError(f"kit {kit} is not served by wrasp (only {', '.join(SERVED)})")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"no kit folder {kit} in PDK_ROOT {root}")
    return path


def _cards(path):
    try:
        return netlist.cards(path, path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or "not text"
        raise KitError(f"{path}: cannot read ({reason})") from None
    except netlist.NetlistError as error:
        raise KitError(str(error)) from None


def _parameters(path):
    """Every .param of a library, by lower-case name, with its text and line."""
    found = {}
    for number, card in _cards(path):
        head, *rest = card.split(maxsplit=1)
        if head.lower() != ".param":
            continue
        rest = rest[0] if rest else ""
        for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", rest):
            name = name.lower()
            if name in found:
                raise KitError(f"{path}:{number}: {name} is set twice (first on line {found[name][1]})")
            found[name] = (text, number)
    return found


def _check_forms(path, model, names):
    """Refuse a kit that applies a coefficient other than as FORMS has it, or not at all, in the model's subcircuit."""
    body, inside = [], False
    for number, card in _cards(path):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == model:
            inside = True
        elif head == ".ends" and inside:
            break
        elif inside:
            body.append((number, card.lower()))
    if not body:
        raise KitError(f"{path}: no subcircuit {model}")

    for key, name in names.items():
        target, expression = FORMS[key]
        expected = expression.format(name=name)
        applied = 0
        for number, card in body:
            matching = sum(1 for parameter, text in ASSIGNMENT.findall(card)
                           if parameter == target and re.sub(r"\s+", "", text) == expected)
            if card.count(name) != matching:
                raise KitError(f"{path}:{number}: {model} applies {name} in another form than {target}='{expected}', "
                               "so the mismatch model's scaling would be wrong")
            applied += matching
        if not applied:
            raise KitError(f"{path}: {model} does not apply {name} as {target}='{expected}'")


def mismatch(model, kit=KIT):
    """The kit's mismatch coefficients of a MOSFET model."""
    if model not in DEVICES:
        raise KitError(f"unknown model {model}; the kit's MOSFETs are {', '.join(DEVICES)}")
    family, prefix = DEVICES[model]
    models = folder(kit) / MODELS
    values, modules = models / f"{family}_mismatch.lib", models / f"{family}_mod_mismatch.lib"

    names = {key: f"{prefix}_{key}_mm" for key in FORMS}
    parameters = _parameters(values)
    found = {}
    for key, name in names.items():
        if name not in parameters:
            raise KitError(f"{values}: no parameter {name}")
        text, number = parameters[name]
        found[key] = netlist.value(text)
        if found[key] is None:
            raise KitError(f"{values}:{number}: {name} = {text} is not a number")
        if found[key] < 0:
            raise KitError(f"{values}:{number}: {name} = {text} is negative")
    _check_forms(modules, model, names)
    return Mismatch(**found)


def spread(model, w, l, m=1, kit=KIT):
    """One-sigma spreads of one instance of total width w and length l (m) with multiplier m, as the kit draws them."""
    for name, size in (("w", w), ("l", l)):
        if not (isinstance(size, numbers.Real) and not isinstance(size, bool) and math.isfinite(size) and size > 0):
            raise ValueError(f"{name} = {size!r} is not a positive length in m")
    if isinstance(m, bool) or not isinstance(m, numbers.Integral) or m < 1:
        raise ValueError(f"m = {m!r} is not a positive whole number")
    return scaled(mismatch(model, kit), w, l, m)


def scaled(coefficients, w, l, m=1):
    """The spreads of one instance from coefficients already read."""
    root_area = math.sqrt(m * w * l * 1e12)
    return Spread(coefficients.delvto / root_area, coefficients.factuo / root_area, coefficients.dw, coefficients.dl)
