# ==================================================================================================
# leawell.py   State-space model of the Leawell leapfrog filter
# ==================================================================================================
"""The filter as C dV/dt = -Y V + B Vin over the differential node voltages X1 to X4.

Every current is differential, (I_p - I_n) / 2, and every voltage is V_p - V_n. A unit pushes
f(s V_a, V_b) into its output node b, where V_a is its input node and s = -1 where its inputs are
crossed, and f(v, w) is G v - g_out w for small signals. Its small-signal two-port, with currents into its terminals, is

    i_in  = (g_ii + jw C_ii) v_in + (g_io + jw C_io) v_out
    i_out = (-G + jw C_oi) v_in + (g_out + jw C_oo) v_out

so a unit contributes -s G and s C_oi at (b, a), g_out and C_oo at (b, b), g_ii and C_ii at
(a, a) and s g_io and s C_io at (a, b). A floating capacitor counts once and a grounded one half
per side.
"""

import math
import os
from dataclasses import dataclass, field

import numpy as np


class ModelError(Exception):
    pass


NODES = ["X1", "X2", "X3", "X4"]

# unit, input node ("in" for the pins), sign, output node, kind
LADDER = [
    ("U1a", "in", +1, "X1", "input"),
    ("U1b", "in", +1, "X1", "input"),
    ("U2",  "X1", -1, "X1", "unit"),
    ("U3",  "X2", -1, "X1", "unit"),
    ("U4",  "X1", +1, "X2", "unit"),
    ("U5",  "X3", -1, "X2", "unit"),
    ("U6",  "X2", +1, "X3", "unit"),
    ("U7",  "X4", -1, "X3", "unit"),
    ("U8",  "X3", +1, "X4", "unit"),
    ("U9",  "X4", -1, "X4", "unit"),
]


# ==================================================================================================
# Parameters
# ==================================================================================================

@dataclass
class Unit:
    conductance: float                   # G, S
    output_conductance: float            # g_out, S
    input_conductance: float = 0.0       # g_ii, S
    reverse_conductance: float = 0.0     # g_io, S
    input_capacitance: float = 0.0       # C_ii, F
    output_capacitance: float = 0.0      # C_oo, F
    reverse_capacitance: float = 0.0     # C_io, F
    forward_capacitance: float = 0.0     # C_oi, F
    transfer: tuple = ()                 # f(v_in, v_out) as ((i, j), a_ij) terms
    noise_frequency: np.ndarray = None   # Hz
    noise_density: np.ndarray = None     # A^2/Hz at the output
    offset_sigma: float = 0.0            # V, input-referred
    transfer_residual: float = 0.0       # A, worst misfit of the polynomial

    def current(self, voltage, output=0.0):
        """Large-signal output current, linear without a fitted transfer."""
        if not self.transfer:
            return self.conductance * voltage - self.output_conductance * output
        if getattr(self, "_terms", None) is not self.transfer:
            size = 1 + max(max(i, j) for (i, j), _ in self.transfer)
            self._matrix = np.zeros((size, size))
            for (i, j), a in self.transfer:
                self._matrix[i, j] += a
            self._terms = self.transfer
        return np.polynomial.polynomial.polyval2d(voltage, output, self._matrix)


@dataclass
class Node:
    floating: float                      # F across the pair
    grounded: float = 0.0                # F to VSS, summed over both sides

    @property
    def differential(self):
        return self.floating + self.grounded / 4


@dataclass
class Buffer:
    gain: float = 1.0
    pole_hz: float = math.inf
    input_conductance: float = 0.0       # S to VSS on each side
    input_capacitance: float = 0.0       # F to VSS on each side
    noise_frequency: np.ndarray = None   # Hz
    noise_density: np.ndarray = None     # V^2/Hz at one buffer's input
    offset_sigma: float = 0.0            # V, one buffer

    def response(self, frequency):
        return self.gain / (1 + 1j * np.asarray(frequency) / self.pole_hz)


