#!/usr/bin/env python3
# ==================================================================================================
# measure.py   Figures computed from the benches' waveform files
# ==================================================================================================
"""Each subcommand reads a file that a deck wrote with wrdata and prints `name = number` lines.

Any missing file, short record or unreadable line raises, so the bench fails instead of passing.
"""

import argparse
import glob
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ---- reading -------------------------------------------------------------------------------------

def read_table(path, columns):
    """Reads a wrdata file and returns its columns, dropping the repeated sweep columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    data = np.array(rows)

    # wrdata writes the scale before every vector, so keep the first scale and each value column
    if width == 2 * columns:
        data = data[:, [0] + list(range(1, width, 2))]
    elif width != columns + 1:
        raise MeasureError(f"{path}: {width} columns, expected {columns} vectors and the scale")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def time_points(time):
    """Accepted time points of one transient record, which starts at 0 and never steps back.

    wrdata prints ten digits, so two points a few picoseconds apart late in a run can print alike.
    """
    if time[0] != 0 or np.any(np.diff(time) < 0):
        raise MeasureError("the time column does not start at 0 and rise, so it is not one whole transient")
    return len(time)


def uniform(time, value, start, stop, points):
    """Resamples value on a uniform grid over [start, stop)."""
    if start < time[0] or stop > time[-1] + 1e-12:
        raise MeasureError(f"window {start}..{stop} s lies outside the record {time[0]}..{time[-1]} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def harmonic(grid, value, frequency):
    """Complex amplitude of one frequency over a whole number of its periods."""
    phase = 2 * math.pi * frequency * grid
    return 2 * np.mean(value * np.exp(-1j * phase))


def sine_fit(time, value, frequency):
    """Least-squares amplitude of a sine of known frequency with an offset."""
    basis = np.column_stack([np.sin(2 * math.pi * frequency * time),
                             np.cos(2 * math.pi * frequency * time),
                             np.ones_like(time)])
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


# ---- offset --------------------------------------------------------------------------------------

def input_offset(differential_input, output):
    """Input-referred offset from a straight-line fit: output = gain * (input + offset)."""
    slope, intercept = np.polyfit(differential_input, output, 1)
    if abs(slope) < 1e-3:
        raise MeasureError(f"gain {slope} is too small to refer the offset to the input")
    return intercept / slope


# ---- THD -----------------------------------------------------------------------------------------

def thd_db(time, value, frequency, periods, harmonics=10):
    """THD over the last whole periods of the record."""
    stop = time[-1]
    start = stop - periods / frequency
    grid, samples = uniform(time, value, start, stop, 256 * periods * harmonics)
    fundamental = abs(harmonic(grid, samples, frequency))
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(abs(harmonic(grid, samples, k * frequency)) ** 2 for k in range(2, harmonics + 1))
    return 10 * math.log10(power / fundamental ** 2)


# ---- unit transfer -------------------------------------------------------------------------------

def unit_transfer(differential_input, output_current, amplitude):
    """Small-signal G at zero input and HD3 of a sine of the given peak through a DC transfer."""
    order = np.argsort(differential_input)
    voltage, current = differential_input[order], output_current[order]
    if voltage[0] > -amplitude or voltage[-1] < amplitude:
        raise MeasureError(f"the sweep does not reach +-{amplitude} V")
    step = np.min(np.diff(voltage))
    if step <= 0:
        raise MeasureError("repeated input values in the sweep")
    conductance = (np.interp(step, voltage, current) - np.interp(-step, voltage, current)) / (2 * step)
    grid = np.arange(4096) / 4096
    samples = np.interp(amplitude * np.sin(2 * math.pi * grid), voltage, current)
    first = abs(harmonic(grid, samples, 1))
    third = abs(harmonic(grid, samples, 3))
    if first <= 0:
        raise MeasureError("no fundamental in the unit's output current")
    return conductance, 20 * math.log10(max(third, 1e-30) / first)


def output_conductance(differential_output, output_current):
    """Differential output conductance of a unit with its inputs held, from a straight-line fit.
    output_current is (I_n - I_p) / 2, the same difference that unit_transfer reads, so a resistive
    output gives a positive slope against V_p - V_n."""
    slope = np.polyfit(differential_output, output_current, 1)[0]
    if not slope > 0:
        raise MeasureError(f"output conductance {slope} S is not positive")
    return slope


# ---- ADC samples ----------------------------------------------------------------------------------

def falling_edges(time, clock):
    """Times at which a clock falls through half its swing."""
    threshold = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.1:
        raise MeasureError("clock does not toggle")
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for i in index:
        fraction = (clock[i] - threshold) / (clock[i] - clock[i + 1])
        edges.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(edges)


def rising_edges(time, clock):
    return falling_edges(time, -clock)


def held_samples(time, sample, clock, delay=20e-6):
    """ADC values read shortly after each end of track, while the capacitor holds."""
    edges = falling_edges(time, clock)
    edges = edges[edges + delay <= time[-1]]
    if len(edges) == 0:
        raise MeasureError("no complete sample")
    return edges, np.interp(edges + delay, time, sample)


def chain_gain(time, stimulus, sample, clock, frequency, start, stop):
    """Gain of the held ADC samples against the stimulus at the same instants, in dB."""
    edges, values = held_samples(time, sample, clock)
    keep = (edges >= start) & (edges <= stop)
    if keep.sum() < 8:
        raise MeasureError(f"{keep.sum()} samples in {start}..{stop} s, too few for a fit")
    times = edges[keep]
    inputs = np.interp(times, time, stimulus)
    amplitude_in = sine_fit(times, inputs, frequency)
    amplitude_out = sine_fit(times, values[keep], frequency)
    if amplitude_in <= 0:
        raise MeasureError("no stimulus")
    return 20 * math.log10(amplitude_out / amplitude_in)


def settle_error_pct(short_track, long_track):
    """Error of a 250 us track against a long one, in percent of the step from VSS."""
    if long_track <= 0:
        raise MeasureError("long-track sample is not above VSS")
    return 100 * abs(short_track - long_track) / long_track


def settle_samples(time, short_sample, long_sample, clock, long_clock, reset, delay=20e-6):
    """The short-track sample that follows the end of the long track, and the long track's value.

    The long track must end before the compared sample's reset begins, and no short track may
    overlap it, so that the two capacitors never share the output.
    """
    if long_clock[0] > 0.5 * (long_clock.max() + long_clock.min()):
        raise MeasureError("the long track is closed from the start")
    long_starts, long_ends = rising_edges(time, long_clock), falling_edges(time, long_clock)
    if len(long_starts) != 1 or len(long_ends) != 1:
        raise MeasureError(f"{len(long_ends)} ends of the long track, one expected")
    long_start, long_end = long_starts[0], long_ends[0]
    short_ends = falling_edges(time, clock)
    later = short_ends[short_ends > long_end]
    if len(later) == 0 or later[0] + delay > time[-1]:
        raise MeasureError("no complete short-track sample after the long track")
    short_end = later[0]
    short_starts = rising_edges(time, clock)
    resets = rising_edges(time, reset)
    short_start = short_starts[short_starts < short_end]
    reset_start = resets[resets < short_end]
    if len(short_start) == 0 or len(reset_start) == 0:
        raise MeasureError("the compared short track has no reset before it")
    if reset_start[-1] <= long_end or short_start[-1] <= long_end:
        raise MeasureError(f"the long track ends at {1e3 * long_end:.4f} ms, after the compared sample's "
                           f"reset at {1e3 * reset_start[-1]:.4f} ms")
    closed = clock > 0.5 * (clock.max() + clock.min())
    if closed[(time >= long_start) & (time <= long_end)].any():
        raise MeasureError("a short track overlaps the long one, so the capacitors share the output")
    return np.interp(short_end + delay, time, short_sample), np.interp(long_end + delay, time, long_sample)


def track_end_errors(time, output, sample, clock, before=50e-9, count=5):
    """Each track's last value against the output's unloaded value at the operating point.

    Signed, in percent of the step from VSS, and positive where the sample ends high. The track
    must be open at the operating point, and each track must start from a sample reset to VSS.
    """
    threshold = 0.5 * (clock.max() + clock.min())
    if clock[0] > threshold:
        raise MeasureError("the track is closed at the operating point, so the output is loaded there")
    unloaded = output[0]
    if unloaded <= 0:
        raise MeasureError("unloaded output is not above VSS")
    starts, ends = rising_edges(time, clock), falling_edges(time, clock)
    if len(ends) < count or len(starts) < len(ends):
        raise MeasureError(f"{len(ends)} complete tracks, {count} expected")
    if np.any(np.interp(starts - 1e-6, time, sample) > 0.05 * unloaded):
        raise MeasureError("a track starts from a sample that was not reset to VSS")
    values = np.interp(ends - before, time, sample)
    return 100 * (values - unloaded) / unloaded


def normal_control(time, line, vdd, start, stop):
    """Checks that a control line is high over a window of normal operation."""
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise MeasureError(f"no record of the control line in {start}..{stop} s")
    if np.min(line[window]) < 0.9 * vdd:
        raise MeasureError(f"insw control is low in normal operation ({np.min(line[window]):.3f} V), "
                           "so the sequencer view did not load or drive")


# ---- input common-mode range ---------------------------------------------------------------------

def icmr_figures(common_mode, gain, bulk, vsb, vdd, low=0.25, gain_limit=1.0, bulk_limit=2e-9):
    """Range over which gain and bulk current hold, and the worst values within 0.25 V..VDD-0.25 V."""
    order = np.argsort(common_mode)
    common_mode, gain, bulk, vsb = (array[order] for array in (common_mode, gain, bulk, vsb))
    holds = (np.abs(gain) <= gain_limit) & (np.abs(bulk) <= bulk_limit)
    middle = int(np.argmin(np.abs(common_mode - vdd / 2)))
    if not holds[middle]:
        cm_low, cm_high = vdd, 0.0
    else:
        first = middle
        while first > 0 and holds[first - 1]:
            first -= 1
        last = middle
        while last < len(holds) - 1 and holds[last + 1]:
            last += 1
        cm_low, cm_high = common_mode[first], common_mode[last]
    window = (common_mode >= low - 1e-9) & (common_mode <= vdd - low + 1e-9)
    if not window.any():
        raise MeasureError("the sweep does not reach 0.25 V..VDD-0.25 V")
    return {
        "cm_low_v": cm_low,
        "cm_headroom_v": vdd - cm_high,
        "gain_dev_db": float(np.max(np.abs(gain[window]))),
        "bulk_na": float(np.max(np.abs(bulk[window]))) * 1e9,
        "vsb_max_v": float(np.max(vsb[window])),
    }



def window_range(common_mode, values, vdd, low=0.25):
    """Lowest and highest of any column over the input range low..VDD-low."""
    window = (common_mode >= low - 1e-9) & (common_mode <= vdd - low + 1e-9)
    if not window.any():
        raise MeasureError("the sweep does not reach 0.25 V..VDD-0.25 V")
    values = np.asarray(values, dtype=float).reshape(len(common_mode), -1)[window]
    return float(np.min(values)), float(np.max(values))


def well_share(current, temperature, conductance, ideality=1.9):
    """Small-signal conductance of a forward-biased well as a share of G, from its current.

    A junction at I with ideality n has a conductance of I / (n U_T).
    """
    if not conductance > 0:
        raise MeasureError(f"G of {conductance} S is not positive")
    if not -50 <= temperature <= 200:
        raise MeasureError(f"temperature {temperature} C is outside -50 C..200 C")
    thermal = 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
    return np.abs(np.asarray(current, dtype=float)) / (ideality * thermal) / conductance


# ---- loop stability ------------------------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Phase margin at the first fall of |T| through 1, with the phase unwrapped from low frequency."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1")
    i = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    # start the unwrapped phase near 0 for a negative-feedback loop gain T
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    fraction = (math.log(magnitude[i - 1])) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    crossing = phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    return 180 + math.degrees(crossing)


def double_injection(voltage_ratio, injected_current_ratio):
    """Loop gain from Middlebrook's voltage and current injections at one break point.

    voltage_ratio is Tv = -v(driver side)/v(load side) with the series source driven, and
    injected_current_ratio is ix, the current into the load per unit of shunt current injected
    at the driver side. Then Ti = -(ix - 1)/ix and T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    ti = -(injected_current_ratio - 1) / injected_current_ratio
    return (voltage_ratio * ti - 1) / (voltage_ratio + ti + 2)


