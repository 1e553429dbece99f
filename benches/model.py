#!/usr/bin/env python3
# ==================================================================================================
# model.py   Model bench: block runs, fitted model, transistor cutoff
# ==================================================================================================
"""Model bench and model records of the Leawell filter."""

import argparse
import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import leawell  # noqa: E402
from leawell import ModelError  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
FILTER = os.path.join(ROOT, "cells", "filter.sp")

# ngspice can report a failure in its log and still exit with 0
FAILURE = re.compile(r"error|fatal|timestep too small|aborted|interrupted|no such vector|"
                     r"not available or has zero length|singular matrix|no simulations run",
                     re.IGNORECASE)


# ==================================================================================================
# Decks
# ==================================================================================================

class Session:
    """One corner's run folder, with signoff's header and extracted netlist."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = folder or os.environ.get("SIGNOFF_DIR")
        self.header = header or os.environ.get("SIGNOFF_HEADER")
        self.netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        for name, value in (("SIGNOFF_DIR", self.folder), ("SIGNOFF_HEADER", self.header),
                            ("SIGNOFF_NETLIST", self.netlist)):
            if not value:
                raise ModelError(f"{name} is not set, so the bench has no corner to run")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise ModelError(f"{path}: no such file")
        os.makedirs(self.folder, exist_ok=True)

    def path(self, name):
        return os.path.join(self.folder, name)

    def write(self, template, extra=None):
        """The deck from benches/model with its header, netlist and root filled in."""
        with open(os.path.join(DECKS, template)) as handle:
            text = handle.read()
        values = {"SIGNOFF_HEADER": self.header, "SIGNOFF_NETLIST": self.netlist, "ROOT": ROOT}
        values.update(extra or {})
        for key in sorted(values, key=len, reverse=True):
            text = text.replace("$" + key, values[key])
        if "$" in text.replace("$&", ""):
            raise ModelError(f"{template}: a placeholder is left in the deck")
        deck = self.path(template)
        with open(deck, "w") as handle:
            handle.write(text)
        return deck

    def run(self, template, outputs, extra=None, edits=()):
        """Runs one deck and checks its status, its log and that every output file was written.
        Each edit replaces one line of the deck that must be there."""
        deck = self.write(template, extra)
        if edits:
            with open(deck) as handle:
                text = handle.read()
            for old, new in edits:
                if text.count(old + "\n") != 1:
                    raise ModelError(f"{template}: no single line {old!r} to edit")
                text = text.replace(old + "\n", new + "\n")
            with open(deck, "w") as handle:
                handle.write(text)
        for name in outputs:
            if os.path.exists(self.path(name)):
                os.remove(self.path(name))
        log = self.path(template[:-3] + ".log")
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
        with open(log) as handle:
            failures = [line.strip() for line in handle if FAILURE.search(line)]
        if status != 0:
            raise ModelError(f"{template}: ngspice exited with status {status}, see {log}")
        if failures:
            raise ModelError(f"{template}: {failures[0]!r} in {log}")
        for name in outputs:
            if not os.path.isfile(self.path(name)):
                raise ModelError(f"{template}: wrote no {name}")


def capacitor_deck(capacitors):
    """Lines and current vectors of the capacitor deck, one instance for each distinct size."""
    sizes = list(dict.fromkeys((w, l) for _, _, _, w, l in capacitors))
    lines, currents = [], []
    for i, (w, l) in enumerate(sizes, 1):
        lines.append(f"vcap{i} cap{i} 0 dc 0 ac 1")
        lines.append(f"xcap{i} cap{i} 0 cap_cmim w={w} l={l}")
        currents.append(f"real(i(vcap{i})) imag(i(vcap{i}))")
    return sizes, {"CAPACITORS": "\n".join(lines), "CURRENTS": " ".join(currents)}


# ==================================================================================================
# Model from the block runs
# ==================================================================================================

def build_model(session):
    """Filter model with every parameter taken from this corner's block runs."""
    session.run("unit_dc.sp", ["transfer.txt", "output.txt"])
    unit, input_unit = leawell.units_from_sweeps(session.path("transfer.txt"), session.path("output.txt"))

    session.run("unit_ac.sp", ["admittance.txt", "buffer.txt"])
    cmfb, buffer_path = leawell.apply_admittances(unit, input_unit, session.path("admittance.txt"))
    frequency = leawell.read_admittances(session.path("admittance.txt"))[0]
    buffer = leawell.buffer_from_sweep(session.path("buffer.txt"))
    buffer.input_conductance = buffer_path.real
    buffer.input_capacitance = buffer_path.imag / (2 * math.pi * frequency)

    session.run("unit_noise.sp", ["noise_unit.txt", "noise_input.txt", "noise_buffer.txt"])
    unit.noise_frequency, unit.noise_density = leawell.read_noise(session.path("noise_unit.txt"))
    input_unit.noise_frequency, input_unit.noise_density = leawell.read_noise(session.path("noise_input.txt"))
    # the differential input noise of two buffers, so one buffer has half its power
    buffer.noise_frequency, both = leawell.read_noise(session.path("noise_buffer.txt"))
    buffer.noise_density = both / 2

    capacitors = leawell.filter_capacitors(FILTER)
    sizes, extra = capacitor_deck(capacitors)
    session.run("capacitors.sp", ["capacitors.txt"], extra)
    values = leawell.read_capacitances(session.path("capacitors.txt"), sizes)
    nodes = leawell.nodes_from_capacitors(capacitors, values)

    return leawell.Filter(unit=unit, input_unit=input_unit, nodes=nodes, buffer=buffer,
                          cmfb_capacitance=cmfb.imag / (2 * math.pi * frequency),
                          cmfb_conductance=cmfb.real)


