"""Integration model: how strongly each device's error reaches the comparator's decision.

The comparator of a netlist is driven as the offset bench drives it, with every MOSFET replaced by the charge-based
expression of wrasp.mosfet. The common-mode trajectory of the evaluation under test is solved by backward Euler
and held on the mirror of the topology, so that the latch stays balanced at its flip point. The decision is the
difference of von and vop at the end of the window. Its sensitivity to every device parameter, every capacitor and
the input comes from one adjoint solve back along the trajectory, with the linearisation taken exactly, so the
capacitances' dependence on bias is in it. An error referred to the input is its sensitivity over the input's.

The model serves flat netlists of the gated-hold comparator (the ports of wrasp.topology) built of sg13_lv_nmos
and sg13_lv_pmos with lengths of 0.13 to 1 um and fingers of at least 0.15 um, at the corners of the locked
specification, where the latch nodes reach the latch NMOS threshold before clk2 enables the latch.
"""

from dataclasses import dataclass, field

import numpy as np

from wrasp import Error, mosfet, ngspice, topology

# the offset bench's stimulus (benches/comparator/offset.sp)
COMMON_MODE = 0.3
LARGE = 0.3
RESET = 1e-9
EDGE = 50e-12
CLOCK_PMOS = (1.0, 0.13)
CLOCK_NMOS = (0.5, 0.13)

STEP = 1e-12
WINDOW = 800e-12
# steps over which the balanced latch must have moved less than STILL volts for the window to end
SETTLED = 100
STILL = 1e-3
# the window opens this far ahead of the clock edge under test
LEAD = 50e-12
TOLERANCE = 1e-9
ITERATIONS = 60
FIXED = ("vdd", "vss", "vrefp", "vrefn", "inp", "inn", "clock")
PARAMETERS = ("threshold", "mobility", "width", "length")
SCENARIOS = ("offset", "reset")
# the noise is taken from this far ahead of the evaluating edge, as the noise bench takes it
NOISE_LEAD = 300e-12
# the bench's own clock inverter, which carries no noise generator
BENCH_DEVICES = ("clock_pmos", "clock_nmos")


class ModelError(Error):
    pass


@dataclass
class Group:
    """The instances of one device type, as arrays."""
    mosfet: object
    names: list
    drain: np.ndarray
    gate: np.ndarray
    source: np.ndarray
    bulk: np.ndarray
    width: np.ndarray
    length: np.ndarray
    source_junction: tuple
    drain_junction: tuple

    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass
class Sensitivity:
    """Sensitivities of the decision (V) to the input and to each parameter; inputs and gate shifts in V, widths and
    lengths in um, mobility as a fraction, capacitances in F."""
    corner: str
    scenario: str
    input: float
    instances: list
    parameters: dict = field(default_factory=dict)
    capacitors: list = field(default_factory=list)
    grounded: dict = field(default_factory=dict)

    def referred(self, parameter):
        """Shift of the flip point (V) per unit of a parameter of each instance."""
        return -self.parameters[parameter] / self.input