@dataclass
class Filter:
    unit: Unit
    input_unit: Unit
    nodes: list
    cmfb_capacitance: float = 0.0        # F across each node
    cmfb_conductance: float = 0.0        # S across each node
    buffer: Buffer = field(default_factory=Buffer)
    ladder: list = field(default_factory=lambda: list(LADDER))

    def kind(self, name):
        return self.input_unit if name == "input" else self.unit


# ==================================================================================================
# State equations
# ==================================================================================================

def state_matrices(model, large_signal=False):
    """C, Y and B of C dV/dt = -Y V + B Vin, or without each unit's f for the large-signal model."""
    count = len(model.nodes)
    index = {name: i for i, name in enumerate(NODES[:count])}
    capacitance = np.zeros((count, count))
    admittance = np.zeros((count, count))
    drive = np.zeros(count)

    # node capacitors, the cmfb inputs and the buffers
    for i, node in enumerate(model.nodes):
        capacitance[i, i] += node.differential + model.cmfb_capacitance
        admittance[i, i] += model.cmfb_conductance
    capacitance[count - 1, count - 1] += model.buffer.input_capacitance / 2
    admittance[count - 1, count - 1] += model.buffer.input_conductance / 2

    # units
    for _, source, sign, target, kind in model.ladder:
        unit = model.kind(kind)
        b = index[target]
        keep = not large_signal
        admittance[b, b] += unit.output_conductance * keep
        capacitance[b, b] += unit.output_capacitance
        if source == "in":
            drive[b] += sign * unit.conductance * keep
            continue
        a = index[source]
        admittance[b, a] -= sign * unit.conductance * keep
        capacitance[b, a] += sign * unit.forward_capacitance
        admittance[a, a] += unit.input_conductance
        capacitance[a, a] += unit.input_capacitance
        admittance[a, b] += sign * unit.reverse_conductance
        capacitance[a, b] += sign * unit.reverse_capacitance
    return capacitance, admittance, drive


def node_response(model, frequency):
    """Transfer from Vin to every node, one column a frequency."""
    capacitance, admittance, drive = state_matrices(model)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    result = np.empty((len(model.nodes), len(frequency)), dtype=complex)
    for k, f in enumerate(frequency):
        result[:, k] = np.linalg.solve(admittance + 2j * math.pi * f * capacitance, drive)
    return result


def injection_response(model, frequency):
    """Transfer from a current injected at each node to the last node, rows by node."""
    capacitance, admittance, _ = state_matrices(model)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    count = len(model.nodes)
    result = np.empty((count, len(frequency)), dtype=complex)
    for k, f in enumerate(frequency):
        inverse = np.linalg.inv(admittance + 2j * math.pi * f * capacitance)
        result[:, k] = inverse[count - 1, :]
    return result


def response(model, frequency):
    """Vin to the ADC inputs, through the buffers."""
    return node_response(model, frequency)[-1] * model.buffer.response(frequency)


# ==================================================================================================
# Figures
# ==================================================================================================

def gain_db(model, frequency=10.0):
    return float(20 * np.log10(np.abs(response(model, frequency)[0])))


