#!/usr/bin/env python3
# ==================================================================================================
# test_model.py   Known-answer tests of the filter model and its readers
# ==================================================================================================

import contextlib
import io
import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import leawell  # noqa: E402
import model as bench  # noqa: E402
from test_measure import close, write  # noqa: E402


def fails(function, *arguments, says=""):
    try:
        function(*arguments)
    except leawell.ModelError as error:
        assert says in str(error), f"{error!r} does not say {says!r}"
        return
    raise AssertionError(f"{function.__name__} accepted a bad input")


# ---- small filters -------------------------------------------------------------------------------

def single_pole(conductance=40e-9, capacitance=25e-12, sign=-1):
    """One node: an input unit drives it and a termination unit loads it."""
    return leawell.Filter(
        unit=leawell.Unit(conductance=conductance, output_conductance=0.0),
        input_unit=leawell.Unit(conductance=conductance, output_conductance=0.0),
        nodes=[leawell.Node(floating=capacitance)],
        ladder=[("U1", "in", +1, "X1", "input"), ("U2", "X1", sign, "X1", "unit")])


def butterworth(conductance=40e-9, capacitance=10e-12, feedback=-1):
    """Two gm-C integrators, C1 = C and C2 = 2C, with the first damped by its own unit."""
    return leawell.Filter(
        unit=leawell.Unit(conductance=conductance, output_conductance=0.0),
        input_unit=leawell.Unit(conductance=conductance, output_conductance=0.0),
        nodes=[leawell.Node(floating=capacitance), leawell.Node(floating=2 * capacitance)],
        ladder=[("U1", "in", +1, "X1", "input"), ("U2", "X1", -1, "X1", "unit"),
                ("U3", "X2", feedback, "X1", "unit"), ("U4", "X1", +1, "X2", "unit")])


# power ratio of exactly 3 dB, and where a Butterworth response reaches it
HALF = 10 ** 0.3
BUTTERWORTH = (HALF - 1) ** 0.25


def dc_gain(model):
    return leawell.node_response(model, 0.0)[-1, 0]


# ---- single pole ---------------------------------------------------------------------------------

def test_single_pole_cutoff():
    model = single_pole()
    pole = 40e-9 / (2 * math.pi * 25e-12)
    # exactly 3 dB below the gain at 10 Hz, which lies slightly below the DC gain
    expected = pole * math.sqrt(HALF * (1 + (10 / pole) ** 2) - 1)
    close(leawell.cutoff_hz(model), expected, 1e-3)
    half = pole / 2
    close(leawell.cutoff_hz(single_pole(capacitance=50e-12)), half * math.sqrt(HALF * (1 + (10 / half) ** 2) - 1), 1e-3)
    close(leawell.gain_db(model), -10 * math.log10(1 + (10 / pole) ** 2), 1e-6)


def test_single_pole_matrices_and_sign():
    capacitance, admittance, drive = leawell.state_matrices(single_pole())
    close(capacitance[0, 0], 25e-12, 1e-18)
    close(admittance[0, 0], 40e-9, 1e-15)
    close(drive[0], 40e-9, 1e-15)
    close(dc_gain(single_pole()).real, 1.0, 1e-9)
    # a termination wired without its crossing is positive feedback and inverts the DC gain
    close(dc_gain(single_pole(sign=+1)).real, -1.0, 1e-9)
    phase = math.degrees(np.angle(leawell.node_response(single_pole(), 40e-9 / (2 * math.pi * 25e-12))[0, 0]))
    close(phase, -45.0, 1e-6)


def test_input_conductance_loads_the_node():
    # U2 takes its input from its own node, so its input conductance adds to the node's loss
    model = single_pole()
    model.unit.input_conductance = 10e-9
    close(dc_gain(model).real, 40 / 50, 1e-9)
    model.cmfb_conductance = 10e-9
    close(dc_gain(model).real, 40 / 60, 1e-9)
    # a buffer's conductance on each side counts half across the node
    model.buffer.input_conductance = 20e-9
    close(dc_gain(model).real, 40 / 70, 1e-9)
    # the large-signal model keeps the same losses
    close(harmonic_gain(model), 40 / 70, 1e-3)


def harmonic_gain(model, amplitude=1e-3, frequency=1.0):
    record = leawell.transient(model, amplitude, frequency, periods=3, steps=400)
    return leawell.harmonics(record, 1)[0] / amplitude


def test_grounded_capacitance_counts_half_a_side():
    node = leawell.Node(floating=10e-12, grounded=2 * 4e-12)
    close(node.differential, 12e-12, 1e-18)