# ---- test mode -----------------------------------------------------------------------------------

STATES = ["Z", "U1a", "U1b", "U2", "U3", "U4", "U5", "U6", "U7", "U8", "U9"]

# A true G anywhere within 20% of the typed one moves ires/G by at most a quarter of itself.
G_SPREAD = 0.2


def read_listing(path):
    """Devices of an expanded ngspice listing: {name: (drain, source, polarity)}.

    Polarity is 1 for NMOS, -1 for PMOS and 0 for any other device.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    devices = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 4 or fields[1] != ":" or fields[2][:1].lower() not in "nmrcdq":
                continue
            name, nodes = fields[2].lower(), [field.lower() for field in fields[3:]]
            model = next((field for field in nodes[4:5] if ":" in field or "mos" in field), "")
            polarity = -1 if "pmos" in model else 1 if "nmos" in model else 0
            if polarity and not name.startswith("n."):
                raise MeasureError(f"{path}: {name} is a MOS device without ids, which is not read")
            devices[name] = (nodes[0], nodes[2] if polarity else nodes[1], polarity)
    if not any(polarity for _, _, polarity in devices.values()):
        raise MeasureError(f"{path}: no MOS device in the listing")
    return devices


def net_current(devices, prefix, net):
    """Signs and names of the MOS devices under prefix whose channels drive into net.

    PSP reports ids in its own frame, whose drain is the terminal with the larger type times
    voltage, and sdint is -1 where that frame has swapped the listed drain and source. The product
    ids*sdint is therefore the type times the current from listed drain to source, which leaves
    the drain into the net with the sign -polarity and the source with +polarity. Extracted
    devices often list the common source as their drain. Capacitors and other passive devices on
    the net are loads of the node, not part of the unit's output, and are left out.
    """
    prefix, net = prefix.lower().rstrip(".") + ".", net.lower()
    terms = []
    for name, (drain, source, polarity) in sorted(devices.items()):
        if polarity and name.split(".", 1)[-1].startswith(prefix) and net in (drain, source):
            sign = (-polarity if drain == net else 0) + (polarity if source == net else 0)
            if sign:
                terms.append((sign, name))
    if not terms:
        raise MeasureError(f"no device under {prefix} drives {net}")
    return terms


def probe_scripts(devices, units):
    """ngspice scripts that list the channel currents in $probes and define ires_<unit> for each unit.

    A deck runs each script by its name. A save inside a script, or in a file read with source,
    does not reach the deck's own save list, so the deck saves $probes itself.
    """
    saves, lets = [], []
    for unit, prefix, positive, negative in units:
        sides = []
        for net in (positive, negative):
            terms = net_current(devices, prefix, net)
            saves += [f"@{name}[{quantity}]" for _, name in terms for quantity in ("ids", "sdint")]
            sides.append("0" + "".join(f"{'+' if sign > 0 else '-'}@{name}[ids]*@{name}[sdint]"
                                       for sign, name in terms))
        lets.append(f"let ires_{unit.lower()} = (({sides[0]})-({sides[1]}))/2")
    saves = list(dict.fromkeys(saves))
    return f"*ng_script\nset probes = ( {' '.join(saves)} )\n", "\n".join(["*ng_script"] + lets) + "\n"


def state_ends(time, clock, guard=50e-6):
    """End times of the states that follow each TCK rising edge."""
    edges = rising_edges(time, clock)
    if len(edges) < len(STATES):
        raise MeasureError(f"{len(edges)} TCK edges, {len(STATES)} needed")
    ends = list(edges[1:len(STATES)] - guard) + [time[-1]]
    return dict(zip(STATES, ends))


def testmode_errors(time, clock, output, unit_inputs, unit_currents, conductance):
    """Readout of each unit's offset against its direct offset, and how far a G off by 20% moves it, in mV."""
    ends = state_ends(time, clock)
    zero = np.interp(ends["Z"], time, output)
    errors, bounds = {}, {}
    for unit in STATES[1:]:
        end = ends[unit]
        readout = -(np.interp(end, time, output) - zero)
        correction = np.interp(end, time, unit_currents[unit]) / conductance[unit]
        direct = np.interp(end, time, unit_inputs[unit]) - correction
        errors[unit] = 1e3 * abs(readout - direct)
        bounds[unit] = 1e3 * abs(correction) * (1 / (1 - G_SPREAD) - 1)
    return errors, bounds