def falling_crossing(frequency, level, target):
    """First frequency at which level falls through target, linear in frequency between points."""
    frequency, level = np.asarray(frequency, dtype=float), np.asarray(level, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(level):
        raise ModelError("a response needs two or more points of equal length")
    if not np.all(np.isfinite(level)):
        raise ModelError("the response holds non-finite values")
    below = np.nonzero((level[:-1] >= target) & (level[1:] < target))[0]
    if len(below) == 0:
        raise ModelError(f"the response never falls through {target:.3f} dB")
    i = below[0]
    fraction = (level[i] - target) / (level[i] - level[i + 1])
    return float(frequency[i] + fraction * (frequency[i + 1] - frequency[i]))


def measured_cutoff(frequency, level_db, reference_hz=10.0):
    """Cutoff of a simulated curve as the ac bench reads it, -3 dB from the gain at 10 Hz."""
    frequency, level_db = np.asarray(frequency, dtype=float), np.asarray(level_db, dtype=float)
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise ModelError(f"the curve {frequency[0]}..{frequency[-1]} Hz does not hold {reference_hz} Hz")
    reference = float(np.interp(reference_hz, frequency, level_db))
    return falling_crossing(frequency, level_db, reference - 3), reference


def cutoff_hz(model, reference_hz=10.0, stop_hz=1e5):
    """-3 dB from the gain at 10 Hz, refined by bisection on the model's own response."""
    grid = np.geomspace(reference_hz, stop_hz, 2000)
    level = 20 * np.log10(np.abs(response(model, grid)))
    target = level[0] - 3
    rough = falling_crossing(grid, level, target)
    low, high = grid[grid <= rough][-1], grid[grid > rough][0]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if 20 * np.log10(abs(response(model, middle)[0])) >= target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def spectrum(frequency_table, density_table, frequency, name):
    """A noise density at the given frequencies, log-log between the block's points."""
    if frequency_table is None or density_table is None or len(frequency_table) < 2:
        raise ModelError(f"no noise density for {name}")
    if np.any(density_table < 0) or not np.all(np.isfinite(density_table)):
        raise ModelError(f"the noise density of {name} is negative or not finite")
    if frequency[0] < frequency_table[0] * (1 - 1e-9) or frequency[-1] > frequency_table[-1] * (1 + 1e-9):
        raise ModelError(f"the noise density of {name} does not span {frequency[0]}..{frequency[-1]} Hz")
    return np.exp(np.interp(np.log(frequency), np.log(frequency_table),
                            np.log(np.maximum(density_table, 1e-300))))


def integral(value, frequency):
    """Trapezoidal integral, which numpy names differently across versions."""
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(frequency)))


def noise_weights(model, frequency):
    """Power transfer to the input from each unit's output current, and from one buffer's input."""
    index = {name: i for i, name in enumerate(NODES[:len(model.nodes)])}
    signal = np.abs(node_response(model, frequency)[-1]) ** 2
    injection = np.abs(injection_response(model, frequency)) ** 2
    weights = {name: injection[index[target]] / signal for name, _, _, target, _ in model.ladder}
    weights["buffer"] = 1 / signal
    return weights


def noise_contributions(model, start_hz=1.0, stop_hz=250.0, points=600):
    """Input-referred noise power of each unit and of the buffers, V^2 over the band."""
    frequency = np.geomspace(start_hz, stop_hz, points)
    weights = noise_weights(model, frequency)
    contributions = {}
    for name, _, _, _, kind in model.ladder:
        unit = model.kind(kind)
        density = spectrum(unit.noise_frequency, unit.noise_density, frequency, name)
        contributions[name] = integral(density * weights[name], frequency)
    buffer = model.buffer
    if buffer.noise_density is not None:
        density = spectrum(buffer.noise_frequency, buffer.noise_density, frequency, "buffer")
        contributions["buffers"] = integral(2 * density * weights["buffer"], frequency)
    return contributions


def kind_noise(model, kind, frequency_table, density_table, start_hz=1.0, stop_hz=250.0, points=600):
    """Input-referred power of one noise density that every unit of a kind, or each of the two
    buffers (kind "buffer"), carries at its output or input."""
    frequency = np.geomspace(start_hz, stop_hz, points)
    weights = noise_weights(model, frequency)
    density = spectrum(frequency_table, density_table, frequency, kind)
    if kind == "buffer":
        return integral(2 * density * weights["buffer"], frequency)
    return sum(integral(density * weights[name], frequency)
               for name, _, _, _, row_kind in model.ladder if row_kind == kind)


def noise_uvrms(model, start_hz=1.0, stop_hz=250.0):
    return 1e6 * math.sqrt(sum(noise_contributions(model, start_hz, stop_hz).values()))


def offset_weights(model):
    """Input-referred weight of each unit's input offset and of each buffer's, at DC."""
    index = {name: i for i, name in enumerate(NODES[:len(model.nodes)])}
    signal = abs(node_response(model, 0.0)[-1, 0])
    injection = np.abs(injection_response(model, 0.0)[:, 0])
    weights = {}
    for name, _, _, target, kind in model.ladder:
        weights[name] = model.kind(kind).conductance * injection[index[target]] / signal
    weights["buffer P"] = weights["buffer N"] = 1 / signal
    return weights