class Circuit:
    def __init__(self, netlist, corner):
        self.corner = ngspice.corners()[corner] if isinstance(corner, str) else corner
        self.vdd = self.corner.vdd
        self.period = 1 / self.corner.parameter("fclk")
        load = self.corner.parameter("cload")
        if tuple(netlist.ports) != topology.PORTS:
            raise ModelError(f"{netlist.path}: subcircuit {netlist.cell} has ports {' '.join(netlist.ports)}, "
                             f"not {' '.join(topology.PORTS)}")

        instances = [_Instance.of(device) for device in netlist.devices]
        instances = [item for item in instances if len({item.drain, item.gate, item.source, item.bulk}) > 1]
        instances.append(_Instance("clock_pmos", "sg13_lv_pmos", "clk", "clock", "vdd", "vdd",
                                   CLOCK_PMOS[0] * 1e-6, CLOCK_PMOS[1] * 1e-6, 1))
        instances.append(_Instance("clock_nmos", "sg13_lv_nmos", "clk", "clock", "vss", "vss",
                                   CLOCK_NMOS[0] * 1e-6, CLOCK_NMOS[1] * 1e-6, 1))
        capacitors = [(capacitor.nets[0], capacitor.nets[1], capacitor.farads) for capacitor in netlist.capacitors]
        capacitors += [("outp", "vss", load), ("outn", "vss", load)]

        nets = set(FIXED)
        for item in instances:
            nets.update((item.drain, item.gate, item.source, item.bulk))
        for one, other, _ in capacitors:
            nets.update((one, other))
        self.unknown = sorted(nets - set(FIXED))
        self.names = self.unknown + list(FIXED)
        self.index = {name: number for number, name in enumerate(self.names)}
        self.size = len(self.unknown)
        for net in ("von", "vop", "clk"):
            if net not in self.index:
                raise ModelError(f"{netlist.path}: no net {net} in subcircuit {netlist.cell}")

        self.groups = []
        for model in mosfet.MODELS:
            chosen = [item for item in instances if item.model == model]
            if chosen:
                self.groups.append(self._group(model, chosen))
        unknown_models = {item.model for item in instances} - set(mosfet.MODELS)
        if unknown_models:
            raise ModelError(f"{netlist.path}: the integration model serves sg13_lv_nmos and sg13_lv_pmos, "
                             f"not {', '.join(sorted(unknown_models))}")
        self.capacitors = np.array([(self.index[one], self.index[other]) for one, other, _ in capacitors], int)
        self.capacitor_values = np.array([value for _, _, value in capacitors])
        self.capacitor_names = [(one, other) for one, other, _ in capacitors]

        self.mirror = np.arange(self.size)
        for one, other in topology.MIRRORED_NETS:
            if one in self.index and other in self.index and self.index[one] < self.size:
                self.mirror[self.index[one]], self.mirror[self.index[other]] = self.index[other], self.index[one]
        self.history = 0.0
        self.test = 0.0

    def _group(self, model, chosen):
        device = mosfet.mosfet(model, self.corner.name)
        lengths = np.array([item.length * 1e6 for item in chosen])
        device.check(lengths)
        for item in chosen:
            if item.width / item.fingers < mosfet.LEAST_FINGER - 1e-12:
                raise ModelError(f"{item.name}: a finger of {item.width / item.fingers * 1e6:g} um is under the kit's "
                                 f"least of {mosfet.LEAST_FINGER * 1e6:g} um")
        source, drain = [], []
        for item in chosen:
            if item.areas is None:
                source_area, drain_area, source_perimeter, drain_perimeter = mosfet.diffusions(item.width, item.fingers)
            else:
                source_area, drain_area, source_perimeter, drain_perimeter = item.areas
            source.append((source_area * item.multiplier, source_perimeter * item.multiplier,
                           item.width * item.multiplier))
            drain.append((drain_area * item.multiplier, drain_perimeter * item.multiplier,
                          item.width * item.multiplier))
        return Group(device, [item.name for item in chosen],
                     *(np.array([self.index[getattr(item, terminal)] for item in chosen])
                       for terminal in ("drain", "gate", "source", "bulk")),
                     np.array([item.width * item.multiplier * 1e6 for item in chosen]), lengths,
                     tuple(np.array(column) for column in zip(*source)),
                     tuple(np.array(column) for column in zip(*drain)))

    # sources

    def clock(self, time):
        """The bench's ideal clock source: low through the first reset, then a pulse of half a period."""
        if time < RESET:
            return 0.0
        phase = (time - RESET) % self.period
        high = self.period / 2 - EDGE
        if phase < EDGE:
            return self.vdd * phase / EDGE
        if phase < EDGE + high:
            return self.vdd
        if phase < 2 * EDGE + high:
            return self.vdd * (1 - (phase - EDGE - high) / EDGE)
        return 0.0

    def differential(self, time):
        """inp minus inn: the history value, then from the middle of the first reset half period the test value."""
        switch = RESET + 0.75 * self.period
        ramp = min(1.0, max(0.0, (time - switch) / EDGE))
        return self.history + (self.test - self.history) * ramp

    def fixed(self, time):
        difference = self.differential(time)
        return np.array([self.vdd, 0.0, self.vdd, self.vdd, COMMON_MODE + difference / 2, COMMON_MODE - difference / 2,
                         self.clock(time)])

    def full(self, state, time):
        return np.concatenate([state, self.fixed(time)])

    # elements

    def matrices(self, voltages, group, moved=None):
        """Capacitance matrix of each device of a group, junctions included; with moved, also with each terminal in
        turn moved by that much, as an array of shape (5, devices, 4, 4)."""
        volts = [voltages[terminal] for terminal in group.terminals()]
        if moved is None:
            return _device_matrices(group, *volts, group.width, group.length)
        count = len(group.names)
        stacked = [np.tile(value, 5) for value in volts]
        for position in range(4):
            stacked[position][(position + 1) * count:(position + 2) * count] += moved
        found = _device_matrices(group, *stacked, np.tile(group.width, 5), np.tile(group.length, 5))
        return found.reshape(5, count, 4, 4)

    def capacitance(self, voltages):
        matrix = np.zeros((len(self.names), len(self.names)))
        for group in self.groups:
            terminals = np.stack(group.terminals(), axis=-1)
            np.add.at(matrix, (terminals[:, :, None], terminals[:, None, :]), self.matrices(voltages, group))
        _stamp(matrix, self.capacitors[:, 0], self.capacitors[:, 1], self.capacitor_values)
        return matrix

    def currents(self, voltages):
        """Current into every node from the devices, and its Jacobian."""
        total = np.zeros(len(self.names))
        jacobian = np.zeros((len(self.names), len(self.names)))
        for group in self.groups:
            terminals = group.terminals()
            count = len(group.names)
            stacked = [np.tile(voltages[terminal], 5) for terminal in terminals]
            for position in range(4):
                stacked[position][(position + 1) * count:(position + 2) * count] += 1e-6
            found = group.mosfet.current(*stacked, np.tile(group.width, 5), np.tile(group.length, 5))
            base = found[:count]
            np.add.at(total, group.drain, -base)
            np.add.at(total, group.source, base)
            for position, terminal in enumerate(terminals):
                slope = (found[(position + 1) * count:(position + 2) * count] - base) / 1e-6
                np.add.at(jacobian, (group.drain, terminal), -slope)
                np.add.at(jacobian, (group.source, terminal), slope)
        return total, jacobian

    # time steps

    def step(self, state, time, interval):
        """One backward Euler step, with the capacitances taken at the start of the step."""
        size = self.size
        before = self.full(state, time)
        capacitance = self.capacitance(before)
        fixed_change = self.fixed(time + interval) - before[size:]
        guess = state.copy()
        for _ in range(ITERATIONS):
            voltages = self.full(guess, time + interval)
            total, jacobian = self.currents(voltages)
            residual = (capacitance[:size, :size] @ (guess - state) + capacitance[:size, size:] @ fixed_change
                        - interval * total[:size])
            matrix = capacitance[:size, :size] - interval * jacobian[:size, :size]
            change = np.clip(np.linalg.solve(matrix, -residual), -0.2, 0.2)
            guess = guess + change
            if np.max(np.abs(change)) < TOLERANCE:
                return guess, capacitance, matrix
        raise ModelError(f"backward Euler did not converge at {time * 1e9:.3f} ns after {ITERATIONS} iterations")

    def settle(self, balanced):
        """The operating point in the first reset, by steps of growing length with the clock low."""
        state = np.full(self.size, self.vdd / 2)
        for interval in [1e-12] * 20 + [1e-11] * 20 + [1e-10] * 20 + [1e-9] * 40 + [1e-8] * 20:
            state, _, _ = self.step(state, -1.0, interval)
            if balanced:
                state = 0.5 * (state + state[self.mirror])
        return state

    def advance(self, state, start, stop):
        """From start to stop with short steps after each clock edge and longer ones between."""
        time = start
        while time < stop - 1e-16:
            since = (time - RESET) % (self.period / 2)
            interval = 2e-12 if since < 600e-12 else 20e-12
            interval = min(interval, stop - time)
            state, _, _ = self.step(state, time, interval)
            time += interval
        return state