def control_states(time, clock, line, vdd):
    """insw is closed in normal operation before the first TCK edge and open in state U1a."""
    ends = state_ends(time, clock)
    first = rising_edges(time, clock)[0]
    normal_control(time, line, vdd, 0.5 * first, 0.9 * first)
    if np.interp(ends["U1a"], time, line) > 0.1 * vdd:
        raise MeasureError("insw control is high in state U1a, so the sequencer did not step")


# ---- load knee -----------------------------------------------------------------------------------

def load_knee(vds, current, vcm, swing, fraction=0.9, fit=(0.45, 0.55)):
    """Knee of an NMOS load, and its Early voltage at the low peak vcm - swing of the node.

    The knee is the last rise of the Early voltage ID/gds through `fraction` of the straight
    saturation line through its values at the two `fit` voltages, below the first of them.
    """
    order = np.argsort(vds)
    vds, current = vds[order], current[order]
    if np.any(np.diff(vds) <= 0):
        raise MeasureError("repeated drain voltages in the sweep")
    if np.any(current <= 0):
        raise MeasureError("load current is not positive into the drain")
    if vds[0] > 0.1 or vds[-1] < fit[1]:
        raise MeasureError(f"the sweep {vds[0]}..{vds[-1]} V does not span 0.1 V..{fit[1]} V")
    early = current / np.gradient(current, vds)
    low, high = np.interp(fit, vds, early)
    ratio = early / (low + (vds - fit[0]) * (high - low) / (fit[1] - fit[0]))
    below = np.nonzero((ratio < fraction) & (vds < fit[0]))[0]
    if len(below) == 0 or ratio[0] >= fraction:
        raise MeasureError("the load is saturated over the whole sweep, no knee")
    i = below[-1]
    knee = vds[i] + (fraction - ratio[i]) * (vds[i + 1] - vds[i]) / (ratio[i + 1] - ratio[i])
    peak = vcm - swing
    if not vds[0] <= peak <= vds[-1]:
        raise MeasureError(f"the low peak {peak} V lies outside the sweep")
    return {
        "knee_v": knee,
        "margin_v": peak - knee,
        "va_low_v": float(np.interp(peak, vds, early)),
        "load_current_na": float(np.interp(peak, vds, current)) * 1e9,
    }


