"""Charge-based MOSFET expression fitted to the device tables, for the integration model and the noise bench.

The drain current is the EKV form in the inversion charges at source and drain, with the threshold, slope
factor, body effect, mobility degradation, velocity saturation, drain-induced barrier lowering and channel-length
modulation fitted to the table's currents at each tabulated length. Between two tabulated lengths the current is
interpolated in 1/L. The gate capacitances are the table's own, interpolated in length and bias, and the junctions
come from the junction table.

The channel's thermal noise is 4 k T times a noise conductance: the charge-based form of the whole inversion charge,
mu Q_inv / L^2 in the same charges, which is gms at vds = 0 and 2/3 n gm in strong inversion saturation, times a
factor exp(a + b u + c vds + d ln(1 + qs + qd)) with u = (qs - qd) / (qs + qd + 1), fitted at each tabulated length
to PSP's drain current noise in the table's sid column (the kit's pmos carries a thermal noise factor of 1.85, and
PSP's noise grows with the field along the channel). Flicker noise is left out.
"""

import functools
import math

import numpy as np
from scipy.optimize import least_squares

from wrasp import Error, devices, ngspice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SURFACE = 0.8
# fit parameters: threshold, slope factor, body factor, transconductance factor (A/V2), mobility degradation,
# drain-induced barrier lowering, channel-length modulation, velocity saturation
START = (0.4, 1.3, 0.3, 200e-6, 0.5, 0.02, 0.1, 0.03)
LOWER = (0.0, 1.0, 0.0, 1e-6, 0.0, 0.0, 0.0, 0.0)
UPPER = (1.0, 3.0, 2.0, 5e-3, 20.0, 0.5, 2.0, 5.0)
SCALE = (0.1, 0.1, 0.1, 1e-4, 0.5, 0.01, 0.1, 0.05)
# currents below this are leakage that the expression is not fitted to
FLOOR = 1e-11
# the noise factor is fitted where the channel carries at least this current (A, at w = 1 um), above the gate and
# junction leakage whose shot noise PSP adds
NOISE_FLOOR = 1e-8
# fits that leave more than this rms error in the logarithm are refused
NOISE_ERROR = 0.25
# the kit's default diffusion lengths of a schematic device (z1, z2) and least finger width
END_DIFFUSION = 0.34e-6
SHARED_DIFFUSION = 0.38e-6
LEAST_FINGER = 0.15e-6
SIGN = {"nmos": 1.0, "pmos": -1.0}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# drain and source exchanged, in the order drain, gate, source, bulk
SWAP = [2, 1, 0, 3]
CAPACITANCES = ("cgs", "cgd", "cgb", "cdd", "cdg", "cds", "css", "csg", "csd", "cgsol", "cgdol")


class FitError(Error):
    pass


def _softplus(x):
    return np.logaddexp(0.0, x)


def _inversion(parameters, vgs, vds, vsb, thermal):
    """Forward and reverse normalised currents and the normalised inversion charges at source and drain."""
    threshold, slope, body, factor, degradation, barrier, modulation, saturation = parameters
    vt = threshold + body * (np.sqrt(SURFACE + np.maximum(vsb, -0.5 * SURFACE)) - math.sqrt(SURFACE)) - barrier * vds
    x = (vgs - vt) / (slope * thermal)
    forward = _softplus(x / 2) ** 2
    reverse = _softplus((x - vds / thermal) / 2) ** 2
    return forward, reverse, np.sqrt(0.25 + forward) - 0.5, np.sqrt(0.25 + reverse) - 0.5


def channel(parameters, vgs, vds, vsb, thermal, aspect, mobility=0.0):
    """Drain current of an nmos-like device with vds >= 0, for source-referred magnitudes.

    mobility scales the low-field mobility by 1 + mobility, which scales the transconductance factor and the
    velocity-saturation term together.
    """
    threshold, slope, body, factor, degradation, barrier, modulation, saturation = parameters
    factor = factor * (1 + mobility)
    saturation = saturation * (1 + mobility)
    forward, reverse, source_charge, drain_charge = _inversion(parameters, vgs, vds, vsb, thermal)
    specific = 2 * slope * factor * aspect * thermal ** 2
    return (specific * (forward - reverse) * (1 + modulation * vds)
            / ((1 + degradation * slope * thermal * (source_charge + drain_charge))
               * (1 + saturation * (source_charge - drain_charge))))