@dataclass
class _Instance:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int
    multiplier: int = 1
    areas: tuple = None

    @classmethod
    def of(cls, device):
        given = (device.source_area, device.drain_area, device.source_perimeter, device.drain_perimeter)
        return cls(device.name, device.model, device.drain, device.gate, device.source, device.bulk, device.w,
                   device.l, device.ng, device.m, given if None not in given else None)


def _stamp(matrix, one, other, value):
    np.add.at(matrix, (one, one), value)
    np.add.at(matrix, (other, other), value)
    np.add.at(matrix, (one, other), -value)
    np.add.at(matrix, (other, one), -value)


@dataclass
class Trajectory:
    times: list
    states: list
    capacitances: list
    matrices: list


def trajectory(circuit, scenario="offset", history=LARGE, lead=LEAD):
    """The evaluation under test with the input at zero, held balanced on the mirror, from lead ahead of its edge."""
    if scenario not in SCENARIOS:
        raise ModelError(f"unknown scenario {scenario} (known: {', '.join(SCENARIOS)})")
    circuit.test = 0.0
    if scenario == "reset":
        circuit.history = 0.0
        state = circuit.settle(balanced=True)
        edge = RESET
    else:
        circuit.history = history
        state = circuit.settle(balanced=False)
        edge = RESET + circuit.period
        state = circuit.advance(state, 0.0, edge - lead)
        state = 0.5 * (state + state[circuit.mirror])

    # the window runs past the least length until the balanced latch has stopped moving, because the decision's
    # sensitivities keep their ratios only once every node but the growing difference is still
    time = edge - lead
    found = Trajectory([time], [state], [], [])
    last = edge + circuit.period / 2 - 2 * EDGE
    while True:
        following, capacitance, matrix = circuit.step(state, time, STEP)
        state = 0.5 * (following + following[circuit.mirror])
        time += STEP
        found.times.append(time)
        found.states.append(state)
        found.capacitances.append(capacitance)
        found.matrices.append(matrix)
        if time >= edge + WINDOW - 1e-16 and len(found.states) > SETTLED:
            if np.max(np.abs(found.states[-1] - found.states[-1 - SETTLED])) < STILL:
                _check_enable(circuit, found)
                return found
        if time >= last:
            raise ModelError(f"the balanced latch was still moving {(time - edge) * 1e9:.2f} ns after the clock edge")


