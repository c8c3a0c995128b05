"""Comparator noise: the bench (channel noise in a transient and a probit fit of the decisions) and the model's term.

Run as `python3 -m wrasp.noise`, the command bench noise of signoff/comparator.toml. It reads $SIGNOFF_NETLIST,
$SIGNOFF_HEADER, $SIGNOFF_CORNER, $SIGNOFF_SEED and $SIGNOFF_DIR, or the options of the same names.

ngspice simulates device noise only in .noise, never in a transient, so the bench brings its own generators. Across
the channel of every MOSFET of the netlist it adds a current of one-sided density 4 k T gamma g(t), where gamma g is
the noise conductance of wrasp.mosfet, fitted to PSP's drain current noise in data/devices, at the device's terminal
voltages. Each generator is driven by its own white trrandom source, seeded from the run's seed, so a run repeats.
The terminal voltages are those of the noiseless evaluation at the run's flip point, taken once for each sign of
the large decision before it: an expression of the live terminal voltages in each generator took about 6 s a
decision on one core against 0.5 s for a fixed amplitude, in a trial deck, and the noise that decides lies before
the latch leaves its balance, where the two trajectories agree.

A decision is one short transient. The comparator is first driven as the offset bench drives it (1 ns of reset,
a large decision of one sign, then reset), and its state in that reset, before the input moves, is kept. Each
decision starts from that state, still in reset, so it follows a large decision of its sign; the signs alternate.
The noise runs from NOISE_LEAD before the evaluating edge to the end of the decision, AFTER the edge, with a step of
a sixth of the integration time (the clock edge to the latch nodes at the latch NMOS threshold), at most MAX_STEP.

The flip point of each sign is found by bisection without noise. A quarter of the decisions then step the input
over plus and minus three times GUESS around the mean of the two, a probit fit of those sets the range of the rest
to plus and minus three fitted sigmas, and a probit fit of every decision gives noise_mv. A simulation that fails,
a flip point outside the bracket, decisions all on one side or cleanly separated, or a fit that does not converge,
ends the run with an error and a non-zero exit.

The bench serves flat netlists of the gated-hold comparator (the ports of wrasp.topology) built of sg13_lv_nmos and
sg13_lv_pmos within the lengths of the device tables, at the corners of the locked specification, where the latch
nodes reach the latch NMOS threshold before clk2 enables the latch and within AFTER of the evaluating edge: the range
of the integration model. It leaves out flicker noise, the shot noise of gate and junction leakage, and the noise of
resistors.

The model's term (predict) sums the same channel noise onto the decision through the integration model's adjoint
(wrasp.integration.noise), and `wrasp predict` prints it beside the offset.
"""

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.stats import norm

from wrasp import Error, integration, mosfet, netlist, ngspice, offset, topology

# the offset bench's stimulus (benches/comparator/offset.sp)
COMMON_MODE = 0.3
LARGE = 0.3
RESET = 1e-9
EDGE = 50e-12
CLOCK = ("Xclockp clk clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
         "Xclockn clk clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1")

SHORT = 400
LONG = 1000
# decisions at most, so that a run stays within signoff's time
LIMIT = 5000
# the state is kept this long before the input moves in the reset half period
CAPTURE = 100e-12
NOISE_LEAD = 300e-12
AFTER = 1.0e-9
MAX_STEP = 20e-12
STEP_SHARE = 6
SEARCH_STEPS = 14
# the half range of the first decisions is three times this
GUESS = 1e-3
PILOT_SHARE = 4
PILOT_LEVELS = 10
LEVELS = 15
# amplitude samples a noise step
SAMPLES = 2
MAX_TRANSIENT_STEP = 50e-12
# a decision whose transient stops short is run again once with this largest step
RETRY_STEP = 5e-12
# the lines of a transient that stopped short, which the deck runs again
SHORT_RUN = re.compile(r"timestep too small|tran simulation\(s\) aborted", re.I)
PREFIX = "wrasp_noise"
NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class NoiseError(Error):
    pass


@dataclass
class Run:
    netlist: Path
    corner: object
    folder: Path
    seed: int
    head: str
    decisions: int = SHORT
    channels: bool = True
    input_noise: float = 0.0


