"""Connection of the gated-hold comparator, shared by the schematic and the layout generators."""

from dataclasses import dataclass

PORTS = ("vdd", "vss", "clk", "inp", "inn", "vrefp", "vrefn", "outp", "outn", "rdy")

PORT_DIRECTIONS = {
    "vdd": "inout", "vss": "inout",
    "clk": "in", "inp": "in", "inn": "in", "vrefp": "in", "vrefn": "in",
    "outp": "out", "outn": "out", "rdy": "out",
}

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    group: str

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def bulk(self):
        return "vdd" if self.kind == "pmos" else "vss"

    @property
    def size_key(self):
        """Key of the device's size in sizes.toml: a group, or a group and a device kind for logic."""
        return self.group if self.group in CORE_GROUPS else f"{self.group}.{self.kind}"


# name, kind, drain, gate, source, group
_TABLE = """
M1  nmos von   vop   vss   latch_nmos
M2  nmos vop   von   vss   latch_nmos
M3  pmos von   inp   sp    input_pair
M4  pmos vop   inn   sn    input_pair
M5  pmos von   vop   vl    latch_pmos
M6  pmos vop   von   vl    latch_pmos
M7  nmos von   clk   vss   reset
M8  nmos vop   clk   vss   reset
M9  pmos sp    clk3  xp    hold_switch
M10 pmos sn    clk3  xn    hold_switch
M11 pmos vl    clk2  vdd   latch_enable
M12 pmos vl    clk2  vdd   latch_enable
M13 pmos sp    clkb  sn    equaliser
M14 pmos xp    clk   vrefp eval_switch
M15 pmos xn    clk   vrefn eval_switch
M16 pmos clkb  clk   vdd   clock_inverter
M17 nmos clkb  clk   vss   clock_inverter
M18 pmos clkd  clkb  vdd   enable_delay
M19 nmos clkd  clkb  vss   enable_delay
M20 pmos clkbd clkd  vdd   enable_delay
M21 nmos clkbd clkd  vss   enable_delay
M22 pmos clk2  clkb  vdd   enable_nand
M23 pmos clk2  clkbd vdd   enable_nand
M24 nmos clk2  clkbd en1   enable_nand
M25 nmos en1   clkb  vss   enable_nand
M26 pmos outp  von   vdd   output
M27 nmos outp  von   vop   output
M28 pmos outn  vop   vdd   output
M29 nmos outn  vop   von   output
M30 pmos clk3  outp  vdd   decision_nand
M31 pmos clk3  outn  vdd   decision_nand
M32 nmos clk3  outp  dna   decision_nand
M33 nmos dna   outn  vss   decision_nand
M34 pmos clk3  outn  vdd   decision_nand
M35 pmos clk3  outp  vdd   decision_nand
M36 nmos clk3  outn  dnb   decision_nand
M37 nmos dnb   outp  vss   decision_nand
M38 pmos clk3b clk3  vdd   ready_buffer
M39 nmos clk3b clk3  vss   ready_buffer
M40 pmos rdy   clk3b vdd   ready_buffer
M41 nmos rdy   clk3b vss   ready_buffer
"""

CORE_GROUPS = ("input_pair", "latch_nmos", "latch_pmos", "reset", "hold_switch",
               "eval_switch", "latch_enable", "equaliser")
LOGIC_GROUPS = ("clock_inverter", "enable_delay", "enable_nand", "output",
                "decision_nand", "ready_buffer")

DEVICES = tuple(Device(*line.split()) for line in _TABLE.strip().splitlines())

# pairs whose two halves must match, in layout as in the sizes
MATCHED_PAIRS = (("M3", "M4"), ("M1", "M2"), ("M5", "M6"), ("M7", "M8"),
                 ("M9", "M10"), ("M14", "M15"), ("M11", "M12"))

# nets exchanged by the mirror about the centre line; every other net is its own mirror
MIRRORED_NETS = (("von", "vop"), ("sp", "sn"), ("xp", "xn"), ("inp", "inn"), ("vrefp", "vrefn"),
                 ("outp", "outn"), ("dna", "dnb"))


def nets():
    names = set(PORTS)
    for device in DEVICES:
        names.update((device.drain, device.gate, device.source, device.bulk))
    return sorted(names)


def mirror(net):
    """The net's mirror image, or None for a net that is not in the topology."""
    for left, right in MIRRORED_NETS:
        if net == left:
            return right
        if net == right:
            return left
    return net if net in nets() else None


def device(name):
    for item in DEVICES:
        if item.name == name:
            return item
    raise KeyError(name)