def _check_enable(circuit, found):
    """Refuse a design whose latch is enabled before the latch nodes reach the latch NMOS threshold, where the
    latch PMOS decide and the input pair's integration no longer does."""
    enable, node = circuit.index["clk2"], circuit.index["von"]
    latch = [(group, position) for group in circuit.groups for position in range(len(group.names))
             if group.mosfet.sign > 0 and group.gate[position] == circuit.index["vop"]
             and node in (group.drain[position], group.source[position])]
    if not latch:
        raise ModelError("no NMOS with its gate on vop and its channel on von: the latch is not found")
    group, position = latch[0]
    threshold = group.mosfet.threshold(group.length[position])
    for state in found.states:
        if state[enable] < circuit.vdd / 2:
            if state[node] < threshold:
                raise ModelError(f"the latch is enabled (clk2 at half supply) with the latch nodes at "
                                 f"{state[node]:.3f} V, under the latch NMOS threshold of {threshold:.3f} V: the latch "
                                 f"PMOS then decide, which is outside the range of the model")
            return


def _device_matrices(group, drain, gate, source, bulk, width, length):
    matrix = group.mosfet.charges(drain, gate, source, bulk, width, length)
    sign = group.mosfet.sign
    repeat = len(np.atleast_1d(drain)) // len(group.names)
    for terminal, voltage, junction in ((0, drain, group.drain_junction), (2, source, group.source_junction)):
        value = group.mosfet.junction_capacitance(sign * (voltage - bulk), *(np.tile(part, repeat) for part in junction))
        matrix[:, terminal, terminal] += value
        matrix[:, 3, 3] += value
        matrix[:, terminal, 3] -= value
        matrix[:, 3, terminal] -= value
    return matrix