def transistor_response(session):
    """Frequency and gain in dB of the whole filter's ac run."""
    session.run("filter_ac.sp", ["filter.txt"])
    table = leawell.read_table(session.path("filter.txt"), 2, rows=40)
    magnitude = abs(table[:, 1] + 1j * table[:, 2])
    if not magnitude.min() > 0:
        raise ModelError("the filter's response reaches zero")
    return table[:, 0], 20 * leawell.np.log10(magnitude)


def describe(model):
    """Comment lines with the fitted parameters, for the bench's log."""
    unit, input_unit, buffer = model.unit, model.input_unit, model.buffer
    lines = [
        f"unit        G {unit.conductance * 1e9:8.3f} nS   g_out {unit.output_conductance * 1e9:7.4f} nS   "
        f"g_ii {unit.input_conductance * 1e9:7.4f} nS   "
        f"C_ii {unit.input_capacitance * 1e15:7.1f} fF   C_oo {unit.output_capacitance * 1e15:6.1f} fF   "
        f"C_io {unit.reverse_capacitance * 1e15:6.1f} fF   C_oi {unit.forward_capacitance * 1e15:6.1f} fF",
        f"input unit  G {input_unit.conductance * 1e9:8.3f} nS   g_out {input_unit.output_conductance * 1e9:7.4f} nS   "
        f"C_oo {input_unit.output_capacitance * 1e15:6.1f} fF   C_oi {input_unit.forward_capacitance * 1e15:6.1f} fF",
        f"cmfb        C_in {model.cmfb_capacitance * 1e15:7.1f} fF   g_in {model.cmfb_conductance * 1e9:7.4f} nS "
        "across each node",
        f"buffer      gain {buffer.gain:.5f}   pole {buffer.pole_hz:9.1f} Hz   "
        f"C_in {buffer.input_capacitance * 1e15:6.1f} fF   g_in {buffer.input_conductance * 1e9:7.4f} nS a side",
    ]
    for name, node in zip(leawell.NODES, model.nodes):
        lines.append(f"{name}          floating {node.floating * 1e12:7.3f} pF   grounded {node.grounded * 1e12:6.3f} pF   "
                     f"differential {node.differential * 1e12:7.3f} pF")
    return ["# " + line for line in lines]


# ==================================================================================================
# Commands
# ==================================================================================================

def command_bench(arguments):
    session = Session()
    model = build_model(session)
    frequency, level = transistor_response(session)
    transistor_cutoff, transistor_gain = leawell.measured_cutoff(frequency, level)

    cutoff = leawell.cutoff_hz(model)
    gain = leawell.gain_db(model)
    noise = leawell.noise_uvrms(model)
    for value, name in ((cutoff, "cutoff"), (gain, "gain"), (noise, "noise")):
        if not math.isfinite(value):
            raise ModelError(f"the model's {name} is not finite")

    for line in describe(model):
        print(line)
    print(f"# transistors: cutoff {transistor_cutoff:.3f} Hz, gain at 10 Hz {transistor_gain:.4f} dB")
    print(f"cutoff_err_pct = {100 * abs(cutoff - transistor_cutoff) / transistor_cutoff:.4f}")
    print(f"cutoff_hz = {cutoff:.3f}")
    print(f"gain_db = {gain:.4f}")
    print(f"vn_uvrms = {noise:.3f}")


def record_header(handle, title):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    handle.write(f"# {title}, from the model\n")
    handle.write(f"# model bench at corner {corner}, block runs in {os.environ.get('SIGNOFF_DIR', '')}, "
                 "extracted gm_core, schematic elsewhere\n")