# ---- second-order Butterworth --------------------------------------------------------------------

def test_butterworth_cutoff_and_flatness():
    model = butterworth()
    natural = 40e-9 / (2 * math.pi * 10e-12 * math.sqrt(2))
    close(leawell.cutoff_hz(model), BUTTERWORTH * natural, 1e-4 * natural)
    close(dc_gain(model).real, 1.0, 1e-9)
    grid = np.geomspace(1, 10 * natural, 400)
    level = np.abs(leawell.response(model, grid))
    assert level.max() <= 1 + 1e-9, f"peaking of {20 * math.log10(level.max()):.4f} dB"
    close(20 * math.log10(abs(leawell.response(model, natural)[0])), -3.0103, 1e-3)
    # Q = 0.707: the phase at the natural frequency is -90 degrees and the slope -40 dB/decade
    close(math.degrees(np.angle(leawell.response(model, natural)[0])), -90.0, 1e-6)
    far = 20 * math.log10(abs(leawell.response(model, 100 * natural)[0] / leawell.response(model, 10 * natural)[0]))
    close(far, -40.0, 0.01)


def test_butterworth_catches_factor_and_sign():
    natural = 40e-9 / (2 * math.pi * 10e-12 * math.sqrt(2))
    close(leawell.cutoff_hz(butterworth(capacitance=20e-12)), BUTTERWORTH * natural / 2, 1e-4 * natural)
    close(leawell.cutoff_hz(butterworth(conductance=80e-9)), BUTTERWORTH * natural * 2, 1e-4 * natural)
    close(dc_gain(butterworth(feedback=+1)).real, -1.0, 1e-9)


# ---- noise and offset ----------------------------------------------------------------------------

def white(level):
    return np.array([0.1, 1e4]), np.array([level, level])


def test_noise_of_one_node():
    model = single_pole()
    model.unit.noise_frequency, model.unit.noise_density = white(4e-26)
    model.input_unit.noise_frequency, model.input_unit.noise_density = white(1e-26)
    # a current injected where the input unit drives is referred to the input by 1/G_in
    expected = math.sqrt((4e-26 + 1e-26) * 249) / 40e-9
    close(leawell.noise_uvrms(model) * 1e-6, expected, 1e-3 * expected)
    parts = leawell.noise_contributions(model)
    close(parts["U2"] / parts["U1"], 4.0, 1e-6)
    # the two buffers' noise after the pole is referred back through 1 + (f/fc)^2
    model.buffer.noise_frequency, model.buffer.noise_density = white(1e-14)
    pole = 40e-9 / (2 * math.pi * 25e-12)
    expected = 2 * 1e-14 * (249 + (250 ** 3 - 1) / (3 * pole ** 2))
    close(leawell.noise_contributions(model)["buffers"], expected, 1e-3 * expected)


def test_noise_density_must_span_band():
    model = single_pole()
    model.unit.noise_frequency, model.unit.noise_density = np.array([1.0, 200.0]), np.array([1e-26, 1e-26])
    model.input_unit.noise_frequency, model.input_unit.noise_density = white(1e-26)
    fails(leawell.noise_uvrms, model, says="does not span")


def test_offset_weights():
    model = butterworth()
    model.unit.offset_sigma, model.input_unit.offset_sigma = 2e-3, 1e-3
    model.buffer.offset_sigma = 0.5e-3
    weights = leawell.offset_weights(model)
    # at DC the second integrator holds X1 at zero, so a current at either node reaches the
    # output as i/G and every unit weighs one
    for name in ("U1", "U2", "U3", "U4", "buffer P", "buffer N"):
        close(weights[name], 1.0, 1e-9)
    close(leawell.offset_sigma(model), math.sqrt(1e-3 ** 2 + 3 * 2e-3 ** 2 + 2 * 0.5e-3 ** 2), 1e-9)
    # with the input unit at twice the G, the others weigh a half against the input
    model.input_unit.conductance = 80e-9
    weights = leawell.offset_weights(model)
    close(weights["U1"], 1.0, 1e-9)
    close(weights["U3"], 0.5, 1e-9)


# ---- distortion ----------------------------------------------------------------------------------

