"""Offset model of the gated-hold comparator, after "Power Reduction of the Low Offset Dynamic Comparator with Novel
Techniques" (section 4).

Every instance of the netlist carries the kit's four mismatch parameters. Each one's error is referred to the input
through the integration model (wrasp.integration), and the offset sigma is the root sum of squares over every
instance and parameter. The terms are kept for each matched pair, which is found in the netlist by the mirror of the
topology. The node-capacitance term is the systematic offset that the netlist's capacitors give, and it stays out of
the sigma.
"""

import functools
import math
from dataclasses import dataclass, field

import numpy as np

from wrasp import integration, kit, mosfet, topology

TERMS = ("threshold", "mobility", "width", "length")


@dataclass(frozen=True)
class Pair:
    """A matched pair: the instances on each side, the side of the lower device number first."""
    name: str
    left: tuple
    right: tuple

    @property
    def instances(self):
        return self.left + self.right


@dataclass
class Prediction:
    corner: str
    scenario: str
    sigma_mv: float
    offset_mv: float
    pairs: list
    terms: dict
    referral: dict
    unpaired_mv: float
    capacitance: dict = field(default_factory=dict)


def _signature(device):
    return (device.model, device.gate, frozenset((device.drain, device.source)), device.bulk)


def _mirrored(signature):
    model, gate, channel, bulk = signature

    def image(net):
        found = topology.mirror(net)
        return net if found is None else found
    return (model, image(gate), frozenset(image(net) for net in channel), image(bulk))


def _name(signature):
    """The topology's name of the device with this connection, or the connection itself."""
    model, gate, channel, _ = signature
    for device in topology.DEVICES:
        if device.model == model and device.gate == gate and {device.drain, device.source} == set(channel):
            return device.name
    return f"{model}({gate}; {', '.join(sorted(channel))})"


def pairs(netlist):
    """Matched pairs found in the netlist, and the groups that are their own mirror or have none."""
    groups = {}
    for device in netlist.devices:
        if len({device.drain, device.gate, device.source, device.bulk}) > 1:
            groups.setdefault(_signature(device), []).append(device.name)
    found, alone, seen = [], [], set()
    for signature, names in groups.items():
        image = _mirrored(signature)
        if image == signature or image not in groups:
            alone.append(tuple(names))
            continue
        if frozenset((signature, image)) in seen:
            continue
        seen.add(frozenset((signature, image)))
        left, right = sorted((signature, image), key=lambda side: _order(_name(side)))
        found.append(Pair(f"{_name(left)}/{_name(right)}", tuple(groups[left]), tuple(groups[right])))
    return sorted(found, key=lambda pair: _order(pair.name)), alone


def _order(name):
    digits = "".join(character for character in name.split("/")[0] if character.isdigit())
    return (int(digits) if digits else 10 ** 6, name)


@functools.lru_cache(maxsize=None)
def _coefficients(model):
    return kit.mismatch(model)


def spreads(model, w, l, m=1):
    """One-sigma spreads of one instance, in the units of the sensitivities: V, a fraction, um and um."""
    spread = kit.scaled(_coefficients(model), w, l, m)
    return {"threshold": spread.delvto, "mobility": spread.factuo, "width": spread.w * 1e6 * m, "length": spread.l * 1e6}


def _term(sensitivity, devices, instances, parameter):
    referred = sensitivity.referred(parameter)
    total = 0.0
    for name in instances:
        total += (referred[sensitivity.instances.index(name)] * spreads(devices[name].model, devices[name].w, devices[name].l, devices[name].m)[parameter]) ** 2
    return 1000 * math.sqrt(total)


def threshold(sensitivity, devices, instances):
    """Input-referred sigma (mV) of the threshold spread of the given instances (paper, equation 5)."""
    return _term(sensitivity, devices, instances, "threshold")


def mobility(sensitivity, devices, instances):
    """Input-referred sigma (mV) of the mobility spread of the given instances (paper, equation 8)."""
    return _term(sensitivity, devices, instances, "mobility")


def width(sensitivity, devices, instances):
    """Input-referred sigma (mV) of the width spread of the given instances (paper, equations 6, 7 and 9)."""
    return _term(sensitivity, devices, instances, "width")


def length(sensitivity, devices, instances):
    """Input-referred sigma (mV) of the absolute length spread of the given instances."""
    return _term(sensitivity, devices, instances, "length")


def node_capacitance(sensitivity, capacitors):
    """Systematic offset (mV) from the netlist's capacitors (paper, equations 10 to 15): the flip point's shift
    that each capacitor gives through the charge it takes, summed. Mirrored capacitors of equal value cancel."""
    total = 0.0
    for capacitor, (nets, value) in zip(capacitors, sensitivity.capacitors):
        if tuple(capacitor.nets) != tuple(nets):
            raise integration.ModelError(f"capacitor {capacitor.name} is not the model's capacitor on {nets}")
        total += -value / sensitivity.input * capacitor.farads
    return 1000 * total