# ---- junction margin -----------------------------------------------------------------------------
# PSP103's source and drain junction currents are linear in these saturation, Shockley-Read-Hall
# and trap-assisted terms (bottom, STI edge and gate edge), so scaling all of them scales the
# current at every bias and temperature. The drain shares them unless swjunasym is set.

JUNCTION_TERMS = ("idsatrbot", "idsatrsti", "idsatrgat", "csrhbot", "csrhsti", "csrhgat",
                  "ctatbot", "ctatsti", "ctatgat")


def listing_lines(path):
    """Statements of an ngspice listing, without their line numbers."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for line in handle:
            number, colon, statement = line.partition(" : ")
            if colon and number.strip().isdigit():
                lines.append(statement.strip().lower())
    if not lines:
        raise MeasureError(f"{path}: not an ngspice listing")
    return lines


def cell_instances(path, cells):
    """Hierarchical names of every instance of the given subcircuits, from a logical listing."""
    ports, bodies, top, current = {}, {}, [], None
    for statement in listing_lines(path):
        fields = statement.split()
        if fields[0] == ".subckt":
            current = fields[1]
            ports[current] = len([field for field in fields[2:] if field != "params:" and "=" not in field])
            if "params:" in fields:
                ports[current] = fields.index("params:") - 2
            bodies[current] = []
        elif fields[0] == ".ends":
            current = None
        elif fields[0].startswith("x"):
            (bodies[current] if current else top).append(fields)

    def instance(fields):
        for index, field in enumerate(fields[1:], 1):
            if ports.get(field) == index - 1:
                return fields[0], field
        return fields[0], None

    cells = {cell.lower() for cell in cells}
    missing = cells - set(ports)
    if missing:
        raise MeasureError(f"{path}: no subcircuit {', '.join(sorted(missing))}")
    found = []

    def walk(prefix, statements, depth):
        if depth > 20:
            raise MeasureError(f"{path}: subcircuits nest too deep")
        for fields in statements:
            name, cell = instance(fields)
            if cell in cells:
                found.append(prefix + name)
            elif cell in bodies:
                walk(prefix + name + ".", bodies[cell], depth + 1)

    walk("", top, 0)
    if not found:
        raise MeasureError(f"{path}: no instance of {', '.join(sorted(cells))}")
    return found


def bulk_driven_devices(path, instances, supplies=("vdd",)):
    """PMOS devices under the given instances whose wells are not on a supply.

    Under the core this is every input finger, drawn or extracted, and leaves out the dummies.
    Each is returned as (device, instance, bulk net, model). Every device has a model of its own in
    the expanded listing, so altering it reaches that device alone.
    """
    prefixes = {f"n.{name.lower()}.": name.lower() for name in instances}
    supplies = {supply.lower() for supply in supplies}
    devices, seen = [], set()
    for statement in listing_lines(path):
        fields = statement.split()
        if len(fields) < 6 or not fields[0].startswith(tuple(prefixes)):
            continue
        bulk, model = fields[4], fields[5]
        if "pmos" in model and ":" in model and bulk not in supplies:
            prefix = max((prefix for prefix in prefixes if fields[0].startswith(prefix)), key=len)
            devices.append((fields[0], prefixes[prefix], bulk, model))
            seen.add(prefixes[prefix])
    bare = [name for name in prefixes.values() if name not in seen]
    if bare:
        raise MeasureError(f"{path}: no bulk-driven PMOS under {', '.join(bare)}")
    return devices


def bulk_driven_models(path, instances, supplies=("vdd",)):
    return list(dict.fromkeys(model for *_, model in bulk_driven_devices(path, instances, supplies)))


def other_wells(path, instances, supplies=("vdd",)):
    """PMOS devices outside the given instances whose well is on neither a supply nor their own ends.

    A device found here is bulk-driven but is not scaled, so the bench prints how many there are:
    none when the bias cell's replicas are scaled with the cores, and the replicas' own wells when
    the cores' fingers are scaled alone.
    """
    prefixes = tuple(f"n.{name.lower()}." for name in instances)
    supplies = {supply.lower() for supply in supplies}
    found = []
    for statement in listing_lines(path):
        fields = statement.split()
        if len(fields) < 6 or not fields[0].startswith("n.") or fields[0].startswith(prefixes):
            continue
        drain, _, source, bulk, model = fields[1:6]
        if "pmos" in model and bulk not in supplies and bulk not in (drain, source):
            found.append(fields[0])
    return found


def junction_script(models, factor="$junction_step"):
    """ngspice script that multiplies every junction term of each model by factor."""
    lines = ["*ng_script"]
    for model in models:
        for term in JUNCTION_TERMS:
            lines.append(f"let junction_value = {factor}*@{model}[{term}]")
            lines.append(f"altermod {model} {term} = $&junction_value")
    return "\n".join(lines) + "\n"


def junction_figures(factor, gain_db, finger_currents, tolerance=0.03):
    """Gains at each junction factor, and the single fingers' current ratios against factor 1.

    Every finger must carry factor times its own current, within tolerance, or the scaling did not
    reach the devices and the gains mean nothing.
    """
    factor = np.asarray(factor, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    finger_currents = np.asarray(finger_currents, dtype=float).reshape(len(factor), -1)
    base = np.nonzero(np.abs(factor - 1) < 1e-9)[0]
    if len(base) != 1 or len(set(np.round(factor, 9))) != len(factor):
        raise MeasureError(f"factors {list(factor)} need one run at 1 and no repeats")
    reference = finger_currents[base[0]]
    if np.any(np.abs(reference) < 1e-15):
        raise MeasureError("a single finger carries no junction current at factor 1")
    figures = {}
    for k, scale in enumerate(factor):
        if k == base[0]:
            continue
        ratios = finger_currents[k] / reference
        if np.any(np.abs(ratios / scale - 1) > tolerance):
            raise MeasureError(f"finger currents rose {list(np.round(ratios, 3))} times, "
                               f"not {scale:g} times: the junction scaling did not reach them")
        figures[f"finger_x{scale:g}_ratio"] = ratios
    for scale, gain in zip(factor, gain_db):
        figures[f"gain_x{scale:g}_db"] = gain
    return figures


# ---- well currents of disabled units -------------------------------------------------------------

def finger_script(devices):
    """ngspice script that reads each finger's bulk terminal current into f1, f2, ... and lists them
    in $fingers, and the column map: one line a finger with its unit and its well's net."""
    lines, names, columns = ["*ng_script"], [], []
    for number, (device, instance, bulk, _) in enumerate(devices, 1):
        lines.append(f"let f{number} = @{device}[ibe]")
        names.append(f"f{number}")
        columns.append(f"{device} {instance.rsplit('.', 1)[0]} {bulk}")
    lines.append(f"set fingers = ( {' '.join(names)} )")
    return "\n".join(lines) + "\n", "\n".join(columns) + "\n"