@dataclass
class Timing:
    period: float
    capture: float

    @property
    def switch(self):
        return CAPTURE

    @property
    def edge(self):
        return RESET + self.period - self.capture

    @property
    def end(self):
        return self.edge + AFTER


@dataclass
class Fit:
    flip: float
    sigma: float
    flip_error: float
    sigma_error: float
    count: int


@dataclass
class Result:
    fit: Fit
    flips: dict
    step: float
    integration: float
    retries: int
    unresolved: int
    inputs: list = field(default_factory=list)
    decisions: list = field(default_factory=list)


# the probit fit

def probit(inputs, decisions):
    """Flip point and sigma (V) of the probability of a high decision against the input, by maximum likelihood.

    Refuses inputs and decisions of unequal count, decisions other than 0 and 1, decisions all on one side, cleanly
    separated decisions (whose sigma is zero to the fit), and a fit that does not converge."""
    inputs = np.asarray(inputs, float)
    decisions = np.asarray(decisions, float)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or len(inputs) < 2:
        raise NoiseError(f"the fit needs one input for each decision, and two at least ({inputs.size} inputs, "
                         f"{decisions.size} decisions)")
    if not np.all(np.isfinite(inputs)) or not np.all((decisions == 0) | (decisions == 1)):
        raise NoiseError("the fit needs finite inputs and decisions of 0 or 1")
    high = decisions == 1
    if high.all() or not high.any():
        side = "high" if high.all() else "low"
        raise NoiseError(f"all {len(decisions)} decisions are {side} over {inputs.min() * 1e3:+.4f} to "
                         f"{inputs.max() * 1e3:+.4f} mV: the noise cannot be fitted")
    lowest_high, highest_low = inputs[high].min(), inputs[~high].max()
    if highest_low < lowest_high:
        raise NoiseError(f"the decisions are separated: every input up to {highest_low * 1e3:+.4f} mV decided low "
                         f"and every input from {lowest_high * 1e3:+.4f} mV high, so the noise is not resolved")

    span = inputs.max() - inputs.min()
    scale = max(span, 1e-9)
    centre = 0.5 * (lowest_high + highest_low)
    sign = np.where(high, 1.0, -1.0)

    def likelihood(point):
        flip, log_sigma = point
        z = sign * (inputs - (centre + flip * scale)) / (math.exp(log_sigma) * scale)
        return -np.sum(norm.logcdf(z))

    start = np.array([0.0, math.log(max(highest_low - lowest_high, span / 10) / scale)])
    found = minimize(likelihood, start, method="Nelder-Mead",
                     options={"xatol": 1e-8, "fatol": 1e-10, "maxiter": 4000})
    flip = centre + found.x[0] * scale
    sigma = math.exp(found.x[1]) * scale
    if not found.success or not math.isfinite(sigma) or sigma > 100 * scale:
        raise NoiseError(f"the probit fit did not converge ({found.message})")

    # standard errors from the Fisher information at the fit
    z = (inputs - flip) / sigma
    p = np.clip(norm.cdf(z), 1e-12, 1 - 1e-12)
    weight = norm.pdf(z) ** 2 / (p * (1 - p))
    information = np.array([[np.sum(weight), np.sum(weight * z)], [np.sum(weight * z), np.sum(weight * z * z)]])
    information /= sigma ** 2
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        raise NoiseError("the probit fit's information matrix is singular") from None
    return Fit(flip, sigma, math.sqrt(max(covariance[0, 0], 0.0)), math.sqrt(max(covariance[1, 1], 0.0)),
               len(inputs))