def offset_sigma(model):
    """Input-referred offset sigma from each unit's and buffer's own sigma, uncorrelated."""
    kinds = {name: kind for name, _, _, _, kind in model.ladder}
    total = 0.0
    for name, weight in offset_weights(model).items():
        sigma = model.buffer.offset_sigma if name in ("buffer P", "buffer N") else model.kind(kinds[name]).offset_sigma
        total += (weight * sigma) ** 2
    return math.sqrt(total)


# ==================================================================================================
# Distortion
# ==================================================================================================

def node_currents(model, voltage, vin, coupling, linear):
    """Large-signal node currents: each unit's f, and every other conductance. coupling holds, for
    each unit kind, the source node of every unit (-1 for the pins), its sign and its target node."""
    current = -linear @ voltage
    padded = np.append(voltage, vin)
    for kind, (source, sign, target) in coupling.items():
        np.add.at(current, target, model.kind(kind).current(sign * padded[source], voltage[target]))
    return current


def transient(model, amplitude, frequency, periods=6, steps=2000):
    """Last period of the output for a sine input, by fourth-order Runge-Kutta on the nonlinear
    state equations with the linear capacitance matrix."""
    capacitance, admittance, _ = state_matrices(model)
    linear = state_matrices(model, large_signal=True)[1]
    inverse = np.linalg.inv(capacitance)
    index = {name: i for i, name in enumerate(NODES[:len(model.nodes)])}
    coupling = {}
    for _, source, sign, target, kind in model.ladder:
        rows = coupling.setdefault(kind, ([], [], []))
        rows[0].append(-1 if source == "in" else index[source])
        rows[1].append(sign)
        rows[2].append(index[target])
    coupling = {kind: tuple(np.array(row) for row in rows) for kind, rows in coupling.items()}

    def slope(time, voltage):
        vin = amplitude * math.sin(2 * math.pi * frequency * time)
        return inverse @ node_currents(model, voltage, vin, coupling, linear)

    # fourth-order Runge-Kutta is stable to about 2.8 time constants, so keep a step of a quarter
    rate = np.max(np.abs(np.linalg.eigvals(inverse @ admittance)))
    steps = max(steps, int(math.ceil(4 * rate / frequency)))
    step = 1 / (frequency * steps)
    voltage = np.zeros(len(model.nodes))
    record = np.empty(steps)
    for n in range(periods * steps):
        time = n * step
        k1 = slope(time, voltage)
        k2 = slope(time + step / 2, voltage + step / 2 * k1)
        k3 = slope(time + step / 2, voltage + step / 2 * k2)
        k4 = slope(time + step, voltage + step * k3)
        voltage = voltage + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if n >= (periods - 1) * steps:
            record[n - (periods - 1) * steps] = voltage[-1]
    return record


def harmonics(record, count=10):
    """Magnitudes of the first harmonics of one period sampled uniformly."""
    phase = 2 * math.pi * np.arange(len(record)) / len(record)
    return np.array([abs(2 * np.mean(record * np.exp(-1j * k * phase))) for k in range(1, count + 1)])


def thd_db(model, amplitude=0.15, frequency=50.0, periods=6, steps=2000):
    """THD of the output for a differential sine of the given peak, the buffers taken as linear."""
    levels = harmonics(transient(model, amplitude, frequency, periods, steps))
    if levels[0] <= 0:
        raise ModelError("no fundamental at the output")
    return 10 * math.log10(np.sum(levels[1:] ** 2) / levels[0] ** 2)


# ==================================================================================================
# Block results
# ==================================================================================================