def fit_for(amplitude):
    """Span and degree of the transfer fit for a sine of the given peak at the input.

    The nodes swing up to about 1.2 times the input, and a fit over the whole grid leaves a
    residual near 2 pA, which alone reads about -60 dB at 100 mVpp. Each amplitude therefore gets
    a fit over twice its peak, of a degree that the points in that span carry.
    """
    span = min(0.4, max(0.1, 2 * amplitude))
    return span, 5 if span <= 0.12 else 9 if span <= 0.24 else 13


def command_thd(arguments):
    session = Session()
    model = build_model(session)
    session.run("unit_grid.sp", ["grid.txt"])
    grid = session.path("grid.txt")
    os.makedirs(arguments.out, exist_ok=True)

    cases = [("amplitude", amplitude, 50.0) for amplitude in arguments.amplitudes]
    cases += [("frequency", 300.0, frequency) for frequency in arguments.frequencies]
    rows = []
    for sweep, amplitude_mvpp, frequency in cases:
        peak = amplitude_mvpp / 2000
        span, degree = fit_for(peak)
        leawell.transfers_from_grid(grid, model.unit, model.input_unit, degree, span)
        residual = max(model.unit.transfer_residual, model.input_unit.transfer_residual)
        rows.append((sweep, amplitude_mvpp, frequency, span, degree, residual,
                     leawell.thd_db(model, peak, frequency)))

    path = os.path.join(arguments.out, "thd.csv")
    with open(path, "w") as handle:
        record_header(handle, "THD of the filter against amplitude and frequency")
        handle.write("# f(v_in, v_out) of each unit fitted to the grid over +-fit_span_v, worst residual of both kinds\n")
        handle.write("# differential state equations only: linear capacitances and buffers, no common-mode loop\n")
        handle.write("sweep,amplitude_mvpp,frequency_hz,fit_span_v,fit_degree,fit_residual_pa,thd_db\n")
        for sweep, amplitude, frequency, span, degree, residual, thd in rows:
            handle.write(f"{sweep},{amplitude:.1f},{frequency:.1f},{span:.3f},{degree},{residual * 1e12:.3f},{thd:.3f}\n")
    for sweep, amplitude, frequency, *_, thd in rows:
        print(f"# {sweep}: {amplitude:.0f} mVpp at {frequency:.0f} Hz, THD {thd:.2f} dB")
    print(f"thd_db = {next(row[-1] for row in rows if row[1] == 300.0 and row[2] == 50.0):.3f}")