def test_thd_of_a_cubic_input_unit():
    # far below the pole the node follows f(vin)/G, so only the input unit's cubic term shows
    g, a, amplitude = 40e-9, 2.0, 0.15
    model = single_pole()
    model.input_unit.transfer = (((1, 0), g), ((3, 0), -g * a))
    expected = 20 * math.log10((a * amplitude ** 2 / 4) / (1 - 3 * a * amplitude ** 2 / 4))
    close(leawell.thd_db(model, amplitude, 10.0, periods=3, steps=400), expected, 0.1)
    model.input_unit.transfer = (((1, 0), g), ((3, 0), -2 * g * a))
    doubled = leawell.thd_db(model, amplitude, 10.0, periods=3, steps=400)
    assert 5.5 < doubled - expected < 6.6
    model.input_unit.transfer = ()
    assert leawell.thd_db(model, amplitude, 10.0, periods=3, steps=400) < -100


def test_thd_reads_the_output_voltage():
    # U2's input is X1 crossed, so v_out^3 and v_in^2 v_out both act as -c X1^3 and add, while
    # the same terms with input and output swapped would cancel
    g, c, amplitude = 40e-9, 20e-9, 0.1
    model = single_pole()
    model.unit.transfer = (((1, 0), g), ((0, 3), -c))
    single = leawell.thd_db(model, amplitude, 5.0, periods=3, steps=400)
    close(single, 20 * math.log10(c / g * amplitude ** 2 / 4), 0.3)
    model.unit.transfer = (((1, 0), g), ((0, 3), -c), ((2, 1), -c))
    close(leawell.thd_db(model, amplitude, 5.0, periods=3, steps=400) - single, 6.02, 0.3)
    model.unit.transfer = (((1, 0), g), ((0, 3), -c), ((1, 2), -c))
    assert leawell.thd_db(model, amplitude, 5.0, periods=3, steps=400) < single - 30


def test_transfer_fit_known_answer():
    voltage, output = np.meshgrid(np.linspace(-0.4, 0.4, 41), np.linspace(-0.4, 0.4, 33))
    voltage, output = voltage.ravel(), output.ravel()
    current = 35e-9 * voltage - 1e-9 * output - 20e-9 * voltage ** 3 + 5e-9 * voltage ** 2 * output
    terms, residual = leawell.fit_transfer(voltage, output, current)
    assert residual < 1e-15
    fitted = dict(terms)
    close(fitted[(1, 0)], 35e-9, 1e-14)
    close(fitted[(0, 1)], -1e-9, 1e-14)
    close(fitted[(2, 1)], 5e-9, 1e-13)
    fails(leawell.fit_transfer, voltage[:50], output[:50], current[:50], says="too few")


# ---- cutoff of a simulated curve -----------------------------------------------------------------

def test_measured_cutoff_known_answer():
    frequency = np.geomspace(1, 1e4, 161)
    level = 0.4 - 10 * np.log10(1 + (frequency / 250.0) ** 8)
    cutoff, reference = leawell.measured_cutoff(frequency, level)
    close(reference, 0.4, 1e-6)
    close(cutoff, 250.0, 2.0)
    fails(leawell.measured_cutoff, frequency, np.full_like(frequency, 0.4), says="never falls")
    fails(leawell.measured_cutoff, frequency[50:], level[50:], says="does not hold")


# ---- block results -------------------------------------------------------------------------------

def test_unit_sweeps_known_answer():
    swing = np.linspace(-0.3, 0.3, 121)
    vout = np.linspace(-0.02, 0.02, 21)
    g, go, gi, goi = 38e-9, 1e-9, 42e-9, 0.3e-9
    # the termination reads -f(-v) + g_out v with f(v) = G (v - 0.5 v^3)
    termination = g * (swing - 0.5 * swing ** 3) + go * swing
    with tempfile.TemporaryDirectory() as folder:
        transfer = write(folder, "transfer.txt", zip(swing, termination, swing, gi * swing))
        output = write(folder, "output.txt", zip(vout, go * vout, vout, goi * vout))
        unit, input_unit = leawell.units_from_sweeps(transfer, output)
        close(unit.conductance, g, 1e-12)
        close(unit.output_conductance, go, 1e-15)
        close(input_unit.conductance, gi, 1e-12)
        close(input_unit.output_conductance, goi, 1e-15)
        # small signals without a fitted transfer
        close(unit.current(0.2, 0.1), g * 0.2 - go * 0.1, 1e-12)
        # a sweep read with the wrong sign gives a negative G, which fails
        inverted = write(folder, "inverted.txt", zip(swing, -termination, swing, gi * swing))
        fails(leawell.units_from_sweeps, inverted, output, says="not positive")
        lossy = write(folder, "lossy.txt", zip(vout, -go * vout, vout, goi * vout))
        fails(leawell.units_from_sweeps, transfer, lossy, says="not positive")