def read_table(path, vectors, rows=3):
    """A wrdata file of the given number of vectors, each written beside its own scale column."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    table = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(value) for value in fields]
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != 2 * vectors:
                raise ModelError(f"{path}:{number}: {len(values)} columns, expected {2 * vectors}")
            table.append(values)
    if len(table) < rows:
        raise ModelError(f"{path}: {len(table)} rows, {rows} or more expected")
    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite values")
    return np.column_stack([data[:, 0]] + [data[:, 2 * i + 1] for i in range(vectors)])


def slope_at_zero(voltage, current):
    """Small-signal slope of a swept transfer at zero input."""
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    if voltage[0] >= 0 or voltage[-1] <= 0 or np.any(np.diff(voltage) <= 0):
        raise ModelError("the sweep must span zero without repeated points")
    step = np.min(np.diff(voltage))
    return (np.interp(step, voltage, current) - np.interp(-step, voltage, current)) / (2 * step)


def fit_transfer(voltage, output, current, degree=13, span=0.4):
    """Polynomial f(v_in, v_out) of total degree `degree` over |v| <= span on both axes, as
    ((i, j), a_ij) terms, and its worst residual there."""
    keep = (np.abs(voltage) <= span + 1e-12) & (np.abs(output) <= span + 1e-12)
    terms = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)]
    if keep.sum() <= 2 * len(terms):
        raise ModelError(f"{keep.sum()} points within +-{span} V, too few for {len(terms)} terms")
    basis = np.column_stack([voltage[keep] ** i * output[keep] ** j for i, j in terms])
    coefficients, *_ = np.linalg.lstsq(basis, current[keep], rcond=None)
    residual = float(np.max(np.abs(basis @ coefficients - current[keep])))
    return tuple(zip(terms, coefficients)), residual


def transfers_from_grid(path, unit, input_unit, degree=13, span=0.4):
    """Fits both kinds' f(v_in, v_out) to the grid run and keeps them on the units."""
    grid = read_table(path, 3, rows=100)
    voltage, output = grid[:, 0], grid[:, 3]
    if len(np.unique(np.round(voltage, 9))) < 5 or len(np.unique(np.round(output, 9))) < 5:
        raise ModelError(f"{path}: the grid holds too few input or output voltages")
    for target, column in ((unit, 1), (input_unit, 2)):
        target.transfer, target.transfer_residual = fit_transfer(voltage, output, grid[:, column], degree, span)


def units_from_sweeps(transfer_path, output_path):
    """Both unit kinds from the DC sweeps of the unit decks.

    The termination unit reads (I_n - I_p) / 2 with its crossed inputs on its outputs, which is
    (G + g_out) v for small signals, so G is the slope of -(i(-v) + g_out v) at zero. The input
    unit reads G v directly.
    """
    transfer = read_table(transfer_path, 2, rows=21)
    output = read_table(output_path, 2, rows=5)
    swing, termination, folded = transfer[:, 0], transfer[:, 1], transfer[:, 2]
    go_unit = np.polyfit(output[:, 0], output[:, 1], 1)[0]
    go_input = np.polyfit(output[:, 0], output[:, 2], 1)[0]
    for name, value in (("unit", go_unit), ("input unit", go_input)):
        if not value > 0:
            raise ModelError(f"{output_path}: output conductance of the {name} is {value} S, not positive")

    voltage = -swing
    unit_current = -(termination + go_unit * voltage)
    unit = Unit(conductance=slope_at_zero(voltage, unit_current), output_conductance=go_unit)
    input_unit = Unit(conductance=slope_at_zero(swing, folded), output_conductance=go_input)
    for name, value in (("unit", unit.conductance), ("input unit", input_unit.conductance)):
        if not value > 0:
            raise ModelError(f"{transfer_path}: G of the {name} is {value} S, not positive")
    return unit, input_unit


ADMITTANCES = ["y11u", "y21u", "y12u", "y22u", "y21i", "y22i", "y11c", "y11b"]


def read_admittances(path):
    """Complex admittances at one frequency, by name, and that frequency."""
    table = read_table(path, 2 * len(ADMITTANCES), rows=1)
    if len(table) != 1:
        raise ModelError(f"{path}: {len(table)} frequencies, one expected")
    frequency = table[0, 0]
    if not frequency > 0:
        raise ModelError(f"{path}: frequency {frequency} Hz")
    values = {name: complex(table[0, 1 + 2 * i], table[0, 2 + 2 * i]) for i, name in enumerate(ADMITTANCES)}
    return frequency, values