def _charge_derivative(circuit, voltages, change):
    """Derivative of C(v) times the voltage change of a step with respect to every node voltage."""
    count = len(circuit.names)
    result = np.zeros((count, count))
    for group in circuit.groups:
        found = circuit.matrices(voltages, group, moved=1e-5)
        terminals = np.stack(group.terminals(), axis=-1)
        step = change[terminals]
        for position in range(4):
            charge = np.einsum("nxy,ny->nx", (found[position + 1] - found[0]) / 1e-5, step)
            np.add.at(result, (terminals, np.repeat(terminals[:, position:position + 1], 4, axis=1)), charge)
    return result


def _backward(circuit, path):
    """Node voltages of every step, the charge derivatives, and the adjoint of the decision at every step."""
    size = circuit.size
    decision = np.zeros(size)
    decision[circuit.index["von"]] = 1.0
    decision[circuit.index["vop"]] = -1.0

    steps = len(path.matrices)
    voltages = [circuit.full(state, time) for state, time in zip(path.states, path.times)]
    derivatives = [_charge_derivative(circuit, voltages[number], voltages[number + 1] - voltages[number])
                   for number in range(steps)]

    # adjoint of the step equations, from the end of the window back to its start
    adjoint = [None] * steps
    adjoint[-1] = np.linalg.solve(path.matrices[-1].T, decision)
    for number in range(steps - 2, -1, -1):
        backward = path.capacitances[number + 1][:size, :size] - derivatives[number + 1][:size, :size]
        adjoint[number] = np.linalg.solve(path.matrices[number].T, backward.T @ adjoint[number + 1])
    return voltages, derivatives, adjoint


def _input_share(circuit, weight, after, derivative, interval):
    """One step's share of the decision's sensitivity to inp minus inn."""
    inp, inn = circuit.index["inp"], circuit.index["inn"]
    _, jacobian = circuit.currents(after)
    return (interval * (0.5 * weight @ jacobian[:, inp] - 0.5 * weight @ jacobian[:, inn])
            - (0.5 * weight @ derivative[:, inp] - 0.5 * weight @ derivative[:, inn]))


def sensitivity(circuit, scenario="offset"):
    """Sensitivities of the decision to the input, to each instance's parameters and to each capacitor."""
    path = trajectory(circuit, scenario)
    steps = len(path.matrices)
    voltages, derivatives, adjoint = _backward(circuit, path)

    names = [name for group in circuit.groups for name in group.names]
    found = Sensitivity(circuit.corner.name, scenario, 0.0, names,
                        {parameter: np.zeros(len(names)) for parameter in ("gate", *PARAMETERS)},
                        list(zip(circuit.capacitor_names, np.zeros(len(circuit.capacitor_names)))),
                        {net: 0.0 for net in circuit.unknown})
    capacitor_totals = np.zeros(len(circuit.capacitor_names))
    for number in range(steps):
        interval = path.times[number + 1] - path.times[number]
        weight = np.concatenate([adjoint[number], np.zeros(len(FIXED))])
        after = voltages[number + 1]
        change = voltages[number + 1] - voltages[number]
        found.input += _input_share(circuit, weight, after, derivatives[number], interval)

        offset = 0
        for group in circuit.groups:
            count = len(group.names)
            share = found.parameters
            for parameter, values in _group_sensitivities(circuit, group, voltages[number], after, change,
                                                          weight, interval).items():
                share[parameter][offset:offset + count] += values
            offset += count

        one, other = circuit.capacitors[:, 0], circuit.capacitors[:, 1]
        capacitor_totals -= (weight[one] - weight[other]) * (change[one] - change[other])
        for net in circuit.unknown:
            position = circuit.index[net]
            found.grounded[net] -= weight[position] * change[position]
    found.capacitors = list(zip(circuit.capacitor_names, capacitor_totals))
    return found