def test_filter_capacitors_from_cell():
    capacitors = leawell.filter_capacitors(os.path.join(ROOT, "cells", "filter.sp"))
    names = [name for name, *_ in capacitors]
    assert "xc1a" in names and "xg4n" in names and "xp2p" in names
    values = {(w, l): 1e-15 * float(w[:-1]) * float(l[:-1]) for *_, w, l in capacitors}
    nodes = leawell.nodes_from_capacitors(capacitors, values)
    # C1 halves are 60.3 um squares, a side of X1 has 57.7 um and 9.8 um squares to VSS
    close(nodes[0].floating, 2 * 60.3 ** 2 * 1e-15, 1e-18)
    close(nodes[0].grounded, 2 * (57.7 ** 2 + 9.8 ** 2) * 1e-15, 1e-18)
    close(nodes[1].floating, nodes[2].floating, 1e-18)


def test_capacitors_need_a_floating_pair():
    capacitors = [("xg1p", "x1p", "vss", "10u", "10u")]
    fails(leawell.nodes_from_capacitors, capacitors, {("10u", "10u"): 1e-13}, says="no floating")
    capacitors = [("xq", "x1p", "x2n", "10u", "10u")]
    fails(leawell.nodes_from_capacitors, capacitors, {("10u", "10u"): 1e-13}, says="does not know")


def test_bad_block_results():
    fails(leawell.read_table, os.path.join(CASES, "absent.txt"), 2, says="no such file")
    fails(leawell.read_table, os.path.join(CASES, "transfer_truncated.txt"), 2, 21, says="rows")
    fails(leawell.read_table, os.path.join(CASES, "transfer_nan.txt"), 2, says="non-finite")
    fails(leawell.read_table, os.path.join(CASES, "noise_garbled.txt"), 1, says="not a number")
    fails(leawell.read_table, os.path.join(CASES, "noise_short_line.txt"), 1, says="columns")
    fails(leawell.read_admittances, os.path.join(CASES, "admittance_two_rows.txt"), says="one expected")
    fails(leawell.read_noise, os.path.join(CASES, "noise_garbled.txt"), says="not a number")


def test_admittances_must_be_capacitive():
    values = [1e-11, 2.6e-9, -3.8e-8, 2.5e-11, 5e-13, 2.6e-11, 1e-9, 1e-10,
              -4.2e-8, 6e-11, 3e-10, 1.4e-11, 8e-12, 9.8e-11, 5e-11, 3.2e-11]
    with tempfile.TemporaryDirectory() as folder:
        row = [value for pair in zip([250.0] * 16, values) for value in pair]
        good = write(folder, "good.txt", [row])
        unit, input_unit = leawell.Unit(38e-9, 1e-9), leawell.Unit(42e-9, 0.3e-9)
        cmfb, buffer = leawell.apply_admittances(unit, input_unit, good)
        close(unit.input_capacitance, 2.6e-9 / (2 * math.pi * 250), 1e-18)
        close(cmfb.imag / (2 * math.pi * 250), 9.8e-11 / (2 * math.pi * 250), 1e-18)
        close(unit.input_conductance, 1e-11, 1e-15)
        close(buffer.real, 5e-11, 1e-15)
        row[3] = -row[3]
        bad = write(folder, "bad.txt", [row])
        fails(leawell.apply_admittances, unit, input_unit, bad, says="not capacitive")


def test_buffer_pole_known_answer():
    frequency = np.geomspace(1, 1e6, 121)
    value = 0.999 / (1 + 1j * frequency / 2e4)
    with tempfile.TemporaryDirectory() as folder:
        path = write(folder, "buffer.txt", zip(frequency, value.real, frequency, value.imag))
        buffer = leawell.buffer_from_sweep(path)
        close(buffer.gain, 0.999, 1e-6)
        close(buffer.pole_hz, 2e4, 400)
        path = write(folder, "dead.txt", zip(frequency, 0.01 * value.real, frequency, 0.01 * value.imag))
        fails(leawell.buffer_from_sweep, path, says="not near one")


# ---- bench runner --------------------------------------------------------------------------------

def test_failed_simulation_stops_the_bench():
    with tempfile.TemporaryDirectory() as folder:
        header, netlist = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
        for path in (header, netlist):
            with open(path, "w") as handle:
                handle.write("* empty\n")
        session = bench.Session(os.path.join(folder, "run"), header, netlist)
        os.makedirs(os.path.join(folder, "decks"))
        good = "* good\n.include $SIGNOFF_HEADER\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
        broken = good.replace("r1 a 0 1k", "r1 a 0 nosuchmodel w=1u")
        silent = good.replace("wrdata out.txt v(a)", "print v(b)")
        original = bench.DECKS
        bench.DECKS = os.path.join(folder, "decks")
        try:
            for name, text in (("good.sp", good), ("broken.sp", broken), ("silent.sp", silent)):
                with open(os.path.join(bench.DECKS, name), "w") as handle:
                    handle.write(text)
            session.run("good.sp", ["out.txt"])
            fails(session.run, "broken.sp", ["out.txt"])
            fails(session.run, "silent.sp", ["out.txt"])
            fails(session.run, "good.sp", ["other.txt"], says="wrote no other.txt")
        finally:
            bench.DECKS = original
    fails(bench.Session, None, None, None, says="is not set")