def referral(sensitivity, instances):
    """Shift of the flip point per volt in series with the gates of the given instances."""
    referred = sensitivity.referred("gate")
    return sum(referred[sensitivity.instances.index(name)] for name in instances)


def static_terms(model, corner, w, l, m, vgs, vds, vsb=0.0):
    """The terms (mV) of a pair of equal devices held at one bias, each error over the device's transconductance
    (paper, equations 5 to 9 with G = 1); w and l in m, voltages as magnitudes."""
    device = mosfet.mosfet(model, corner)
    width, length = np.array([m * w * 1e6]), np.array([l * 1e6])
    volts = (np.array([vds + vsb]), np.array([vgs + vsb]), np.array([vsb]), np.array([0.0]))
    if device.sign < 0:
        volts = tuple(-value for value in volts)

    def current(**change):
        moved = list(volts)
        moved[1] = moved[1] + device.sign * change.pop("gate", 0.0)
        return abs(device.current(*moved, change.pop("width", width), change.pop("length", length), **change)[0])

    base = current()
    slope = (current(gate=1e-5) - base) / 1e-5
    errors = {"threshold": (base - current(threshold=1e-5)) / 1e-5, "mobility": (current(mobility=1e-5) - base) / 1e-5,
              "width": (current(width=width + 1e-5) - base) / 1e-5, "length": (current(length=length + 1e-5) - base) / 1e-5}
    spread = spreads(model, w, l, m)
    return {name: 1000 * math.sqrt(2) * abs(error / slope) * spread[name] for name, error in errors.items()}


def predict(netlist, corner="tt", scenario="offset"):
    for model in {device.model for device in netlist.devices}:
        _coefficients(model)
    circuit = integration.Circuit(netlist, corner)
    sensitivity = integration.sensitivity(circuit, scenario)
    devices = {device.name: device for device in netlist.devices}
    found, alone = pairs(netlist)

    functions = {"threshold": threshold, "mobility": mobility, "width": width, "length": length}
    terms, referrals = {}, {}
    for pair in found:
        terms[pair.name] = {parameter: function(sensitivity, devices, pair.instances)
                            for parameter, function in functions.items()}
        referrals[pair.name] = referral(sensitivity, pair.left)
    unpaired = [name for group in alone for name in group]
    unpaired_mv = math.sqrt(sum(function(sensitivity, devices, unpaired) ** 2 for function in functions.values()))
    sigma = math.sqrt(sum(value ** 2 for term in terms.values() for value in term.values()) + unpaired_mv ** 2)

    totals = netlist.capacitance()
    capacitance = {"von_ff": totals.get("von", 0.0) * 1e15, "vop_ff": totals.get("vop", 0.0) * 1e15}
    capacitance["von_minus_vop_af"] = 1000 * (capacitance["von_ff"] - capacitance["vop_ff"])
    offset = node_capacitance(sensitivity, netlist.capacitors)
    return Prediction(sensitivity.corner, scenario, sigma, offset, found, terms, referrals, unpaired_mv, capacitance)


def figures(prediction):
    """Lines of name = number for the bench."""
    lines = [f"offset_sigma_mv = {prediction.sigma_mv:.6g}", f"offset_mv = {prediction.offset_mv:.6g}"]
    for pair in prediction.pairs:
        key = pair.name.lower().replace("/", "_")
        if not key.replace("_", "").isalnum():
            key = f"pair{prediction.pairs.index(pair)}"
        lines.append(f"{key}_g = {prediction.referral[pair.name]:.6g}")
        lines += [f"{key}_{parameter}_mv = {value:.6g}" for parameter, value in prediction.terms[pair.name].items()]
    lines.append(f"unpaired_mv = {prediction.unpaired_mv:.6g}")
    lines += [f"{name} = {value:.6g}" for name, value in prediction.capacitance.items()]
    return lines


def table(prediction):
    """The term-by-term budget as text."""
    lines = [f"{'pair':<10} {'G':>8} {'threshold':>10} {'mobility':>10} {'width':>10} {'length':>10} {'pair':>10}"]
    for pair in prediction.pairs:
        terms = prediction.terms[pair.name]
        total = math.sqrt(sum(value ** 2 for value in terms.values()))
        lines.append(f"{pair.name:<10} {prediction.referral[pair.name]:>+8.4f} "
                     + " ".join(f"{terms[parameter]:>10.3f}" for parameter in TERMS) + f" {total:>10.3f}")
    lines.append(f"unpaired devices {prediction.unpaired_mv:.3f} mV")
    lines.append(f"offset sigma {prediction.sigma_mv:.3f} mV, systematic offset {prediction.offset_mv:+.3f} mV "
                 f"({prediction.corner}, {prediction.scenario} scenario)")
    return lines