def read_raw(path):
    """Vectors of an ASCII rawfile with one real plot, by name."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split("\t")[2] for i in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ModelError(f"{path}: not an ASCII rawfile")
    tokens = " ".join(lines[values:]).split()
    if len(tokens) != points * (count + 1):
        raise ModelError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    try:
        table = leawell.np.array([float(token) for token in tokens]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ModelError(f"{path}: not a number among the values")
    if not leawell.np.all(leawell.np.isfinite(table)):
        raise ModelError(f"{path}: non-finite values")
    return dict(zip(names, table.T))


# Device classes by instance name inside each block, as cells/ names them
UNIT_CLASSES = [
    ("input pair", r"xcore\."), ("tails", r"xte?[12]\."), ("level shift", r"x(ls[12]|lk|lke|lu)\."),
    ("loads", r"xl[pn]\."), ("load leg", r"xl(t|te|d)\."), ("steering", r"x(sm|se|sd|cp|cn)\."),
    ("fold sinks", r"xf[pn][12]\."), ("cascodes", r"xk[pn]\."), ("output sources", r"xo(p|n|pe|ne)\."),
    ("cascode leg", r"xk(t|te|d)\."), ("fold leg", r"xf(t|te|r)\."), ("park switches", r"x(pk[12]|pg|pf[12])\."),
]
BUFFER_CLASSES = [
    ("input pair", r"xcore\.xm[12]\."), ("mirror", r"xcore\.xm[34]\."), ("tail", r"xcore\.xm5[ab]?\."),
    ("second stage", r"xcore\.xm(6|7[a-e]?)\."), ("nulling resistor", r"xcore\.xrz\."),
]


def device_classes(vectors, unit, classes):
    """Power density of each device class of one instance, and of everything else in the deck."""
    prefix = "onoise_n." + unit + "."
    totals, shared = {}, 0.0
    devices = [name for name in vectors if re.fullmatch(r"onoise_n\.\S+\.(nsg13_lv_[pn]mos|nr1)", name)]
    if not devices:
        raise ModelError(f"no device spectra under {unit}")
    for name in devices:
        power = vectors[name] ** 2
        if not name.startswith(prefix):
            shared = shared + power
            continue
        local = name[len(prefix):]
        label = next((label for label, pattern in classes if re.match(pattern, local)), None)
        if label is None:
            raise ModelError(f"{name} belongs to no device class")
        totals[label] = totals.get(label, 0.0) + power
    return totals, shared


def command_noise(arguments):
    session = Session()
    model = build_model(session)
    os.makedirs(arguments.out, exist_ok=True)
    parts = leawell.noise_contributions(model)
    total = math.sqrt(sum(parts.values()))
    path = os.path.join(arguments.out, "noise.csv")
    with open(path, "w") as handle:
        record_header(handle, "Input-referred noise from 1 Hz to 250 Hz by block")
        handle.write("block,uvrms,share_pct\n")
        for name, power in parts.items():
            handle.write(f"{name},{1e6 * math.sqrt(power):.3f},{100 * power / total ** 2:.2f}\n")
        handle.write(f"total,{1e6 * total:.3f},100.00\n")
    for name, power in parts.items():
        print(f"# {name}: {1e6 * math.sqrt(power):.2f} uVrms")

    # device classes, from the per-device spectra of the same unit deck
    session.run("unit_noise.sp", ["noise_unit.raw", "noise_input.raw", "noise_buffer.raw"], edits=[
        ("noise v(nuq,nur) vd dec 20 1 1k", "noise v(nuq,nur) vd dec 20 1 1k 1"),
        ("noise v(niq,nir) vd dec 20 1 1k", "noise v(niq,nir) vd dec 20 1 1k 1"),
        ("noise v(fsp,fsn) vb dec 20 1 1k", "noise v(fsp,fsn) vb dec 20 1 1k 1"),
        ("wrdata noise_unit.txt onoise_spectrum", "set filetype=ascii\nwrite noise_unit.raw"),
        ("wrdata noise_input.txt onoise_spectrum", "write noise_input.raw"),
        ("wrdata noise_buffer.txt inoise_spectrum", "write noise_buffer.raw")])
    rows = []
    for kind, raw, instance, classes in (("unit", "noise_unit.raw", "xua", UNIT_CLASSES),
                                         ("input", "noise_input.raw", "xia", UNIT_CLASSES),
                                         ("buffer", "noise_buffer.raw", "xbufp", BUFFER_CLASSES)):
        vectors = read_raw(session.path(raw))
        frequency = vectors["frequency"]
        scale = 1.0
        if kind == "buffer":
            # per-device output densities referred to the differential input, then to one buffer
            gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
            scale = 1 / gain ** 2
        classes_found, shared = device_classes(vectors, instance, classes)
        label = {"unit": "internal units", "input": "input units", "buffer": "buffers"}[kind]
        for name, density in classes_found.items():
            rows.append((label, name, leawell.kind_noise(model, kind, frequency, density * scale)))
        if kind != "buffer":
            rest = leawell.kind_noise(model, kind, frequency, shared)
            rows.append((label, "bias block and the rest of the deck", rest))
    with open(os.path.join(arguments.out, "noise_classes.csv"), "w") as handle:
        record_header(handle, "Input-referred noise from 1 Hz to 250 Hz by device class")
        handle.write("# the bias block share reaches every unit of the filter alike, so it is an upper bound\n")
        handle.write("blocks,device_class,uvrms,share_pct\n")
        for blocks, name, power in rows:
            handle.write(f"{blocks},{name},{1e6 * math.sqrt(power):.3f},{100 * power / total ** 2:.2f}\n")
    for blocks, name, power in rows:
        print(f"# {blocks}, {name}: {1e6 * math.sqrt(power):.2f} uVrms")
    print(f"vn_uvrms = {1e6 * total:.3f}")


def signed_weights(model):
    """Input-referred weight of a unit's input offset at DC, with its sign."""
    index = {name: i for i, name in enumerate(leawell.NODES[:len(model.nodes)])}
    signal = leawell.node_response(model, 0.0)[-1, 0].real
    injection = leawell.injection_response(model, 0.0)[:, 0].real
    return {name: model.kind(kind).conductance * injection[index[target]] / signal
            for name, _, _, target, kind in model.ladder}, 1 / signal