def test_kind_noise_known_answer():
    model = single_pole()
    frequency, density = white(4e-26)
    # only U2 is of the internal kind, and its current reaches the input through 1/G_in
    close(leawell.kind_noise(model, "unit", frequency, density), 4e-26 * 249 / (40e-9) ** 2, 1e-3 * 4e-26 * 249 / 1.6e-15)
    close(leawell.kind_noise(model, "input", frequency, 2 * density), 2 * 4e-26 * 249 / 1.6e-15, 2e-3 * 4e-26 * 249 / 1.6e-15)


# ---- records -------------------------------------------------------------------------------------

def test_raw_file_and_device_classes():
    vectors = bench.read_raw(os.path.join(CASES, "noise_devices.raw"))
    close(vectors["frequency"][2], 100.0, 1e-9)
    classes, shared = bench.device_classes(vectors, "xua", bench.UNIT_CLASSES)
    close(classes["loads"][0], 9e-26, 1e-30)
    close(classes["input pair"][1], 16e-26, 1e-30)
    assert shared == 0.0
    # a device outside the named instance is shared, and one of no class fails
    classes, shared = bench.device_classes(vectors, "xub", bench.UNIT_CLASSES)
    close(shared[0], 25e-26, 1e-30)
    vectors["onoise_n.xua.xnew.nsg13_lv_nmos"] = vectors["frequency"] * 0
    fails(bench.device_classes, vectors, "xua", bench.UNIT_CLASSES, says="no device class")
    fails(bench.read_raw, os.path.join(CASES, "noise_devices_truncated.raw"), says="values")
    fails(bench.read_raw, os.path.join(CASES, "noise_devices_garbled.raw"), says="not a number")
    fails(bench.read_raw, os.path.join(CASES, "absent.raw"), says="no such file")


def test_signed_weights_follow_the_ladder():
    model = butterworth()
    weights, buffer_weight = bench.signed_weights(model)
    for name in ("U1", "U2", "U3", "U4"):
        close(weights[name], 1.0, 1e-9)
    close(buffer_weight, 1.0, 1e-9)


def offset_record(folder, seed, values):
    path = os.path.join(folder, "offset", f"seed_{seed}.txt")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("# a test record\n")
        for name, value, weight in values:
            handle.write(f"{name} {value} {weight}\n")


def test_offset_summary():
    with tempfile.TemporaryDirectory() as folder:
        for seed, sign in ((1, 1), (2, -1), (3, 1), (4, -1)):
            offset_record(folder, seed, [("U1a", 2 * sign, 0.5), ("U2", -sign, 0.4),
                                         ("bufferP", 0.5 * sign, 1.0), ("filter", sign, 1)])
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            assert bench.main(["offset-summary", "--out", folder, "--samples", "4"]) == 0
        rows = {line.split(",")[0]: line.split(",") for line in printed.getvalue().splitlines()
                if not line.startswith("#")}
        # four samples of +-2 mV have a sample sigma of 2 / sqrt(3/4)
        close(float(rows["input unit"][3]), 2 / math.sqrt(0.75), 1e-3)
        close(float(rows["internal unit"][3]), 1 / math.sqrt(0.75), 1e-3)
        expected = math.sqrt((0.5 * 2) ** 2 + (0.4 * 1) ** 2 + (1.0 * 0.5) ** 2) / math.sqrt(0.75)
        close(float(rows["filter from the unit sigmas and weights"][3]), expected, 1e-3)
        assert bench.main(["offset-summary", "--out", folder, "--samples", "5"]) == 1
        offset_record(folder, 5, [("U1a", "x", 0.5)])
        assert bench.main(["offset-summary", "--out", folder, "--samples", "5"]) == 1


def test_fit_span_follows_amplitude():
    assert bench.fit_for(0.025) == (0.1, 5)
    assert bench.fit_for(0.1) == (0.2, 9)
    assert bench.fit_for(0.15) == (0.3, 13)
    assert bench.fit_for(0.3) == (0.4, 13)