def read_columns(path):
    """Column map of finger_script: (device, unit, well net) a column."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        columns = [tuple(line.split()) for line in handle if line.strip()]
    if not columns or any(len(column) != 3 for column in columns):
        raise MeasureError(f"{path}: not a column map of three fields a line")
    return columns


def unit_state(unit):
    """State-table name of a filter unit instance (xdut.xfilt.xu1a is U1a)."""
    name = unit.rsplit(".", 1)[-1]
    if not name.startswith("xu") or "U" + name[2:] not in STATES:
        raise MeasureError(f"{unit} is no unit of the state table")
    return "U" + name[2:]


def disabled_well_current(states, enables, currents, columns, vdd):
    """Largest current of a disabled unit's fingers, summed on each well net and one by one.

    states holds the state index of each row (1 is Z, 2.. are U1a to U9), enables the ten enable
    lines of U1a to U9 in volts, which must agree with the state table, and currents one column a
    finger as columns maps them. Returns the largest net sum and the largest finger, each as
    (value, state, unit, net or device).
    """
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    enables = np.atleast_2d(np.asarray(enables, dtype=float))
    units = STATES[1:]
    if currents.shape != (len(states), len(columns)) or enables.shape != (len(states), len(units)):
        raise MeasureError(f"{currents.shape[1]} currents for {len(columns)} fingers, or enables not one a unit")
    if np.any((enables > 0.1 * vdd) & (enables < 0.9 * vdd)):
        raise MeasureError("an enable line sits between the rails")
    worst_net, worst_finger = None, None
    for row, index in enumerate(states):
        index = int(round(index))
        if not 1 <= index <= len(STATES):
            raise MeasureError(f"state index {index} is not a test state")
        on = set(units) if index == 1 else {STATES[index - 1]}
        lines = {unit for unit, level in zip(units, enables[row]) if level > 0.5 * vdd}
        if lines != on:
            raise MeasureError(f"state {STATES[index - 1]} enables {sorted(lines)}, the state table {sorted(on)}")
        sums = {}
        for column, (device, unit, net) in enumerate(columns):
            name = unit_state(unit)
            if name in on:
                continue
            value = currents[row, column]
            sums[(name, net)] = sums.get((name, net), 0.0) + value
            if worst_finger is None or abs(value) > worst_finger[0]:
                worst_finger = (abs(value), STATES[index - 1], name, device)
        for (name, net), value in sums.items():
            if worst_net is None or abs(value) > worst_net[0]:
                worst_net = (abs(value), STATES[index - 1], name, net)
    if worst_net is None:
        raise MeasureError("no unit is disabled in any state")
    return worst_net, worst_finger

# ---- commands ------------------------------------------------------------------------------------

def command_unit(arguments):
    data = read_table(arguments.file, 2)
    output = read_table(arguments.output, 2)
    for column, name in ((1, "term"), (2, "input")):
        conductance, hd3 = unit_transfer(data[:, 0], data[:, column], arguments.amplitude)
        loss = output_conductance(output[:, 0], output[:, column])
        print(f"g_{name}_ns = {conductance * 1e9:.4f}")
        print(f"hd3_{name}_db = {hd3:.3f}")
        print(f"go_{name}_ns = {loss * 1e9:.4f}")
        print(f"g_go_{name} = {conductance / loss:.2f}")


def command_offset(arguments):
    data = read_table(arguments.file, 1)
    print(f"vos_mv = {1e3 * input_offset(data[:, 0], data[:, 1]):.5f}")


def command_thd(arguments):
    data = read_table(arguments.file, 1)
    print(f"thd_db = {thd_db(data[:, 0], data[:, 1], arguments.frequency, arguments.periods):.3f}")


def command_chain(arguments):
    data = read_table(arguments.file, 4)
    time, stimulus, sample, clock, control = (data[:, i] for i in range(5))
    points = time_points(time)
    normal_control(time, control, arguments.vdd, arguments.start, time[-1])
    gain = chain_gain(time, stimulus, sample, clock, arguments.frequency, arguments.start, arguments.stop)
    settle = read_table(arguments.settle, 5)
    short, long = settle_samples(*(settle[:, i] for i in range(6)))
    print(f"gain_db = {gain:.4f}")
    print(f"settle_err_pct = {settle_error_pct(short, long):.5f}")
    print(f"points = {points}")


def command_track(arguments):
    try:
        levels = [float(level) for level in arguments.levels.split(",")]
    except ValueError:
        raise MeasureError(f"levels {arguments.levels!r} are not numbers")
    if len(arguments.files) != len(levels):
        raise MeasureError(f"{len(arguments.files)} records against {len(levels)} input levels")
    worst, points = None, 0
    for path, level in zip(arguments.files, levels):
        label = f"{1e3 * level:+.0f} mV"
        data = read_table(path, 5)
        time = data[:, 0]
        points = max(points, time_points(time))
        for name, output, sample in (("OUTP", data[:, 1], data[:, 3]), ("OUTN", data[:, 2], data[:, 4])):
            errors = track_end_errors(time, output, sample, data[:, 5], count=arguments.count)
            index = int(np.argmax(np.abs(errors)))
            print(f"# {label} {name}: " + " ".join(f"{value:+.4f}" for value in errors) + " %")
            if worst is None or abs(errors[index]) > abs(worst[0]):
                worst = (errors[index], label, name, index + 1)
    print(f"# worst: {worst[2]} at {worst[1]}, sample {worst[3]}")
    print(f"err_pct = {abs(worst[0]):.5f}")
    print(f"points = {points}")


def command_icmr(arguments):
    data = read_table(arguments.file, 1 + arguments.bulk + arguments.vsb)
    common_mode, gain = data[:, 0], data[:, 1]
    bulk_columns = data[:, 2:2 + arguments.bulk]
    vsb_columns = data[:, 2 + arguments.bulk:]
    figures = icmr_figures(common_mode, gain, np.max(np.abs(bulk_columns), axis=1),
                           np.max(vsb_columns, axis=1), arguments.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.internal_vsb is None:
        return
    if not 0 < arguments.internal_vsb < arguments.vsb or not 0 < arguments.internal_bulk <= arguments.bulk:
        raise MeasureError("the internal unit's columns must be a part of the V_SB and bulk columns")
    if arguments.temp is None:
        raise MeasureError("the wells' share of G needs the run's temperature")
    split = arguments.vsb - arguments.internal_vsb
    for name, columns in (("vsb_input_v", vsb_columns[:, :split]), ("vsb_internal_v", vsb_columns[:, split:])):
        for value in window_range(common_mode, columns, arguments.vdd):
            print(f"{name} = {value:.5f}")
    wells = bulk_columns[:, arguments.bulk - arguments.internal_bulk:]
    share = well_share(wells, arguments.temp, arguments.g_unit, arguments.ideality)
    print(f"well_share_pct = {100 * window_range(common_mode, share, arguments.vdd)[1]:.4g}")


def command_loop(arguments):
    pattern = os.path.join(arguments.folder, "loop_*_v.txt")
    files = sorted(glob.glob(pattern))
    if not files or len(files) != arguments.count:
        raise MeasureError(f"{len(files)} loop-gain files match {pattern}, {arguments.count} expected")
    margins = {}
    for path in files:
        voltage = read_table(path, 2)
        current = read_table(path[:-len("_v.txt")] + "_i.txt", 2)
        if voltage.shape != current.shape or not np.allclose(voltage[:, 0], current[:, 0]):
            raise MeasureError(f"{path}: the two injections have different frequencies")
        loop = double_injection(voltage[:, 1] + 1j * voltage[:, 2], current[:, 1] + 1j * current[:, 2])
        margins[os.path.basename(path)[:-len("_v.txt")]] = phase_margin(voltage[:, 0], loop)
    worst = {}
    for group in arguments.groups.split(",") if arguments.groups else []:
        members = [value for name, value in margins.items() if name.startswith(f"loop_{group}_")]
        if not members:
            raise MeasureError(f"no loop-gain file of group {group!r} in {arguments.folder}")
        worst[group] = min(members)
    for name, value in margins.items():
        print(f"# {name}: {value:.2f} deg")
    for group, value in worst.items():
        print(f"pm_{group}_deg = {value:.3f}")
    print(f"pm_deg = {min(margins.values()):.3f}")


def command_probes(arguments):
    devices = read_listing(arguments.listing)
    probes, residuals = probe_scripts(devices, arguments.unit)
    with open(arguments.probes, "w") as handle:
        handle.write(probes)
    with open(arguments.residuals, "w") as handle:
        handle.write(residuals)


def command_testmode(arguments):
    units = STATES[1:]
    data = read_table(arguments.file, 3 + 2 * len(units))
    time, clock, output, control = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    points = time_points(time)
    control_states(time, clock, control, arguments.vdd)
    inputs = {unit: data[:, 4 + 2 * i] for i, unit in enumerate(units)}
    currents = {unit: data[:, 5 + 2 * i] for i, unit in enumerate(units)}
    conductance = {unit: (arguments.g_input if unit.startswith("U1") else arguments.g_unit) for unit in units}
    errors, bounds = testmode_errors(time, clock, output, inputs, currents, conductance)
    for unit in units:
        print(f"# {unit}: {errors[unit]:.4f} mV, {bounds[unit]:.4f} mV for a G 20% off")
    print(f"err_mv = {max(errors.values()):.5f}")
    print(f"g_bound_mv = {max(bounds.values()):.5f}")
    print(f"points = {points}")


def command_knee(arguments):
    data = read_table(arguments.file, 2)
    vcm = data[:, 2]
    if np.ptp(vcm) > 1e-9:
        raise MeasureError(f"{arguments.file}: vcm is not one value")
    figures = load_knee(data[:, 0], data[:, 1], vcm[0], arguments.swing)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command_wells(arguments):
    instances = cell_instances(arguments.logical, arguments.cell)
    models = bulk_driven_models(arguments.expanded, instances, arguments.supply)
    with open(arguments.script, "w") as handle:
        handle.write(junction_script(models))
    print(f"{arguments.label}_devices = {len(models)}")
    print(f"{arguments.label}_unscaled = {len(other_wells(arguments.expanded, instances, arguments.supply))}")


def command_junction(arguments):
    data = read_table(arguments.file, 4)
    figures = junction_figures(data[:, 1], data[:, 2], data[:, 3:])
    if arguments.fingers:
        data = read_table(arguments.fingers, 4)
        alone = junction_figures(data[:, 1], data[:, 2], data[:, 3:])
        figures.update({name.replace("_db", "_fingers_db"): value for name, value in alone.items()
                        if name.startswith("gain_x") and not name.startswith("gain_x1_")})
    for name, value in figures.items():
        for item in np.atleast_1d(value):
            print(f"{name} = {item:.6g}")


def command_fingers(arguments):
    instances = cell_instances(arguments.logical, arguments.cell)
    script, columns = finger_script(bulk_driven_devices(arguments.expanded, instances, arguments.supply))
    with open(arguments.script, "w") as handle:
        handle.write(script)
    with open(arguments.columns, "w") as handle:
        handle.write(columns)


def command_states(arguments):
    columns = read_columns(arguments.columns)
    units = len(STATES) - 1
    data = read_table(arguments.file, 1 + units + len(columns))
    states = data[:, 1]
    if len(set(states)) != len(states):
        raise MeasureError(f"{arguments.file}: a state appears twice")
    enables = data[:, 2:2 + units]
    net, finger = disabled_well_current(states, enables, data[:, 2 + units:], columns, arguments.vdd)
    print(f"# largest well: {net[3]} of {net[2]} in state {net[1]}")
    print(f"# largest finger: {finger[3]} in state {finger[1]}")
    print(f"state_leak_pa = {net[0] * 1e12:.6g}")
    print(f"finger_leak_pa = {finger[0] * 1e12:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    unit = commands.add_parser("unit")
    unit.add_argument("file")
    unit.add_argument("output")
    unit.add_argument("--amplitude", type=float, default=0.15)
    unit.set_defaults(run=command_unit)

    offset = commands.add_parser("offset")
    offset.add_argument("file")
    offset.set_defaults(run=command_offset)

    thd = commands.add_parser("thd")
    thd.add_argument("file")
    thd.add_argument("--frequency", type=float, default=50.0)
    thd.add_argument("--periods", type=int, default=2)
    thd.set_defaults(run=command_thd)

    chain = commands.add_parser("chain")
    chain.add_argument("file")
    chain.add_argument("settle")
    chain.add_argument("--vdd", type=float, required=True)
    chain.add_argument("--frequency", type=float, default=10.0)
    chain.add_argument("--start", type=float, required=True)
    chain.add_argument("--stop", type=float, required=True)
    chain.set_defaults(run=command_chain)

    track = commands.add_parser("track")
    track.add_argument("files", nargs="+", help="one record for each input level")
    track.add_argument("--levels", required=True, help="differential input of each record, V, with commas")
    track.add_argument("--count", type=int, required=True, help="complete tracks each record must hold")
    track.set_defaults(run=command_track)

    icmr = commands.add_parser("icmr")
    icmr.add_argument("file")
    icmr.add_argument("--vdd", type=float, required=True)
    icmr.add_argument("--bulk", type=int, required=True, help="columns of pin and well currents")
    icmr.add_argument("--vsb", type=int, required=True, help="columns of forward source-well voltage")
    icmr.add_argument("--internal-vsb", type=int, help="last V_SB columns that belong to the internal unit")
    icmr.add_argument("--internal-bulk", type=int, default=2, help="last bulk columns, its well currents")
    icmr.add_argument("--temp", type=float, help="C, for U_T")
    icmr.add_argument("--g-unit", type=float, default=40e-9, help="G of one internal unit, S")
    icmr.add_argument("--ideality", type=float, default=1.9, help="ideality of the source-well junction")
    icmr.set_defaults(run=command_icmr)

    loop = commands.add_parser("loop")
    loop.add_argument("folder")
    loop.add_argument("--count", type=int, required=True)
    loop.add_argument("--groups", help="comma-separated name prefixes, each reported on its own")
    loop.set_defaults(run=command_loop)

    probes = commands.add_parser("probes")
    probes.add_argument("listing")
    probes.add_argument("probes")
    probes.add_argument("residuals")
    probes.add_argument("--unit", nargs=4, action="append", required=True,
                        metavar=("NAME", "INSTANCE", "OUTP", "OUTN"))
    probes.set_defaults(run=command_probes)

    testmode = commands.add_parser("testmode")
    testmode.add_argument("file")
    testmode.add_argument("--vdd", type=float, required=True)
    testmode.add_argument("--g-unit", type=float, required=True)
    testmode.add_argument("--g-input", type=float, required=True)
    testmode.set_defaults(run=command_testmode)

    knee = commands.add_parser("knee")
    knee.add_argument("file")
    knee.add_argument("--swing", type=float, required=True, help="low peak of the node below vcm, V")
    knee.set_defaults(run=command_knee)

    wells = commands.add_parser("wells")
    wells.add_argument("logical", help="listing l of the deck")
    wells.add_argument("expanded", help="listing e of the deck")
    wells.add_argument("script")
    wells.add_argument("--cell", action="append", required=True, help="a subcircuit whose fingers are scaled")
    wells.add_argument("--supply", action="append", required=True, help="a supply net, one per option")
    wells.add_argument("--label", default="junction", help="prefix of the printed device counts")
    wells.set_defaults(run=command_wells)

    junction = commands.add_parser("junction")
    junction.add_argument("file")
    junction.add_argument("--fingers", help="the same record with the cores' fingers scaled alone")
    junction.set_defaults(run=command_junction)

    fingers = commands.add_parser("fingers")
    fingers.add_argument("logical", help="listing l of the deck")
    fingers.add_argument("expanded", help="listing e of the deck")
    fingers.add_argument("script")
    fingers.add_argument("columns")
    fingers.add_argument("--cell", action="append", required=True, help="a subcircuit whose fingers are read")
    fingers.add_argument("--supply", action="append", required=True, help="a supply net, one per option")
    fingers.set_defaults(run=command_fingers)

    states = commands.add_parser("states")
    states.add_argument("file")
    states.add_argument("columns")
    states.add_argument("--vdd", type=float, required=True)
    states.set_defaults(run=command_states)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