@dataclass
class Noise:
    """Variance (V2) of the decision from each instance's channel noise, and the decision's sensitivity to the
    input."""
    corner: str
    scenario: str
    input: float
    instances: list
    variances: np.ndarray

    def referred(self):
        """Input-referred rms (V) of each instance's channel noise."""
        return np.sqrt(self.variances) / abs(self.input)


def noise(circuit, scenario="offset", lead=NOISE_LEAD):
    """The decision's variance from the channel noise of every instance of the netlist, the bench's clock inverter
    left out, from lead ahead of the evaluating edge.

    A white current of one-sided density 4 k T gamma g across a channel, held over one step of length h, has the
    variance 4 k T gamma g / (2 h); the step moves the decision by h times the adjoint's difference between the
    channel's ends, so each step adds h (difference)^2 2 k T gamma g."""
    path = trajectory(circuit, scenario, lead=lead)
    steps = len(path.matrices)
    voltages, derivatives, adjoint = _backward(circuit, path)
    names = [name for group in circuit.groups for name in group.names]
    variances = np.zeros(len(names))
    total_input = 0.0
    for number in range(steps):
        interval = path.times[number + 1] - path.times[number]
        weight = np.concatenate([adjoint[number], np.zeros(len(FIXED))])
        after = voltages[number + 1]
        total_input += _input_share(circuit, weight, after, derivatives[number], interval)
        offset = 0
        for group in circuit.groups:
            count = len(group.names)
            conductance = group.mosfet.noise(*(after[terminal] for terminal in group.terminals()), group.width,
                                             group.length)
            reach = weight[group.source] - weight[group.drain]
            variances[offset:offset + count] += (interval * reach ** 2 * 2 * mosfet.CHARGE * group.mosfet.thermal
                                                 * conductance)
            offset += count
    bench = [position for position, name in enumerate(names) if name in BENCH_DEVICES]
    variances[bench] = 0.0
    return Noise(circuit.corner.name, scenario, total_input, names, variances)


def _group_sensitivities(circuit, group, before, after, change, weight, interval):
    """One step's share of the sensitivity to each parameter of each device of a group: the channel current at the
    end of the step and the charge of the step's voltage change."""
    device = group.mosfet
    count = len(group.names)
    names = ("gate", "threshold", "mobility", "width", "length")
    shift = 1e-5

    # base and one variant a parameter, evaluated together
    volts = [np.tile(after[terminal], 6) for terminal in group.terminals()]
    volts[1][count:2 * count] += shift
    threshold = np.zeros(6 * count)
    threshold[2 * count:3 * count] = shift
    mobility = np.zeros(6 * count)
    mobility[3 * count:4 * count] = shift
    widths = np.tile(group.width, 6)
    widths[4 * count:5 * count] += shift
    lengths = np.tile(group.length, 6)
    lengths[5 * count:] += shift
    currents = device.current(*volts, widths, lengths, threshold=threshold, mobility=mobility)
    base = currents[:count]
    reach = weight[group.source] - weight[group.drain]
    found = {name: interval * reach * (currents[(number + 1) * count:(number + 2) * count] - base) / shift
             for number, name in enumerate(names)}

    # the intrinsic charges move with the gate, the threshold, the width and the length; the junctions stay
    volts = [np.tile(before[terminal], 5) for terminal in group.terminals()]
    volts[1][count:2 * count] += shift
    volts[1][2 * count:3 * count] -= device.sign * shift
    widths = np.tile(group.width, 5)
    widths[3 * count:4 * count] += shift
    lengths = np.tile(group.length, 5)
    lengths[4 * count:] += shift
    matrices = device.charges(*volts, widths, lengths).reshape(5, count, 4, 4)
    terminals = np.stack(group.terminals(), axis=-1)
    step = change[terminals]
    for number, name in zip((1, 2, 3, 4), ("gate", "threshold", "width", "length")):
        charge = np.einsum("nxy,ny->nx", (matrices[number] - matrices[0]) / shift, step)
        found[name] = found[name] - np.sum(weight[terminals] * charge, axis=1)
    return found