def _noise_parts(parameters, vgs, vds, vsb, thermal, aspect):
    """The charge-based noise conductance (S) and the fitted factor's variables."""
    threshold, slope, body, factor, degradation, barrier, modulation, saturation = parameters
    _, _, source_charge, drain_charge = _inversion(parameters, vgs, vds, vsb, thermal)
    total = source_charge + drain_charge
    conductance = (2 * slope * factor * aspect * thermal
                   * ((2 / 3) * (source_charge ** 2 + source_charge * drain_charge + drain_charge ** 2) + 0.5 * total)
                   / (total + 1) / (1 + degradation * slope * thermal * total))
    variables = np.stack([np.ones_like(total), (source_charge - drain_charge) / (total + 1), np.broadcast_to(vds, total.shape),
                          np.log1p(total)], axis=-1)
    return conductance, variables


def noise_conductance(parameters, coefficients, vgs, vds, vsb, thermal, aspect):
    """Channel thermal noise over 4 k T (S) of an nmos-like device with vds >= 0, for source-referred magnitudes."""
    conductance, variables = _noise_parts(parameters, vgs, vds, vsb, thermal, aspect)
    return conductance * np.exp(np.sum(variables * np.asarray(coefficients), axis=-1))


class Mosfet:
    """One device type at one corner. Voltages in V, widths and lengths in um, currents in A, capacitances in F."""

    def __init__(self, model, corner, folder=devices.FOLDER):
        self.model = model
        self.corner = corner
        kind = "nmos" if model.endswith("nmos") else "pmos"
        self.sign = SIGN[kind]
        temp = ngspice.corners()[corner].temp
        self.thermal = BOLTZMANN * (temp + 273.15) / CHARGE
        table = devices.load(model, corner, folder)
        self.lengths = np.array(table.grid.lengths)
        columns = {name: np.array(values) for name, values in table.columns.items()}
        self.parameters = np.array([self._fit(columns, length) for length in self.lengths])
        fits = [self._fit_noise(columns, length, parameters) for length, parameters in zip(self.lengths, self.parameters)]
        self.noise_coefficients = np.array([coefficients for coefficients, _ in fits])
        # rms error in the logarithm of each length's noise fit
        self.noise_errors = np.array([error for _, error in fits])

        grid = table.grid
        self.vgs, self.vds, self.vsb = (np.array(values) for values in (grid.vgs, grid.vds, grid.vsb))
        order = np.lexsort((columns["vsb"], columns["vds"], columns["vgs"], columns["l_um"]))
        shape = (len(self.lengths), len(self.vgs), len(self.vds), len(self.vsb))
        self.axes = (self.lengths, self.vgs, self.vds, self.vsb)
        self.capacitance = np.stack([columns[name][order].reshape(shape) for name in CAPACITANCES], axis=-1)
        self.junction = devices.junction(model, corner, folder)

    def _fit(self, columns, length):
        chosen = (np.isclose(columns["l_um"], length)) & (columns["id"] > FLOOR)
        vgs, vds, vsb, current = (columns[name][chosen] for name in ("vgs", "vds", "vsb", "id"))
        if len(current) < len(START):
            raise FitError(f"{self.model} at {self.corner}: {len(current)} points above {FLOOR} A at l = {length} um")

        def residual(parameters):
            return np.log(channel(parameters, vgs, vds, vsb, self.thermal, 1 / length)) - np.log(current)

        result = least_squares(residual, START, bounds=(LOWER, UPPER), x_scale=SCALE)
        if not result.success:
            raise FitError(f"{self.model} at {self.corner}: the fit at l = {length} um did not converge "
                           f"({result.message})")
        error = np.sqrt(np.mean(np.expm1(result.fun) ** 2))
        if error > 0.25:
            raise FitError(f"{self.model} at {self.corner}: the fit at l = {length} um leaves {error:.0%} rms error")
        return result.x

    def _fit_noise(self, columns, length, parameters):
        chosen = (np.isclose(columns["l_um"], length)) & (columns["id"] > NOISE_FLOOR) & (columns["sid"] > 0)
        vgs, vds, vsb, density = (columns[name][chosen] for name in ("vgs", "vds", "vsb", "sid"))
        if len(density) < 8:
            raise FitError(f"{self.model} at {self.corner}: {len(density)} noise points above {NOISE_FLOOR} A at "
                           f"l = {length} um")
        conductance, variables = _noise_parts(parameters, vgs, vds, vsb, self.thermal, 1 / length)
        target = np.log(density / (4 * CHARGE * self.thermal) / conductance)
        coefficients, *_ = np.linalg.lstsq(variables, target, rcond=None)
        error = np.sqrt(np.mean((target - variables @ coefficients) ** 2))
        if not np.isfinite(error) or error > NOISE_ERROR:
            raise FitError(f"{self.model} at {self.corner}: the noise fit at l = {length} um leaves {error:.1%} rms "
                           f"error in the logarithm, over the limit of {NOISE_ERROR:.1%}")
        return coefficients, error

    def noise(self, drain, gate, source, bulk, width, length):
        """Channel thermal noise over 4 k T (S) of each device, between tabulated lengths in 1/L."""
        _, vgs, vds, vsb = self._oriented(drain, gate, source, bulk)
        index, weight = self._interval(length)
        total = 0.0
        for position, share in ((index, 1 - weight), (index + 1, weight)):
            total = total + share * noise_conductance(self.parameters[position].T, self.noise_coefficients[position],
                                                      vgs, vds, vsb, self.thermal, width / length)
        return total

    def check(self, length):
        """Refuse a length outside the tables."""
        length = np.asarray(length, float)
        if np.any(length < self.lengths[0] - 1e-9) or np.any(length > self.lengths[-1] + 1e-9):
            raise FitError(f"{self.model}: l = {np.min(length):g} to {np.max(length):g} um lies outside the tables "
                           f"({self.lengths[0]:g} to {self.lengths[-1]:g} um)")

    def threshold(self, length):
        """The fitted threshold at zero body bias and drain voltage (V), between tabulated lengths in 1/L."""
        index, weight = self._interval(length)
        return (1 - weight) * self.parameters[index][0] + weight * self.parameters[index + 1][0]

    def _interval(self, length):
        index = np.clip(np.searchsorted(self.lengths, length, side="right") - 1, 0, len(self.lengths) - 2)
        low, high = 1 / self.lengths[index], 1 / self.lengths[index + 1]
        return index, (low - 1 / length) / (low - high)

    def _oriented(self, drain, gate, source, bulk):
        """Terminal voltages seen as an nmos with the lower of drain and source as its source."""
        ud, ug, us, ub = (self.sign * np.asarray(v, float) for v in (drain, gate, source, bulk))
        forward = ud >= us
        low = np.where(forward, us, ud)
        high = np.where(forward, ud, us)
        return forward, ug - low, high - low, low - ub

    def current(self, drain, gate, source, bulk, width, length, threshold=0.0, mobility=0.0):
        """Current into the drain terminal. threshold raises the threshold magnitude and mobility scales the
        mobility by 1 + mobility, each a scalar or one value a device."""
        forward, vgs, vds, vsb = self._oriented(drain, gate, source, bulk)
        index, weight = self._interval(length)
        total = 0.0
        for parameters, share in ((self.parameters[index], 1 - weight), (self.parameters[index + 1], weight)):
            parameters = parameters.T.copy()
            parameters[0] = parameters[0] + threshold
            total = total + share * channel(parameters, vgs, vds, vsb, self.thermal, width / length, mobility)
        return self.sign * np.where(forward, total, -total)

    def charges(self, drain, gate, source, bulk, width, length):
        """Capacitance matrix of each device, dQx/dVy in the order drain, gate, source, bulk, with the overlaps
        but without the junctions: an array of shape (devices, 4, 4)."""
        forward, vgs, vds, vsb = self._oriented(drain, gate, source, bulk)
        values = _multilinear(self.axes, self.capacitance, (length, vgs, vds, vsb)) * np.asarray(width)[..., None]
        c = dict(zip(CAPACITANCES, np.moveaxis(values, -1, 0)))
        matrix = np.zeros(np.shape(vgs) + (4, 4))
        matrix[..., 1, :] = np.stack([-c["cgd"], c["cgs"] + c["cgd"] + c["cgb"], -c["cgs"], -c["cgb"]], axis=-1)
        matrix[..., 0, :] = np.stack([c["cdd"], -c["cdg"], -c["cds"], -(c["cdd"] - c["cdg"] - c["cds"])], axis=-1)
        matrix[..., 2, :] = np.stack([-c["csd"], -c["csg"], c["css"], -(c["css"] - c["csg"] - c["csd"])], axis=-1)
        matrix[..., 3, :] = -(matrix[..., 0, :] + matrix[..., 1, :] + matrix[..., 2, :])
        for terminal, overlap in ((2, c["cgsol"]), (0, c["cgdol"])):
            matrix[..., 1, 1] += overlap
            matrix[..., terminal, terminal] += overlap
            matrix[..., 1, terminal] -= overlap
            matrix[..., terminal, 1] -= overlap

        # the grid starts at vds = 0.05 V, so the matrix is blended towards its mean with drain and source
        # exchanged as vds falls to zero, which keeps it continuous where source and drain change places
        swapped = matrix[..., SWAP, :][..., :, SWAP]
        blend = np.clip(vds / self.vds[0], 0, 1)[..., None, None]
        mean = 0.5 * (matrix + swapped)
        matrix = mean + blend * (matrix - mean)
        swapped = matrix[..., SWAP, :][..., :, SWAP]
        return np.where(np.asarray(forward)[..., None, None], matrix, swapped)

    def junction_capacitance(self, reverse, area, perimeter, edge):
        """Junction capacitance at a reverse bias (V) of a diffusion of the given area (m2), perimeter (m) and
        gate edge (m)."""
        biases = np.array(sorted(self.junction))
        coefficients = np.array([[self.junction[bias].area_f_m2, self.junction[bias].perimeter_f_m,
                                  self.junction[bias].gate_edge_f_m] for bias in biases])
        reverse = np.clip(reverse, biases[0], biases[-1])
        per = [np.interp(reverse, biases, coefficients[:, column]) for column in range(3)]
        return per[0] * area + per[1] * perimeter + per[2] * edge