def apply_admittances(unit, input_unit, path):
    """Capacitances of both kinds, the cmfb's and the buffer path's, from the admittance run.

    The real parts at the inputs are flat from 1 Hz to 1 kHz and reach 0.67 nS a unit at the fast
    corner, which costs the passband about 0.6 dB there, so they are kept as conductances.
    Returns the cmfb's and the buffer path's admittances.
    """
    frequency, y = read_admittances(path)
    omega = 2 * math.pi * frequency
    unit.input_conductance = y["y11u"].real
    unit.reverse_conductance = y["y12u"].real
    unit.input_capacitance = y["y11u"].imag / omega
    unit.forward_capacitance = y["y21u"].imag / omega
    unit.reverse_capacitance = y["y12u"].imag / omega
    unit.output_capacitance = y["y22u"].imag / omega
    input_unit.forward_capacitance = y["y21i"].imag / omega
    input_unit.output_capacitance = y["y22i"].imag / omega
    for name in ("y11u", "y22u", "y22i", "y11c", "y11b"):
        if not y[name].imag > 0:
            raise ModelError(f"{path}: {name} is not capacitive ({y[name]} S)")
    return y["y11c"], y["y11b"]


def buffer_from_sweep(path):
    """Gain at the lowest frequency and the single pole that gives the same -3 dB point."""
    table = read_table(path, 2, rows=10)
    frequency, value = table[:, 0], table[:, 1] + 1j * table[:, 2]
    level = 20 * np.log10(np.abs(value))
    gain = abs(value[0])
    if not 0.5 < gain < 1.5:
        raise ModelError(f"{path}: buffer gain {gain} is not near one")
    pole = falling_crossing(frequency, level, level[0] - 3)
    return Buffer(gain=gain, pole_hz=pole)


def read_noise(path, vectors=1):
    """Frequency and power density of a .noise spectrum, V/rtHz in the file."""
    table = read_table(path, vectors, rows=5)
    if np.any(table[:, 1] < 0):
        raise ModelError(f"{path}: negative noise density")
    return table[:, 0], table[:, 1] ** 2


CAPACITOR_MODEL = "cap_cmim"


def filter_capacitors(path):
    """cap_cmim instances of the filter cell: (name, node, node, w, l)."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    capacitors = []
    with open(path) as handle:
        for line in handle:
            fields = line.split(";")[0].split()
            if len(fields) < 4 or fields[0].startswith("*") or fields[3] != CAPACITOR_MODEL:
                continue
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise ModelError(f"{path}: {fields[0]} has no w and l")
            capacitors.append((fields[0], fields[1].lower(), fields[2].lower(), sizes["w"], sizes["l"]))
    if not capacitors:
        raise ModelError(f"{path}: no cap_cmim instance")
    return capacitors


def nodes_from_capacitors(capacitors, values):
    """Node capacitances from the instances and the simulated value of each size."""
    nodes = []
    for k in range(1, len(NODES) + 1):
        positive, negative = f"x{k}p", f"x{k}n"
        floating = grounded = 0.0
        for name, first, second, w, l in capacitors:
            value = values[(w, l)]
            pair = {first, second}
            if pair == {positive, negative}:
                floating += value
            elif pair & {positive, negative} and pair & {"vss", "0"}:
                grounded += value
            elif pair & {positive, negative}:
                raise ModelError(f"{name} joins {first} and {second}, which the model does not know")
        if floating <= 0:
            raise ModelError(f"no floating capacitor on X{k}")
        nodes.append(Node(floating=floating, grounded=grounded))
    return nodes


def read_capacitances(path, sizes):
    """Value of each cap_cmim size from the capacitor run, in the order that the deck lists them."""
    table = read_table(path, 2 * len(sizes), rows=1)
    if len(table) != 1:
        raise ModelError(f"{path}: {len(table)} frequencies, one expected")
    omega = 2 * math.pi * table[0, 0]
    values = {}
    for i, size in enumerate(sizes):
        value = -table[0, 2 + 2 * i] / omega
        if not value > 0:
            raise ModelError(f"{path}: capacitor {size} reads {value} F")
        values[size] = value
    return values