def command_offset(arguments):
    session = Session()
    model = build_model(session)
    session.run("unit_offset.sp", ["offsets.txt"])
    table = leawell.read_table(session.path("offsets.txt"), 12, rows=1)[0, 1:]
    internal = table[:8] / model.unit.conductance
    folded = table[8:10] / model.input_unit.conductance
    buffers = table[10:12]
    weights, buffer_weight = signed_weights(model)
    offsets = dict(zip(["U1a", "U1b"], folded))
    offsets.update(zip(["U2", "U3", "U4", "U5", "U6", "U7", "U8", "U9"], internal))
    filter_offset = sum(weights[name] * offsets[name] for name in offsets)
    filter_offset += buffer_weight * (buffers[0] - buffers[1])

    seed = os.environ.get("SIGNOFF_SEED") or "nominal"
    folder = os.path.join(arguments.out, "offset")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"seed_{seed}.txt"), "w") as handle:
        record_header(handle, f"Unit, buffer and filter offsets of mismatch seed {seed}")
        for name in offsets:
            handle.write(f"{name} {1e3 * offsets[name]:.5f} {weights[name]:.5f}\n")
        handle.write(f"bufferP {1e3 * buffers[0]:.5f} {buffer_weight:.5f}\n")
        handle.write(f"bufferN {1e3 * buffers[1]:.5f} {-buffer_weight:.5f}\n")
        handle.write(f"filter {1e3 * filter_offset:.5f} 1\n")
    print(f"vos_mv = {1e3 * filter_offset:.5f}")


def command_offset_summary(arguments):
    folder = os.path.join(arguments.out, "offset")
    paths = sorted(glob.glob(os.path.join(folder, "seed_[0-9]*.txt")))
    if len(paths) < arguments.samples:
        raise ModelError(f"{len(paths)} mismatch samples in {folder}, {arguments.samples} expected")
    groups = {"internal unit": [], "input unit": [], "buffer": [], "filter": []}
    weights = {}
    for path in paths:
        with open(path) as handle:
            for line in handle:
                if line.startswith("#"):
                    continue
                fields = line.split()
                if len(fields) != 3:
                    raise ModelError(f"{path}: garbled line {line.strip()!r}")
                try:
                    name, value, weight = fields[0], float(fields[1]), float(fields[2])
                except ValueError:
                    raise ModelError(f"{path}: not a number in {line.strip()!r}")
                if not math.isfinite(value):
                    raise ModelError(f"{path}: {name} is not finite")
                group = ("filter" if name == "filter" else "buffer" if name.startswith("buffer")
                         else "input unit" if name.startswith("U1") else "internal unit")
                groups[group].append(value)
                weights[name] = weight
    for name, values in groups.items():
        if len(values) < 2:
            raise ModelError(f"{folder}: {len(values)} {name} offsets, too few for a sigma")
    sigma = {name: float(leawell.np.std(values, ddof=1)) for name, values in groups.items()}
    model_sigma = math.sqrt(sum((weight * sigma["buffer" if name.startswith("buffer") else
                                                 "input unit" if name.startswith("U1") else "internal unit"]) ** 2
                                for name, weight in weights.items() if name != "filter"))
    path = os.path.join(arguments.out, "offset.csv")
    with open(path, "w") as handle:
        handle.write(f"# Offset distribution from the model, {len(paths)} fixed-seed mismatch samples at tt\n")
        handle.write("# unit and buffer offsets from the unit offset deck of each sample, extracted gm_core\n")
        handle.write("group,samples,mean_mv,sigma_mv\n")
        for name, values in groups.items():
            handle.write(f"{name},{len(values)},{float(leawell.np.mean(values)):.4f},{sigma[name]:.4f}\n")
        handle.write(f"filter from the unit sigmas and weights,,,{model_sigma:.4f}\n")
        handle.write("# filter offset of each sample, mV\n")
        for value in groups["filter"]:
            handle.write(f"# {value:.4f}\n")
    with open(path) as handle:
        print(handle.read(), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench")
    bench.set_defaults(run=command_bench)

    thd = commands.add_parser("thd")
    thd.add_argument("--out", required=True)
    thd.add_argument("--amplitudes", type=float, nargs="+",
                     default=[50, 100, 150, 200, 300, 400, 500, 600], help="mVpp, differential, at 50 Hz")
    thd.add_argument("--frequencies", type=float, nargs="+",
                     default=[10, 20, 50, 100, 150, 200], help="Hz, at 300 mVpp")
    thd.set_defaults(run=command_thd)

    noise = commands.add_parser("noise")
    noise.add_argument("--out", required=True)
    noise.set_defaults(run=command_noise)

    offset = commands.add_parser("offset")
    offset.add_argument("--out", required=True)
    offset.set_defaults(run=command_offset)

    summary = commands.add_parser("offset-summary")
    summary.add_argument("--out", required=True)
    summary.add_argument("--samples", type=int, required=True)
    summary.set_defaults(run=command_offset_summary)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except ModelError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