def _multilinear(axes, table, points):
    """Linear interpolation on a regular grid, every point clipped to the grid, for a table whose last axis holds
    several columns."""
    points = np.broadcast_arrays(*(np.asarray(point, float) for point in points))
    lower, weight = [], []
    for axis, point in zip(axes, points):
        point = np.clip(point, axis[0], axis[-1])
        index = np.clip(np.searchsorted(axis, point, side="right") - 1, 0, len(axis) - 2)
        lower.append(index)
        weight.append((point - axis[index]) / (axis[index + 1] - axis[index]))
    result = 0.0
    for corner in range(2 ** len(axes)):
        share = 1.0
        index = []
        for dimension in range(len(axes)):
            upper = (corner >> dimension) & 1
            share = share * (weight[dimension] if upper else 1 - weight[dimension])
            index.append(lower[dimension] + upper)
        result = result + share[..., None] * table[tuple(index)]
    return result


def diffusions(width, fingers):
    """Source and drain areas and perimeters (m2, m) that the kit gives a schematic device (width in m)."""
    finger = max(width / fingers, LEAST_FINGER)
    if fingers % 2:
        half = (fingers - 1) / 2
        area = finger * (END_DIFFUSION + half * SHARED_DIFFUSION)
        perimeter = 2 * (finger * (half + 1) + END_DIFFUSION + half * SHARED_DIFFUSION)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    source_area = finger * (2 * END_DIFFUSION + inner * SHARED_DIFFUSION)
    drain_area = finger * SHARED_DIFFUSION / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * END_DIFFUSION + inner * SHARED_DIFFUSION)
    drain_perimeter = (finger + SHARED_DIFFUSION) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


@functools.lru_cache(maxsize=None)
def mosfet(model, corner):
    return Mosfet(model, corner)