def ladder(centre, half, levels, count):
    """count inputs on levels equal steps over centre plus and minus half. Each level comes twice in a row, so that
    it takes as many decisions after a large positive decision (the even ones) as after a negative, and the levels
    come in the order of the binary radical inverse of their index, so that any run of them spreads over the range."""
    values = np.linspace(centre - half, centre + half, levels)
    order = sorted(range(levels), key=_radical_inverse)
    return [float(values[order[(number // 2) % levels]]) for number in range(count)]


def _radical_inverse(index):
    found, weight = 0.0, 0.5
    while index:
        found += weight * (index & 1)
        index >>= 1
        weight /= 2
    return found


# the netlist and its generators

def _devices(net):
    """The devices that carry a channel: drain and source apart."""
    found = [device for device in net.devices if device.drain != device.source]
    if not found:
        raise NoiseError(f"{net.path}: subcircuit {net.cell} has no MOSFET with its drain apart from its source")
    unknown = sorted({device.model for device in found} - set(mosfet.MODELS))
    if unknown:
        raise NoiseError(f"{net.path}: the noise bench serves {' and '.join(mosfet.MODELS)}, not {', '.join(unknown)}")
    return found


def _nets(net):
    names = set()
    for device in net.devices:
        names.update((device.drain, device.gate, device.source, device.bulk))
    for capacitor in net.capacitors:
        names.update(capacitor.nets)
    bad = sorted(name for name in names if not NET.match(name))
    if bad:
        raise NoiseError(f"{net.path}: net names the bench cannot probe: {', '.join(bad[:5])}")
    clash = sorted(name for name in names if name.lower().startswith(PREFIX))
    if clash:
        raise NoiseError(f"{net.path}: net names that the bench's generators use: {', '.join(clash[:5])}")
    return names


def _probe(name):
    """The vector of a net of the subcircuit as the bench instantiates it."""
    return f"v({name})" if name in topology.PORTS else f"v(xdut.{name})"


def _with_generators(path, cell, lines):
    """The netlist's text with lines added at the end of subcircuit cell."""
    text = Path(path).read_text()
    out, inside, done = [], False, False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and head == ".ends":
            out.extend(lines)
            inside, done = False, True
        out.append(line)
    if not done:
        raise NoiseError(f"{path}: no .ends closes subcircuit {cell}")
    return "\n".join(out) + "\n"


# decks

def _stimulus(corner, history, timing, state=None, input_noise=0.0):
    """Supplies, clock, input and load. Without state, the continuous bench from time zero; with state, the short
    transient in reset that starts from it."""
    vdd = corner.vdd
    lines = ["Vsupply vdd 0 {vdd}", "Vground vss 0 0", "Vrefp vrefp 0 {vdd}", "Vrefn vrefn 0 {vdd}", *CLOCK,
             f"Vhistory history 0 {history:.6g}", "Vtest test 0 0"]
    if state is None:
        lines.append(f"Vclock clock 0 pulse(0 {vdd:g} {RESET:g} {EDGE:g} {EDGE:g} {timing.period / 2 - EDGE:g} "
                     f"{timing.period:g})")
        lines.append("Vramp ramp 0 0")
    else:
        lines.append(f"Vclock clock 0 pwl(0 0 {timing.edge:.6g} 0 {timing.edge + EDGE:.6g} {vdd:g})")
        lines.append(f"Vramp ramp 0 pwl(0 0 {timing.switch:.6g} 0 {timing.switch + EDGE:.6g} 1)")
        lines += [f".ic {_probe(name)}={value:.12g}" for name, value in sorted(state.items())]
    difference = "v(history) + (v(test) - v(history))*v(ramp)"
    if input_noise:
        # one value a transient, constant over each decision: white noise within the comparator's band
        lines.append(f"Vinput_noise input_noise 0 dc 0 trrandom(2 {timing.end + 1e-9:.6g} 0 {input_noise:.6g} 0)")
        difference += " + v(input_noise)"
    lines += [f"Binp inp 0 v = {COMMON_MODE:g} + 0.5*({difference})",
              f"Binn inn 0 v = {COMMON_MODE:g} - 0.5*({difference})",
              "xdut " + " ".join(topology.PORTS) + " comparator",
              f"Cloadp outp vss {corner.parameter('cload'):.6g}", f"Cloadn outn vss {corner.parameter('cload'):.6g}"]
    return lines


TRANSIENT = """  tran 20p {end} 0 {step}
  let last = length(time) - 1
  if time[last] lt {short}
    echo retry $&step
    destroy all
    tran 5p {end} 0 {retry}
    let last = length(time) - 1
    if time[last] lt {short}
      echo unfinished $&step
    end
  end"""


DECISION = """  let last = length(time) - 1
  let outp_fell = v(outp)[last] lt {half}
  let outn_fell = v(outn)[last] lt {half}
  let above = v(xdut.vop)[last] gt v(xdut.von)[last]
  if outp_fell ne outn_fell
    let above = outn_fell
  end"""


def _transient(timing):
    return TRANSIENT.format(end=f"{timing.end:.6g}", step=f"{MAX_TRANSIENT_STEP:g}",
                            short=f"{timing.end * (1 - 1e-6):.9g}", retry=f"{RETRY_STEP:g}")


def _prefix_deck(run, net, timing, history, names):
    probes = sorted(names | {"clk", "outp", "outn", "rdy"})
    lines = ["noise bench: the state in reset after a large decision", ".include netlist.spice",
             *_stimulus(run.corner, history, timing), ".control", "set num_threads=1",
             f"tran 20p {timing.capture:.6g} 0 {MAX_TRANSIENT_STEP:g}", "let last = length(time) - 1", "set numdgt=12"]
    for number, name in enumerate(probes):
        lines += [f"echo state {name}", f"let state = {_probe(name)}[last]", "print state"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def _flip_deck(run, timing, history, state, probes, trajectory):
    half = run.corner.vdd / 2
    lines = ["noise bench: flip point without noise", ".include netlist.spice",
             *_stimulus(run.corner, history, timing, state), ".control", "set num_threads=1", "set numdgt=12",
             "setplot const", f"let low = {-LARGE:g}", f"let high = {LARGE:g}", "let moved_low = 0",
             "let moved_high = 0", "let step = 0",
             f"while step lt {SEARCH_STEPS}",
             "  let middle = (low + high)/2", "  alter vtest dc = middle",
             _transient(timing),
             DECISION.format(half=f"{half:g}"),
             # the brackets live in the const plot, which the decision's own vectors are not in
             "  if above", "    setplot const", "    let high = middle", "    let moved_high = 1",
             "  else", "    setplot const", "    let low = middle", "    let moved_low = 1", "  end",
             "  destroy all", "  let step = step + 1", "end",
             "let flip = (low + high)/2", "echo flip $&flip $&moved_low $&moved_high",
             "alter vtest dc = flip",
             f"tran 5p {timing.end:.6g} 0 {MAX_STEP / 2:g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"wrdata {trajectory} " + " ".join(_probe(name) for name in probes),
             "quit", ".endc"]
    return "\n".join(lines)


def _decision_deck(run, timing, history, state, inputs, seed, noisy):
    half = run.corner.vdd / 2
    lines = ["noise bench: decisions with noise", f".include {noisy}",
             *_stimulus(run.corner, history, timing, state, run.input_noise), ".control", "set num_threads=1",
             f"setseed {seed}", "setplot const", f"let inputs = vector({len(inputs)})",
             *(f"let inputs[{number}] = {value:.9g}" for number, value in enumerate(inputs)), "let step = 0",
             f"while step lt {len(inputs)}",
             "  let middle = inputs[step]", "  alter vtest dc = middle",
             _transient(timing),
             DECISION.format(half=f"{half:g}"),
             "  let resolved = outp_fell ne outn_fell",
             "  echo decision $&step $&above $&resolved",
             "  destroy all", "  let step = step + 1", "end", "quit", ".endc"]
    return "\n".join(lines)


def _generators(devices, amplitudes, times, step, start):
    """A white trrandom source and a current across the channel for every device, its amplitude a piecewise linear
    function of time."""
    lines = [f"* channel noise generators of the noise bench, one noise step {step * 1e12:.3g} ps from {start * 1e9:.6g} ns"]
    for number, device in enumerate(devices):
        points = ", ".join(f"{time:.6g}, {value:.6g}" for time, value in zip(times, amplitudes[number]))
        lines.append(f"V{PREFIX}_{number} {PREFIX}_{number} 0 dc 0 trrandom(2 {step:.6g} {start:.6g} 1 0)")
        lines.append(f"B{PREFIX}_{number} {device.drain} {device.source} i = v({PREFIX}_{number}) * pwl(time, {points})")
    return lines


# parsing

def _values(log, word, count=None):
    found = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == word:
            found.append(fields[1:])
    if count is not None and len(found) != count:
        raise NoiseError(f"ngspice printed {len(found)} {word} lines, expected {count}")
    return found


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise NoiseError(f"ngspice printed {text!r} for {what}")
    return value


def _states(log):
    """{net: volts} from the lines 'state NET' and 'state = VALUE' that the prefix deck prints in turn."""
    found, name = {}, None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "state":
            name = fields[1]
        elif len(fields) == 3 and fields[:2] == ["state", "="] and name is not None:
            found[name] = _number(fields[2], f"the state of {name}")
            name = None
    return found


def _trajectory(path, probes):
    try:
        rows = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read the noiseless trajectory ({error.strerror})") from None
    if len(rows) < 3:
        raise NoiseError(f"{path}: the noiseless trajectory is empty")
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path}: the noiseless trajectory holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(probes) + 1 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: the noiseless trajectory has {data.shape} values, not time and {len(probes)} nets")
    return data[:, 0], {name: data[:, number + 1] for number, name in enumerate(probes)}


# the stages

def _latch_threshold(net, corner):
    """Threshold of the latch NMOS: the nmos with its gate on vop and its channel on von."""
    for device in net.devices:
        if device.kind == "nmos" and device.gate == "vop" and "von" in (device.drain, device.source):
            return mosfet.mosfet(device.model, corner.name).threshold(device.l * 1e6)
    raise NoiseError(f"{net.path}: no NMOS with its gate on vop and its channel on von: the latch is not found")


def least_integration(trajectories, timing, threshold, vdd):
    """The shortest integration time of the trajectories."""
    return min(_integration(times, voltages, timing, threshold, vdd) for times, voltages in trajectories)


def _integration(times, voltages, timing, threshold, vdd):
    """Time from the clock edge (clk through half supply) to the latch nodes' mean at the latch NMOS threshold.

    Refuses a trajectory whose latch is enabled (clk2 through half supply) before that, where the latch PMOS
    decide, which the bench does not serve, as the integration model does not."""
    clk = voltages["clk"]
    after = times >= timing.edge
    falling = np.nonzero(after & (clk < vdd / 2))[0]
    mean = 0.5 * (voltages["von"] + voltages["vop"])
    if not len(falling):
        raise NoiseError("clk does not fall through half supply at the evaluating edge")
    start = times[falling[0]]
    reached = np.nonzero((times > start) & (mean >= threshold))[0]
    if not len(reached):
        raise NoiseError(f"the latch nodes do not reach the latch NMOS threshold of {threshold:.3f} V within "
                         f"{AFTER * 1e9:g} ns of the evaluating edge")
    if "clk2" not in voltages:
        raise NoiseError("the netlist has no latch enable clk2")
    enabled = np.nonzero((times > start) & (voltages["clk2"] < vdd / 2))[0]
    if len(enabled) and enabled[0] < reached[0]:
        raise NoiseError(f"the latch is enabled (clk2 at half supply) with the latch nodes at "
                         f"{mean[enabled[0]]:.3f} V, under the latch NMOS threshold of {threshold:.3f} V: the latch "
                         f"PMOS then decide, which is outside the range of the bench")
    return times[reached[0]] - start


def _amplitudes(devices, corner, times, voltages, grid, step):
    """Current amplitude (A) of each device's generator on the grid: sqrt(4 k T gamma g / (2 step)), the one-sided
    density of white samples of unit rms held for one step being 2 step."""
    thermal = None
    found = []
    for device in devices:
        transistor = mosfet.mosfet(device.model, corner.name)
        thermal = transistor.thermal
        terminals = [np.interp(grid, times, voltages[name])
                     for name in (device.drain, device.gate, device.source, device.bulk)]
        conductance = transistor.noise(*terminals, np.full(len(grid), device.w * device.m * 1e6),
                                       np.full(len(grid), device.l * 1e6))
        found.append(np.sqrt(4 * mosfet.CHARGE * thermal * np.maximum(conductance, 0.0) / (2 * step)))
    return found


def _start(timing, step):
    """Start of the noise, NOISE_LEAD ahead of the edge, moved so that no step boundary falls within a tenth of a
    step of an edge of the clock or the input."""
    edges = [timing.switch, timing.switch + EDGE, timing.edge, timing.edge + EDGE]
    base = timing.edge - NOISE_LEAD
    for offset in np.arange(0.25, 1.0, 0.05) * step:
        start = base + offset
        distance = min(abs((edge - start) / step - round((edge - start) / step)) for edge in edges if edge >= start)
        if distance > 0.1:
            return start
    raise NoiseError("no start of the noise keeps its steps clear of the clock edges")


def measure(run):
    """Run the bench and return its Result."""
    if not 4 * PILOT_LEVELS <= run.decisions <= LIMIT:
        raise NoiseError(f"{run.decisions} decisions: the bench runs {4 * PILOT_LEVELS} to {LIMIT}")
    net = netlist.read(run.netlist)
    if tuple(net.ports) != topology.PORTS:
        raise NoiseError(f"{run.netlist}: subcircuit {net.cell} has ports {' '.join(net.ports)}, "
                         f"not {' '.join(topology.PORTS)}")
    devices = _devices(net)
    names = _nets(net)
    for device in devices:
        mosfet.mosfet(device.model, run.corner.name).check(device.l * 1e6)
    threshold = _latch_threshold(net, run.corner)

    folder = Path(run.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text(Path(run.netlist).read_text())
    period = 1 / run.corner.parameter("fclk")
    timing = Timing(period, RESET + 0.75 * period - CAPTURE)
    histories = (LARGE, -LARGE)
    probes = sorted(names | {"clk", "outp", "outn", "rdy"} | set(topology.PORTS))

    # the state in reset after a large decision of each sign
    states = {}
    for number, history in enumerate(histories):
        log = _simulate(run, folder, _prefix_deck(run, net, timing, history, names), f"state{number}")
        states[history] = _states(log)
        missing = (names | {"clk", "outp", "outn", "rdy"}) - set(states[history])
        if missing:
            raise NoiseError(f"ngspice printed no state for {', '.join(sorted(missing)[:5])}")
        for port in ("vdd", "vss", "inp", "inn", "vrefp", "vrefn"):
            states[history].pop(port, None)

    # flip points and noiseless trajectories
    flips, trajectories, retries = {}, {}, []
    for number, history in enumerate(histories):
        deck = _flip_deck(run, timing, history, states[history], probes, f"trajectory{number}.txt")
        log = _simulate(run, folder, deck, f"flip{number}", retries)
        (fields,) = _values(log, "flip", 1)
        trajectories[history] = _trajectory(folder / f"trajectory{number}.txt", probes)
        # the range first, because outside it the decisions and so the flip point mean nothing
        least_integration([trajectories[history]], timing, threshold, run.corner.vdd)
        flip, moved_low, moved_high = (_number(text, "the flip point") for text in fields)
        if not (moved_low and moved_high):
            raise NoiseError(f"the flip point after a decision of {history * 1e3:+g} mV lies outside the bracket of "
                             f"+-{LARGE * 1e3:g} mV")
        flips[history] = flip

    integration = least_integration([trajectories[history] for history in histories], timing, threshold,
                                    run.corner.vdd)
    step = min(MAX_STEP, math.floor(integration / STEP_SHARE * 1e12) * 1e-12)
    if step < 1e-12:
        raise NoiseError(f"an integration time of {integration * 1e12:.2f} ps leaves no noise step")
    start = _start(timing, step)
    grid = np.arange(start, timing.end + step, step / SAMPLES)

    # noisy netlists, one for each sign
    for number, history in enumerate(histories):
        if run.channels:
            amplitudes = _amplitudes(devices, run.corner, *trajectories[history], grid, step)
            lines = _generators(devices, amplitudes, grid, step, start)
        else:
            lines = ["* the channel generators are left out"]
        text = _with_generators(run.netlist, net.cell, lines)
        (folder / f"noisy{number}.spice").write_text(text)

    centre = 0.5 * (flips[histories[0]] + flips[histories[1]])
    pilot = run.decisions // PILOT_SHARE
    inputs = ladder(centre, 3 * GUESS, PILOT_LEVELS, pilot)
    unresolved = [0]
    decisions = _decide(run, folder, timing, histories, states, inputs, 1, retries, unresolved)
    try:
        first = probit(inputs, decisions)
        centre, half = first.flip, 3 * first.sigma
    except NoiseError:
        high = np.asarray(decisions) == 1
        if high.all() or not high.any():
            raise
        # cleanly separated: the rest step across the gap
        low_edge, high_edge = max(np.asarray(inputs)[~high]), min(np.asarray(inputs)[high])
        centre, half = 0.5 * (low_edge + high_edge), 0.5 * (high_edge - low_edge)
    rest = ladder(centre, half, LEVELS, run.decisions - pilot)
    decisions += _decide(run, folder, timing, histories, states, rest, 2, retries, unresolved)
    inputs += rest
    return Result(probit(inputs, decisions), flips, step, integration, sum(retries), unresolved[0], inputs, decisions)


def _decide(run, folder, timing, histories, states, inputs, stage, retries, unresolved):
    """The decisions at inputs, the even ones after a large positive decision and the odd ones after a negative;
    unresolved counts those in which no output or both fell, which the latch nodes' lean decides."""
    found = [None] * len(inputs)
    for number, history in enumerate(histories):
        chosen = list(range(number, len(inputs), 2))
        if not chosen:
            continue
        seed = (run.seed * 10 + stage) * 2 + number
        deck = _decision_deck(run, timing, history, states[history], [inputs[k] for k in chosen], seed,
                              f"noisy{number}.spice")
        log = _simulate(run, folder, deck, f"decisions{stage}_{number}", retries)
        lines = _values(log, "decision", len(chosen))
        for position, fields in zip(chosen, lines):
            values = [_number(text, "a decision") for text in fields[1:]] if len(fields) == 3 else [math.nan]
            if any(value not in (0.0, 1.0) for value in values):
                raise NoiseError(f"ngspice printed decision {' '.join(fields)}, not a step, a decision and whether "
                                 f"an output fell, each 0 or 1")
            found[position] = int(values[0])
            unresolved[0] += 1 - int(values[1])
    return found


def _simulate(run, folder, deck, name, retries=None):
    """The log of a deck. A deck that runs its transients again when they stop short accounts for every such stop
    by a retry line, and none may stay unfinished; retries counts them."""
    try:
        log = ngspice.run(folder, deck, run.corner.name, head=run.head, name=name,
                          tolerated=SHORT_RUN if retries is not None else None)
    except ngspice.NgspiceError as error:
        raise NoiseError(str(error)) from None
    if retries is not None:
        stops = sum(1 for line in log.splitlines() if re.search("timestep too small", line, re.I))
        again = len(_values(log, "retry"))
        unfinished = _values(log, "unfinished")
        if unfinished or stops != again:
            raise NoiseError(f"ngspice stopped {stops} transients short in {folder / name}.sp and ran {again} again, "
                             f"{len(unfinished)} of them still short")
        retries.append(again)
    return log


def figures(result):
    fit = result.fit
    flips = list(result.flips.values())
    return [f"noise_mv = {fit.sigma * 1e3:.6g}",
            f"noise_error_mv = {fit.sigma_error * 1e3:.6g}",
            f"noise_flip_mv = {fit.flip * 1e3:.6g}",
            f"noise_flip_positive_mv = {flips[0] * 1e3:.6g}",
            f"noise_flip_negative_mv = {flips[1] * 1e3:.6g}",
            f"noise_decisions = {fit.count}",
            f"noise_step_ps = {result.step * 1e12:.6g}",
            f"noise_integration_ps = {result.integration * 1e12:.6g}",
            f"noise_retries = {result.retries}",
            f"noise_unresolved = {result.unresolved}"]


# the model's noise term

@dataclass
class Prediction:
    corner: str
    scenario: str
    sigma_mv: float
    pairs: dict
    unpaired_mv: float


def predict(net, corner="tt", scenario="offset"):
    """Input-referred noise (mV) from the channel noise of every device of the netlist, through the integration
    model: the input pair's noise integrated on the latch nodes and the latch's referred back, each device's by
    the adjoint of the decision, summed in power."""
    circuit = integration.Circuit(net, corner)
    found = integration.noise(circuit, scenario)
    referred = dict(zip(found.instances, found.referred()))
    pairs, alone = offset.pairs(net)
    terms = {pair.name: 1000 * math.sqrt(sum(referred[name] ** 2 for name in pair.instances)) for pair in pairs}
    unpaired = 1000 * math.sqrt(sum(referred[name] ** 2 for group in alone for name in group))
    sigma = math.sqrt(sum(value ** 2 for value in terms.values()) + unpaired ** 2)
    return Prediction(found.corner, scenario, sigma, terms, unpaired)


def predicted_figures(prediction):
    """Lines of name = number for the predict bench."""
    lines = [f"noise_mv = {prediction.sigma_mv:.6g}"]
    for number, (name, value) in enumerate(prediction.pairs.items()):
        key = name.lower().replace("/", "_")
        if not key.replace("_", "").isalnum():
            key = f"pair{number}"
        lines.append(f"{key}_noise_mv = {value:.6g}")
    lines.append(f"unpaired_noise_mv = {prediction.unpaired_mv:.6g}")
    return lines


def predicted_table(prediction):
    lines = [f"{'pair':<10} {'noise mV':>10}"]
    lines += [f"{name:<10} {value:>10.4f}" for name, value in prediction.pairs.items()]
    lines.append(f"unpaired devices {prediction.unpaired_mv:.4f} mV")
    lines.append(f"noise {prediction.sigma_mv:.4f} mV rms ({prediction.corner}, {prediction.scenario} scenario)")
    return lines


# the command

def _header_seed(head):
    """The seed that a header sets, or 1."""
    found = re.search(r"(?im)^\s*\.options?\b.*\bseed\s*=\s*(\S+)", head)
    return found[1] if found else "1"


def parser():
    top = argparse.ArgumentParser(prog="python3 -m wrasp.noise",
                                  description="input-referred noise of the comparator from a transient with channel noise")
    top.add_argument("--netlist", help="flat netlist with subcircuit comparator (default $SIGNOFF_NETLIST)")
    top.add_argument("--corner", help="corner of the limits (default $SIGNOFF_CORNER, else tt)")
    top.add_argument("--header", help="models, seed and temperature to include (default $SIGNOFF_HEADER, else the "
                                      "corner's own)")
    top.add_argument("--folder", help="working folder (default $SIGNOFF_DIR, else a new temporary folder)")
    top.add_argument("--seed", type=int, help="seed of the noise (default $SIGNOFF_SEED, else 1)")
    top.add_argument("--decisions", type=int, default=SHORT,
                     help=f"decisions in all ({SHORT} in the short form, {LONG} in the long form)")
    top.add_argument("--no-channels", dest="channels", action="store_false",
                     help="leave the channel generators out (for a known input noise)")
    top.add_argument("--input-noise", type=float, default=0.0, metavar="VOLTS",
                     help="add white noise of this rms (V), one value a decision, to inp minus inn")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        path, corner = ngspice.command_inputs(args.netlist, args.corner)
        header = args.header or os.environ.get("SIGNOFF_HEADER")
        head = Path(header).read_text() if header else ngspice.header(corner)
        # a run without a mismatch sample has an empty SIGNOFF_SEED, and its header carries the run's seed
        seed_text = args.seed if args.seed is not None else os.environ.get("SIGNOFF_SEED") or _header_seed(head)
        try:
            seed = int(seed_text)
        except ValueError:
            raise NoiseError(f"the seed {seed_text!r} is not a whole number") from None
        if seed < 0:
            raise NoiseError(f"the seed {seed} is negative")
        if not 0 <= args.input_noise < 0.1 or not math.isfinite(args.input_noise):
            raise NoiseError(f"an input noise of {args.input_noise} V lies outside 0 to 0.1 V")
        folder = args.folder or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="wrasp-noise-")
        run = Run(Path(path), corner, Path(folder), seed, head, args.decisions, args.channels, args.input_noise)
        print("\n".join(figures(measure(run))))
    except (Error, netlist.NetlistError, ngspice.NgspiceError) as error:
        print(f"wrasp.noise: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"wrasp.noise: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
