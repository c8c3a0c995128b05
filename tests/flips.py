import concurrent.futures
import math
import re
from pathlib import Path

import spice
from wrasp import sizes as sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SIZES = ROOT / "design" / "comparator" / "sizes.toml"
CELL = "comparator"
# node count of each element letter that is not a subcircuit instance
NODES = {"m": 4, "e": 4, "g": 4, "q": 3}


def _seed(seed):
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise ValueError(f"a mismatch seed is a whole number from 1, not {seed!r}")
    return seed


def _figure(log, name, folder):
    found = spice.values(log).get(name, [])
    if len(found) != 1 or not math.isfinite(found[0]):
        raise spice.SpiceError(f"the run in {folder} printed {name} {len(found)} times, {found[:2]}, not one number")
    return found[0]


def _netlist_file(folder, netlist, text):
    """The netlist to run: the file, or the text written into folder."""
    if text is None:
        if netlist is None:
            raise ValueError("give a netlist file or netlist text")
        return Path(netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "netlist.spice"
    path.write_text(text)
    return path


def flip_point(folder, netlist, corner="tt", seed=None, span=0.05, steps=14, text=None):
    """The inp - inn in mV at which the decision flips, by bisection over +-span (V) in steps single evaluations.
    A flip point beyond the bracket reads as the edge, +-1000*span."""
    _seed(seed)
    if not (isinstance(span, (int, float)) and math.isfinite(span) and span > 0):
        raise ValueError(f"span must be a positive number of volts, not {span!r}")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ValueError(f"steps must be a whole number from 1, not {steps!r}")
    path = _netlist_file(folder, netlist, text)
    deck = (CASES / "flip_point.sp").read_text() + f"\n.param span={float(span)!r} steps={steps}\n"
    log = spice.run(folder, deck, path, corner, seed=seed)
    return _figure(log, "flip_mv", folder)


# netlist text

def _subcircuit(text):
    """The lines of text, where the comparator subcircuit starts and ends, its ports and its cards, each card as its
    first and last line and its words."""
    lines = text.splitlines()
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == CELL:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise ValueError(f"the netlist text holds no whole subcircuit {CELL}")

    ports, cards = lines[start].split()[2:], []
    for index in range(start + 1, end):
        stripped = lines[index].strip()
        if stripped.startswith("+"):
            if cards:
                cards[-1][1] = index
                cards[-1][2] += stripped[1:].split()
            else:
                ports += stripped[1:].split()
        elif stripped and not stripped.startswith(("*", ".")):
            cards.append([index, index, stripped.split()])
    return lines, start, end, [port for port in ports if "=" not in port], cards


def _nodes(words):
    letter = words[0][0].lower()
    if letter == "x":
        plain = [word for word in words if "=" not in word]
        return plain[1:-1]
    return words[1:1 + NODES.get(letter, 2)]


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def gate_source(text, device, volts):
    """Netlist text with a DC source of volts in series with the gate of device, so its gate sees the net plus volts."""
    volts = _number(volts, "the gate source")
    lines, _, _, _, cards = _subcircuit(text)
    found = [card for card in cards if card[2][0].lower() == device.lower() and card[2][0][0].lower() in "xm"]
    if len(found) != 1:
        raise ValueError(f"no transistor {device} in subcircuit {CELL}" if not found
                         else f"transistor {device} appears {len(found)} times in subcircuit {CELL}")
    first, last, words = found[0]
    gate = words[2]
    shifted, name = f"{gate}_{words[0]}_gate".lower(), f"Vgate_{words[0]}"
    for taken in (shifted, name):
        if re.search(rf"(?<!\S){re.escape(taken)}(?!\S)", text, re.I):
            raise ValueError(f"{taken} is already in the netlist text, so {device} has a gate source")
    card = " ".join([*words[:2], shifted, *words[3:]])
    source = f"{name} {shifted} {gate} dc {volts!r}"
    return "\n".join([*lines[:first], card, source, *lines[last + 1:]]) + "\n"


def added_capacitor(text, net, farads):
    """Netlist text with a capacitor of farads from net to vss inside the comparator subcircuit."""
    farads = _number(farads, "the added capacitor")
    if farads < 0:
        raise ValueError(f"the added capacitor is negative ({farads} F)")
    lines, _, end, ports, cards = _subcircuit(text)
    nets = {port.lower() for port in ports}
    names = set()
    for _, _, words in cards:
        nets.update(node.lower() for node in _nodes(words))
        names.add(words[0].lower())
    if net.lower() not in nets:
        raise ValueError(f"no net {net} in subcircuit {CELL}")
    count = 1
    while f"cadded_{net}_{count}".lower() in names:
        count += 1
    capacitor = f"Cadded_{net}_{count} {net} vss {farads!r}"
    return "\n".join([*lines[:end], capacitor, *lines[end:]]) + "\n"


# many seeds

def monte_carlo(folder, netlist, seeds, corner="tt", workers=2, **kw):
    """flip_point of every seed, each in folder/seed<N>, at most workers ngspice processes at once, in seed order."""
    seeds = [_seed(seed) for seed in seeds]
    if not seeds or None in seeds:
        raise ValueError("monte_carlo needs at least one seed, and every seed a number")
    if len(set(seeds)) != len(seeds):
        raise ValueError("a seed appears twice, so two samples would share a folder")
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"workers must be a whole number from 1, not {workers!r}")
    folder = Path(folder)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(flip_point, folder / f"seed{seed}", netlist, corner, seed, **kw) for seed in seeds]
        try:
            return [job.result() for job in jobs]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


# the benches signoff runs

def offset_bench(folder, netlist_text, corner="tt"):
    """offset_mv of benches/comparator/offset.sp on the netlist text."""
    path = _netlist_file(folder, None, netlist_text)
    log = spice.run(folder, spice.bench("offset"), path, corner)
    return _figure(log, "offset_mv", folder)


def input_pair_offset(folder, seed, corner="tt", vsource=1.07, span=0.05):
    """The inp - inn in mV at which M3 and M4 alone carry equal drain currents, from a DC sweep over +-span (V)."""
    _seed(seed)
    vsource = _number(vsource, "vsource")
    span = _number(span, "span")
    if span <= 0:
        raise ValueError(f"span must be positive, not {span}")
    sizes, operating = sizing.load(SIZES)
    pair = sizes["input_pair"]
    parameters = (f".param w={pair.w}u l={pair.l}u ng={pair.ng} vcm={operating['vcm']} vsource={vsource!r} "
                  f"span={span!r}")
    deck = (CASES / "input_pair.sp").read_text() + f"\n{parameters}\n"
    try:
        log = spice.run(folder, deck, corner_name=corner, seed=seed)
    except spice.SpiceError as error:
        record = Path(folder) / "deck.log"
        if record.is_file() and "vector balanced is not available" in record.read_text():
            raise spice.SpiceError(f"the drain currents of M3 and M4 do not cross within +-{span} V in {folder}") from error
        raise
    return _figure(log, "offset_mv", folder)
