#!/usr/bin/env python3
# ==================================================================================================
# test_measure.py   Known-answer tests of the bench measurements
# ==================================================================================================

import contextlib
import io
import math
import os
import shutil
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402


def close(value, expected, tolerance):
    assert abs(value - expected) <= tolerance, f"{value} against {expected}"


def raises(function, *arguments):
    try:
        function(*arguments)
    except measure.MeasureError:
        return
    raise AssertionError(f"{function.__name__} accepted a bad input")


def write(folder, name, rows):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


# ---- unit transfer -------------------------------------------------------------------------------

def test_unit_transfer_known_answer():
    voltage = np.linspace(-0.3, 0.3, 601)
    # i = g (v - a v^3): HD3 = (a A^2 / 4) / (1 - 3 a A^2 / 4)
    g, a, amplitude = 40e-9, 2.0, 0.15
    conductance, hd3 = measure.unit_transfer(voltage, g * (voltage - a * voltage ** 3), amplitude)
    close(conductance, 40e-9, 1e-11)
    expected = 20 * math.log10((a * amplitude ** 2 / 4) / (1 - 3 * a * amplitude ** 2 / 4))
    close(hd3, expected, 0.05)
    # twice the cubic term is 6 dB more distortion, and the sign of G is kept
    _, doubled = measure.unit_transfer(voltage, g * (voltage - 2 * a * voltage ** 3), amplitude)
    assert 5.5 < doubled - hd3 < 6.6
    inverted, _ = measure.unit_transfer(voltage, -g * voltage, amplitude)
    close(inverted, -40e-9, 1e-11)
    # sweep order does not matter
    reverse, _ = measure.unit_transfer(voltage[::-1], (g * voltage)[::-1], amplitude)
    close(reverse, 40e-9, 1e-11)


def test_unit_transfer_short_sweep():
    voltage = np.linspace(-0.1, 0.1, 101)
    raises(measure.unit_transfer, voltage, voltage, 0.15)


def test_output_conductance_known_answer():
    # (I_n - I_p) / 2 of a unit with 1 nS a side rises by 0.5 nA per volt of V_p - V_n
    vout = np.linspace(-0.02, 0.02, 21)
    close(measure.output_conductance(vout, 0.5e-9 * vout + 3e-12), 0.5e-9, 1e-15)
    close(measure.output_conductance(vout, 1e-9 * vout), 1e-9, 1e-15)
    close(measure.output_conductance(vout[::-1], (1e-9 * vout)[::-1]), 1e-9, 1e-15)
    # a negative slope means the sign convention was broken, so it fails
    raises(measure.output_conductance, vout, -1e-9 * vout)


def test_unit_command_and_bad_files():
    voltage = np.linspace(-0.3, 0.3, 301)
    vout = np.linspace(-0.02, 0.02, 21)
    with tempfile.TemporaryDirectory() as folder:
        transfer = write(folder, "unit.txt", zip(voltage, 40e-9 * voltage, voltage, 44e-9 * voltage))
        output = write(folder, "unit_go.txt", zip(vout, 1e-9 * vout, vout, 0.2e-9 * vout))
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            assert measure.main(["unit", transfer, output]) == 0
        figures = dict(line.split(" = ") for line in printed.getvalue().splitlines())
        close(float(figures["g_go_term"]), 40.0, 0.01)
        close(float(figures["g_go_input"]), 220.0, 0.1)
        close(float(figures["go_input_ns"]), 0.2, 1e-4)
        garbled = os.path.join(folder, "garbled.txt")
        with open(garbled, "w") as handle:
            handle.write("0.0 1e-9 0.0 x\n" * 5)
        assert measure.main(["unit", transfer, garbled]) == 1
        assert measure.main(["unit", transfer, os.path.join(folder, "absent.txt")]) == 1


# ---- offset --------------------------------------------------------------------------------------

def test_offset_known_answer():
    vd = np.linspace(-0.01, 0.01, 5)
    close(measure.input_offset(vd, 0.98 * (vd + 3e-3)), 3e-3, 1e-9)
    close(measure.input_offset(vd, 0.98 * (vd - 3e-3)), -3e-3, 1e-9)
    # a doubled gain leaves the input-referred offset where it is
    close(measure.input_offset(vd, 1.96 * (vd + 3e-3)), 3e-3, 1e-9)
    raises(measure.input_offset, vd, np.full_like(vd, 0.01))


# ---- THD -----------------------------------------------------------------------------------------

def test_thd_known_answer():
    time = np.linspace(0, 0.1, 20001)
    tone = np.sin(2 * math.pi * 50 * time) + 0.01 * np.sin(2 * math.pi * 150 * time)
    close(measure.thd_db(time, tone, 50, 2), -40.0, 0.05)
    tone = tone + 0.01 * np.cos(2 * math.pi * 250 * time)
    close(measure.thd_db(time, tone, 50, 2), -36.99, 0.05)
    # a factor of 2 in the harmonic moves the figure by 6 dB
    doubled = np.sin(2 * math.pi * 50 * time) + 0.02 * np.sin(2 * math.pi * 150 * time)
    close(measure.thd_db(time, doubled, 50, 2), -33.98, 0.05)


def test_thd_window_outside_record():
    time = np.linspace(0, 0.01, 1001)
    raises(measure.thd_db, time, np.sin(2 * math.pi * 50 * time), 50, 2)


# ---- ADC samples ---------------------------------------------------------------------------------

def adc_record(gain, offset=0.3, delay=0.0):
    time = np.arange(0, 0.2, 5e-6)
    stimulus = 0.1 * np.sin(2 * math.pi * 10 * time)
    output = offset + gain * 0.1 * np.sin(2 * math.pi * 10 * (time - delay))
    phase = np.mod(time, 1e-3)
    clock = np.where((phase > 5e-6) & (phase < 255e-6), 1.0, 0.0)
    sample = np.zeros_like(time)
    held = 0.0
    for i, (moment, level) in enumerate(zip(phase, clock)):
        if level:
            held = output[i]
        elif moment <= 5e-6:
            held = 0.0
        sample[i] = held
    return time, stimulus, sample, clock


def test_chain_gain_known_answer():
    time, stimulus, sample, clock = adc_record(1.0, delay=3e-3)
    close(measure.chain_gain(time, stimulus, sample, clock, 10, 0.05, 0.15), 0.0, 0.02)
    time, stimulus, sample, clock = adc_record(0.5)
    close(measure.chain_gain(time, stimulus, sample, clock, 10, 0.05, 0.15), -6.02, 0.02)


def test_chain_sign_of_gain_is_not_hidden():
    # an inverted output has the same amplitude; the fit reads amplitude only, so check the edges
    time = np.arange(0, 0.01, 1e-6)
    clock = np.where(np.mod(time, 1e-3) < 0.5e-3, 1.0, 0.0)
    edges = measure.falling_edges(time, clock)
    close(edges[0], 0.5e-3, 2e-6)
    rises = measure.rising_edges(time, clock)
    close(rises[0], 1e-3, 2e-6)


def test_chain_too_few_samples():
    time, stimulus, sample, clock = adc_record(1.0)
    raises(measure.chain_gain, time, stimulus, sample, clock, 10, 0.05, 0.055)
    raises(measure.chain_gain, time, stimulus, sample, np.zeros_like(clock), 10, 0.05, 0.15)


def test_settle_error():
    close(measure.settle_error_pct(0.2997, 0.3), 0.1, 1e-9)
    close(measure.settle_error_pct(0.3003, 0.3), 0.1, 1e-9)
    raises(measure.settle_error_pct, 0.1, 0.0)


def settle_record(long_start=3.0e-3, long_end=5.75e-3, gap=(1.5e-3, 5.9e-3), settled=0.35, short=0.3493):
    """ADC A tracks 5 us to 255 us of each ms outside the gap, B tracks once and holds."""
    time = np.arange(0, 6.3e-3, 1e-6)
    phase = np.mod(time, 1e-3)
    reset = np.where(phase < 5e-6, 1.0, 0.0)
    clock = np.where((phase > 5.1e-6) & (phase < 255.1e-6) & ((time < gap[0]) | (time > gap[1])), 1.0, 0.0)
    long_clock = np.where((time > long_start) & (time < long_end), 1.0, 0.0)
    short_sample = np.where(clock > 0, short, 0.0)
    for i in range(1, len(time)):
        if clock[i] == 0 and reset[i] == 0:
            short_sample[i] = short_sample[i - 1]
    long_sample = np.where(time > long_start, settled, 0.0)
    return time, short_sample, long_sample, clock, long_clock, reset


def test_settle_samples_known_answer():
    short, long = measure.settle_samples(*settle_record())
    close(short, 0.3493, 1e-9)
    close(long, 0.35, 1e-9)
    close(measure.settle_error_pct(short, long), 0.2, 1e-6)
    # a sample that has settled further gives the smaller figure
    short, long = measure.settle_samples(*settle_record(short=0.3499))
    close(measure.settle_error_pct(short, long), 1 / 35, 1e-6)


def test_settle_samples_shared_output():
    # the long track ends after the compared sample's reset
    raises(measure.settle_samples, *settle_record(long_end=6.02e-3, gap=(1.5e-3, 6.5e-3)))
    # a short track falls inside the long one
    raises(measure.settle_samples, *settle_record(gap=(1.5e-3, 4.5e-3)))
    # no long track at all, or one closed from the start
    time, short_sample, long_sample, clock, long_clock, reset = settle_record()
    raises(measure.settle_samples, time, short_sample, long_sample, clock, np.zeros_like(time), reset)
    raises(measure.settle_samples, time, short_sample, long_sample, clock, 1 - long_clock, reset)
    # the record stops before the compared sample is held
    keep = time < 6.1e-3
    raises(measure.settle_samples, *(column[keep] for column in settle_record()))


def track_record(unloaded=0.4, error_pct=0.2, tracks=6, closed_at_start=False, reset=True):
    """Continuous 1 kS/s sampling: reset 5 us, track 250 us, each track ending error_pct high."""
    time = np.arange(0, (tracks - 1) * 1e-3 + 0.3e-3, 0.5e-6)
    phase = np.mod(time, 1e-3)
    clock = np.where((phase > 5.1e-6) & (phase < 255.1e-6), 1.0, 0.0)
    if closed_at_start:
        clock[:5] = 1.0
    ending = unloaded * (1 + error_pct / 100)
    output = np.where(clock > 0, ending - (ending - 0.5 * unloaded) * np.exp(-(phase - 5.1e-6) / 10e-6), unloaded)
    sample = np.zeros_like(time)
    for i in range(1, len(time)):
        if clock[i] > 0:
            sample[i] = output[i]
        elif reset and phase[i] < 5e-6:
            sample[i] = 0.0
        else:
            sample[i] = sample[i - 1]
    return time, output, sample, clock


def test_track_end_known_answer():
    time, output, sample, clock = track_record(error_pct=0.2)
    errors = measure.track_end_errors(time, output, sample, clock)
    assert len(errors) == 6
    for value in errors:
        close(value, 0.2, 1e-3)
    # half the error reads half, and a sample that ends low keeps its sign
    close(measure.track_end_errors(*track_record(error_pct=0.1))[0], 0.1, 1e-3)
    close(measure.track_end_errors(*track_record(error_pct=-0.1))[-1], -0.1, 1e-3)


def test_track_end_bad_records():
    # the operating point sees a closed track, no reset before a track, too few tracks
    raises(measure.track_end_errors, *track_record(closed_at_start=True))
    raises(measure.track_end_errors, *track_record(reset=False))
    raises(measure.track_end_errors, *track_record(tracks=3))
    time, output, sample, clock = track_record()
    raises(measure.track_end_errors, time, -output, sample, clock)


def test_track_command():
    folder = tempfile.mkdtemp()
    try:
        def record(name, error_p, error_n):
            time, outp, smpp, clock = track_record(error_pct=error_p)
            _, outn, smpn, _ = track_record(unloaded=0.3, error_pct=error_n)
            columns = [value for pair in zip([time] * 5, (outp, outn, smpp, smpn, clock)) for value in pair]
            return write(folder, name, zip(*columns))

        def run(*arguments):
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                status = measure.main(["track", *arguments, "--count", "5"])
            lines = [line for line in printed.getvalue().splitlines() if not line.startswith("#")]
            return status, dict(line.split(" = ") for line in lines)

        small = record("small.txt", 0.02, -0.05)
        large_p = record("large_p.txt", 0.3, 0.1)
        large_n = record("large_n.txt", 0.1, -0.3)
        # the worst output is found in either column, and in either file of either order
        for files, worst in (([small, large_p], 0.3), ([large_p, small], 0.3), ([small, large_n], 0.3),
                             ([large_n, small], 0.3), ([small, small], 0.05)):
            status, figures = run(*files, "--levels=0.15,-0.15")
            assert status == 0
            close(float(figures["err_pct"]), worst, 1e-3)
            assert figures["points"] == str(len(track_record()[0]))
        # a missing or garbled record, and levels that do not match the records
        assert run(small, os.path.join(folder, "absent.txt"), "--levels=0.15,-0.15")[0] == 1
        garbled = os.path.join(folder, "garbled.txt")
        with open(small) as source, open(garbled, "w") as handle:
            handle.write(source.read().replace("e-", "x-", 1))
        assert run(garbled, "--levels=0.15")[0] == 1
        assert run(small, large_p, "--levels=0.15")[0] == 1
        assert run(small, "--levels=high")[0] == 1
    finally:
        shutil.rmtree(folder)


def test_normal_control():
    time = np.linspace(0, 1e-3, 101)
    measure.normal_control(time, np.full_like(time, 1.0), 1.0, 0.2e-3, 0.8e-3)
    line = np.full_like(time, 1.0)
    line[50] = 0.5
    raises(measure.normal_control, time, line, 1.0, 0.2e-3, 0.8e-3)
    raises(measure.normal_control, time, np.zeros_like(time), 1.0, 0.2e-3, 0.8e-3)
    raises(measure.normal_control, time, line, 1.0, 2e-3, 3e-3)


def test_time_points():
    time = np.concatenate([[0.0], np.logspace(-9, -3, 40)])
    assert measure.time_points(time) == 41
    # points that print alike still count, as wrdata's ten digits can merge close steps late in a run
    assert measure.time_points(np.concatenate([time[:20], time[19:]])) == 42
    # a record that misses its start, and two runs written one after the other
    raises(measure.time_points, time[1:])
    raises(measure.time_points, np.concatenate([time, time]))
    raises(measure.time_points, np.concatenate([time[:20], time[10:]]))


def test_chain_command():
    folder = tempfile.mkdtemp()
    try:
        time, stimulus, sample, clock = adc_record(0.5)
        control = np.ones_like(time)
        chain = write(folder, "chain.txt", zip(time, stimulus, time, sample, time, clock, time, control))
        settle = settle_record()
        columns = [value for pair in zip([settle[0]] * 5, settle[1:]) for value in pair]
        settle_path = write(folder, "settle.txt", zip(*columns))
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            assert measure.main(["chain", chain, settle_path, "--vdd", "1.0", "--start", "0.05", "--stop", "0.15"]) == 0
        figures = dict(line.split(" = ") for line in printed.getvalue().splitlines())
        close(float(figures["gain_db"]), -6.02, 0.02)
        close(float(figures["settle_err_pct"]), 0.2, 1e-4)
        assert figures["points"] == str(len(time))
        # a sequencer view that never drove insw fails the bench
        dead = write(folder, "dead.txt", zip(time, stimulus, time, sample, time, clock, time, 0 * control))
        assert measure.main(["chain", dead, settle_path, "--vdd", "1.0", "--start", "0.05", "--stop", "0.15"]) == 1
        assert measure.main(["chain", chain, os.path.join(folder, "absent.txt"), "--vdd", "1.0",
                             "--start", "0.05", "--stop", "0.15"]) == 1
    finally:
        shutil.rmtree(folder)


# ---- input common-mode range ---------------------------------------------------------------------

def test_icmr_known_answer():
    vdd = 1.0
    common_mode = np.arange(0, 1.0001, 0.025)
    gain = np.where((common_mode > 0.16) & (common_mode < 0.79), 0.2, -3.0)
    bulk = np.full_like(common_mode, -1e-12)
    bulk[common_mode > 0.71] = -3e-9
    vsb = 0.1 + 0.1 * common_mode
    figures = measure.icmr_figures(common_mode, gain, bulk, vsb, vdd)
    close(figures["cm_low_v"], 0.175, 1e-9)
    close(figures["cm_headroom_v"], 0.3, 1e-9)
    close(figures["gain_dev_db"], 0.2, 1e-9)
    close(figures["bulk_na"], 3.0, 1e-9)
    close(figures["vsb_max_v"], 0.175, 1e-9)


def test_icmr_worst_in_both_orders():
    vdd = 1.0
    common_mode = np.arange(0, 1.0001, 0.025)
    gain = np.zeros_like(common_mode)
    gain[10] = 0.7
    gain[30] = -0.4
    bulk = np.zeros_like(common_mode)
    vsb = np.zeros_like(common_mode)
    forward = measure.icmr_figures(common_mode, gain, bulk, vsb, vdd)
    backward = measure.icmr_figures(common_mode[::-1], gain[::-1], bulk, vsb, vdd)
    close(forward["gain_dev_db"], 0.7, 1e-9)
    close(backward["gain_dev_db"], 0.7, 1e-9)
    gain[10], gain[30] = -0.4, 0.7
    close(measure.icmr_figures(common_mode, gain, bulk, vsb, vdd)["gain_dev_db"], 0.7, 1e-9)


def test_icmr_command_takes_worst_column():
    folder = tempfile.mkdtemp()
    try:
        common_mode = np.arange(0, 1.0001, 0.025)
        gain = np.zeros_like(common_mode)
        rows = [(cm, g, -1e-12, 5e-10 if cm == 0.5 else 0.0, 0.1, 0.2 if cm == 0.3 else 0.0)
                for cm, g in zip(common_mode, gain)]
        path = write(folder, "icmr.txt", rows)
        assert measure.main(["icmr", path, "--vdd", "1.0", "--bulk", "2", "--vsb", "2"]) == 0
        data = measure.read_table(path, 5)
        bulk = np.max(np.abs(data[:, 2:4]), axis=1)
        close(max(bulk), 5e-10, 1e-15)
        assert measure.main(["icmr", path, "--vdd", "1.0", "--bulk", "3", "--vsb", "2"]) == 1
    finally:
        shutil.rmtree(folder)


def test_icmr_nothing_holds():
    common_mode = np.arange(0, 1.0001, 0.025)
    gain = np.full_like(common_mode, -6.0)
    zeros = np.zeros_like(common_mode)
    figures = measure.icmr_figures(common_mode, gain, zeros, zeros, 1.0)
    assert figures["cm_low_v"] == 1.0 and figures["cm_headroom_v"] == 1.0
    raises(measure.icmr_figures, np.array([0.0, 0.1]), np.zeros(2), np.zeros(2), np.zeros(2), 1.0)


# ---- phase margin --------------------------------------------------------------------------------

def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_known_answer():
    frequency = np.logspace(0, 7, 2001)
    # one pole: 90 degrees
    close(measure.phase_margin(frequency, 1000 / (1 + 1j * frequency / 10)), 90.0, 0.5)
    # two poles: solve (1 + x/p1^2)(1 + x/p2^2) = A^2 for the crossing x = f^2
    first, second = 10.0, 9990.0
    roots = np.roots([1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - 1000.0 ** 2])
    crossing = math.sqrt(max(roots.real))
    expected = 180 - math.degrees(math.atan(crossing / first)) - math.degrees(math.atan(crossing / second))
    close(expected, 51.9, 0.1)
    close(measure.phase_margin(frequency, two_pole(frequency, 1000, first, second)), expected, 0.2)
    # three poles past the crossing go negative, not wrapped back up
    loop = 1000 / (1 + 1j * frequency / 10) ** 3
    assert measure.phase_margin(frequency, loop) < 0


def test_phase_margin_no_crossing():
    frequency = np.logspace(0, 3, 100)
    raises(measure.phase_margin, frequency, 0.5 / (1 + 1j * frequency))
    raises(measure.phase_margin, frequency, 1e6 / (1 + 1j * frequency / 1e9))


def injections(loop, source, load):
    """Both injection ratios of a loop broken between a driver of impedance source and a load."""
    # the driver is a gain -A on the load voltage behind its source impedance, so the unbroken
    # loop gain is A load/(source + load); voltage injection sets v_load = v_driver + 1
    gain = loop * (source + load) / load
    v_load = 1 / (1 + gain + source / load)
    v_driver = v_load - 1
    voltage_ratio = -v_driver / v_load
    # current injection into the driver side: node voltage v, ix = v/load
    # driver current (-gain*v - v)/source; KCL: (-gain*v - v)/source + 1 = v/load
    v = 1 / (1 / load + (1 + gain) / source)
    current_ratio = v / load
    return voltage_ratio, current_ratio


def test_double_injection_known_answer():
    frequency = np.logspace(0, 7, 2001)
    loop = two_pole(frequency, 1000, 10, 9990)
    # a driver much stiffer than its load, then one much softer: both give back the loop
    for source, load in ((1.0, 1e6), (1e6, 1.0 / (1j * frequency * 1e-6) + 1.0)):
        voltage_ratio, current_ratio = injections(loop, source, load)
        recovered = measure.double_injection(voltage_ratio, current_ratio)
        assert np.allclose(recovered, loop, rtol=1e-6)
    # voltage injection alone is wrong where the load is the softer side
    voltage_ratio, _ = injections(loop, 1e6, 1.0)
    assert not np.allclose(voltage_ratio, loop, rtol=0.1)


def test_loop_picks_worst_in_both_orders():
    folder = tempfile.mkdtemp()
    try:
        frequency = np.logspace(0, 7, 2001)
        good = 1000 / (1 + 1j * frequency / 10)
        poor = two_pole(frequency, 1000, 10, 2000)
        for names in (("a_good", "b_poor"), ("a_poor", "b_good")):
            for name in names:
                loop = good if "good" in name else poor
                voltage_ratio, current_ratio = injections(loop, 1e3, 1e6)
                write(folder, f"loop_{name}_v.txt", zip(frequency, voltage_ratio.real, voltage_ratio.imag))
                write(folder, f"loop_{name}_i.txt", zip(frequency, current_ratio.real, current_ratio.imag))
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                assert measure.main(["loop", folder, "--count", "2"]) == 0
            figure = float(printed.getvalue().split("pm_deg = ")[1])
            close(figure, measure.phase_margin(frequency, poor), 0.01)
            assert measure.main(["loop", folder, "--count", "3"]) == 1
            for name in names:
                os.remove(os.path.join(folder, f"loop_{name}_v.txt"))
        assert measure.main(["loop", folder, "--count", "0"]) == 1
        # a voltage record without its current record fails
        write(folder, "loop_x_v.txt", zip(frequency, good.real, good.imag))
        assert measure.main(["loop", folder, "--count", "1"]) == 1
    finally:
        shutil.rmtree(folder)


def test_loop_groups_keep_the_input_load():
    folder = tempfile.mkdtemp()
    try:
        frequency = np.logspace(0, 8, 2001)
        s = 2j * math.pi * frequency
        # a two-stage amplifier as a Thevenin gain behind 1 MOhm, its inverting input 1.5 pF
        amplifier = two_pole(frequency, 3e4, 1.0, 2e5)
        source = 1e6
        loads = {"load": 1 / (s * 1.5e-12), "noload": 1 / (s * 1e-16)}
        loops = {group: amplifier * load / (source + load) for group, load in loads.items()}
        expected = {group: measure.phase_margin(frequency, loop) for group, loop in loops.items()}
        # the input's load costs margin, which driving the input from the test source would miss
        assert expected["noload"] - expected["load"] > 10
        close(measure.phase_margin(frequency, amplifier), expected["noload"], 0.5)
        for worse in ("l0", "l1"):
            for group, load in loads.items():
                for level in ("l0", "l1"):
                    # the other level has 1.5 times the amplifier's second pole frequency
                    factor = 1.0 if level == worse else 1.5
                    gain = two_pole(frequency, 3e4, 1.0, 2e5 * factor)
                    voltage_ratio, current_ratio = injections(gain * load / (source + load), source, load)
                    write(folder, f"loop_{group}_{level}_v.txt", zip(frequency, voltage_ratio.real, voltage_ratio.imag))
                    write(folder, f"loop_{group}_{level}_i.txt", zip(frequency, current_ratio.real, current_ratio.imag))
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                assert measure.main(["loop", folder, "--count", "4", "--groups", "load,noload"]) == 0
            figures = dict(line.split(" = ") for line in printed.getvalue().splitlines() if " = " in line)
            close(float(figures["pm_load_deg"]), expected["load"], 0.01)
            close(float(figures["pm_noload_deg"]), expected["noload"], 0.01)
            close(float(figures["pm_deg"]), expected["load"], 0.01)
        # a group with no file, or an empty group name, fails
        assert measure.main(["loop", folder, "--count", "4", "--groups", "load,other"]) == 1
        assert measure.main(["loop", folder, "--count", "4", "--groups", "load,"]) == 1
    finally:
        shutil.rmtree(folder)


# ---- test mode -----------------------------------------------------------------------------------

def testmode_record(step=1e-3):
    """Eleven states after one TCK edge each, with a known offset, input and residual per unit."""
    time = np.arange(0, 11.4 * step, 1e-5)
    clock = np.where(np.mod(time, step) < 0.5 * step, 0.0, 1.0)
    index = np.searchsorted(measure.rising_edges(time, clock), time, side="right") - 1
    units = measure.STATES[1:]
    offsets = {unit: 1e-3 * (k + 1) * (-1) ** k for k, unit in enumerate(units)}
    output = np.full_like(time, 0.002)  # the buffers' own offset, seen in state Z
    inputs, currents = {}, {}
    for k, unit in enumerate(units):
        output[index == k + 1] = 0.002 - offsets[unit]
        inputs[unit] = np.full_like(time, offsets[unit] + 0.25e-3)
        currents[unit] = np.full_like(time, 0.25e-3 * 40e-9)
    control = np.where((index == 1) | (index == 2), 0.0, 1.0)
    return time, clock, output, control, inputs, currents, index


def test_testmode_known_answer():
    time, clock, output, _, inputs, currents, index = testmode_record()
    assert len(measure.rising_edges(time, clock)) == 11
    conductance = {unit: 40e-9 for unit in measure.STATES[1:]}
    errors, bounds = measure.testmode_errors(time, clock, output, inputs, currents, conductance)
    for unit in measure.STATES[1:]:
        close(errors[unit], 0.0, 1e-6)
        # 0.25 mV of correction, and a G 20% low would make it 0.3125 mV
        close(bounds[unit], 0.0625, 1e-6)

    # a readout off by 0.3 mV on one unit only, and a current of the wrong sign on another
    output[index == 5] += 0.3e-3
    currents["U7"] = -currents["U7"]
    errors, _ = measure.testmode_errors(time, clock, output, inputs, currents, conductance)
    close(errors["U4"], 0.3, 1e-6)
    close(errors["U7"], 0.5, 1e-6)
    close(max(errors.values()), 0.5, 1e-6)
    # half the G doubles the correction term
    conductance["U2"] = 20e-9
    errors, bounds = measure.testmode_errors(time, clock, output, inputs, currents, conductance)
    close(errors["U2"], 0.25, 1e-6)
    close(bounds["U2"], 0.125, 1e-6)


def test_testmode_missing_edges():
    time = np.arange(0, 3e-3, 1e-5)
    clock = np.where(np.mod(time, 1e-3) < 0.5e-3, 0.0, 1.0)
    empty = {unit: np.zeros_like(time) for unit in measure.STATES[1:]}
    raises(measure.testmode_errors, time, clock, np.zeros_like(time), empty, empty,
           {unit: 40e-9 for unit in measure.STATES[1:]})


# ---- load knee -----------------------------------------------------------------------------------

def knee_sweep(width):
    """Drain sweep of a load whose Early voltage is (8 + 15 V) (1 - exp(-V / width))."""
    vds = np.arange(0.02, 0.6005, 0.001)
    early = (8 + 15 * vds) * (1 - np.exp(-vds / width))
    steps = np.diff(vds) * 0.5 * (1 / early[1:] + 1 / early[:-1])
    return vds, 20e-9 * np.exp(np.concatenate([[0], np.cumsum(steps)]))


def test_knee_known_answer():
    # the ratio to the saturation line is 1 - exp(-V / width), so the knee is width ln 10
    vds, current = knee_sweep(0.06)
    figures = measure.load_knee(vds, current, 0.38, 0.08)
    close(figures["knee_v"], 0.06 * math.log(10), 2e-3)
    close(figures["margin_v"], 0.30 - 0.06 * math.log(10), 2e-3)
    close(figures["va_low_v"], (8 + 15 * 0.30) * (1 - math.exp(-5)), 0.05)
    close(figures["load_current_na"], 1e9 * np.interp(0.30, vds, current), 1e-6)
    # half the width halves the knee, and the sweep order does not matter
    vds, current = knee_sweep(0.03)
    close(measure.load_knee(vds, current, 0.38, 0.08)["knee_v"], 0.03 * math.log(10), 2e-3)
    reverse = measure.load_knee(vds[::-1], current[::-1], 0.38, 0.08)
    close(reverse["knee_v"], 0.03 * math.log(10), 2e-3)


def test_knee_bad_sweeps():
    vds, current = knee_sweep(0.06)
    # current of the wrong sign, a load saturated from the start, and a peak off the sweep
    raises(measure.load_knee, vds, -current, 0.38, 0.08)
    raises(measure.load_knee, vds, 20e-9 * (1 + vds / 8), 0.38, 0.08)
    raises(measure.load_knee, vds, current, 0.70, 0.08)
    raises(measure.load_knee, vds[:300], current[:300], 0.38, 0.08)


def test_testmode_control_line():
    time, clock, _, control, _, _, _ = testmode_record()
    measure.control_states(time, clock, control, 1.0)
    raises(measure.control_states, time, clock, np.zeros_like(time), 1.0)
    raises(measure.control_states, time, clock, np.ones_like(time), 1.0)


def test_testmode_command_worst_in_both_orders():
    folder = tempfile.mkdtemp()
    try:
        for first, second in (("U2", "U9"), ("U9", "U2")):
            time, clock, output, control, inputs, currents, index = testmode_record()
            output[index == measure.STATES.index(first)] += 0.2e-3
            output[index == measure.STATES.index(second)] += 0.4e-3
            columns = [clock, output, control]
            for unit in measure.STATES[1:]:
                columns += [inputs[unit], currents[unit]]
            path = write(folder, "testmode.txt", zip(*[value for column in columns for value in (time, column)]))
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                assert measure.main(["testmode", path, "--vdd", "1.0", "--g-unit", "40e-9", "--g-input", "40e-9"]) == 0
            figures = dict(line.split(" = ") for line in printed.getvalue().splitlines() if " = " in line)
            close(float(figures["err_mv"]), 0.4, 1e-5)
            close(float(figures["g_bound_mv"]), 0.0625, 1e-5)
            assert figures["points"] == str(len(time))
        short = write(folder, "short.txt", [(0, 1)] * 5)
        assert measure.main(["testmode", short, "--vdd", "1.0", "--g-unit", "40e-9", "--g-input", "40e-9"]) == 1
    finally:
        shutil.rmtree(folder)


LISTING = """\
     1 : listing
   411 : n.xdut.xf.xu2.xcore.xa1.nsg13_lv_pmos xdut.x1n xdut.xf.xu2.g xdut.xf.xu2.s1 xdut.x1n xdut.xf.xu2.xcore.xa1:sg13g2_lv_pmos_psp w=2.5e-05
   411 : n.xdut.xf.xu2.xcore.x7.nsg13_lv_pmos xdut.xf.xu2.s2 xdut.xf.xu2.g xdut.x1p xdut.x1p xdut.xf.xu2.xcore.x7:sg13g2_lv_pmos_psp w=5e-06
   284 : n.xdut.xf.xu2.xlp.nsg13_lv_nmos xdut.x1p xdut.xf.xu2.lg 0 0 xdut.xf.xu2.xlp:sg13g2_lv_nmos_psp w=1.5e-06
   284 : n.xdut.xf.xu2.xln.nsg13_lv_nmos xdut.x1n xdut.xf.xu2.lg 0 0 xdut.xf.xu2.xln:sg13g2_lv_nmos_psp w=1.5e-06
   284 : n.xdut.xf.xu20.xlp.nsg13_lv_nmos xdut.x1p xdut.xf.xu20.lg 0 0 xdut.xf.xu20.xlp:sg13g2_lv_nmos_psp w=1.5e-06
   284 : n.xdut.xf.xu3.xlp.nsg13_lv_nmos xdut.x1p xdut.xf.xu3.lg 0 0 xdut.xf.xu3.xlp:sg13g2_lv_nmos_psp w=1.5e-06
    57 : r.xdut.xf.xu2.xcore.xcwn.r1 xdut.x1p xdut.xf.xu2.xcore.xcwn.1 55m
   900 : n.xdut.xbp.xrz.nr1 xdut.xbp.n1 xdut.xbp.nz 0 xdut.xbp.xrz:rmod_rhigh w=5e-07
"""


def test_unit_probes_known_answer():
    folder = tempfile.mkdtemp()
    try:
        path = os.path.join(folder, "listing.txt")
        with open(path, "w") as handle:
            handle.write(LISTING)
        devices = measure.read_listing(path)
        # a PMOS listed drain sources +ids*sdint into its net, a PMOS listed source -ids*sdint, an NMOS drain -ids*sdint
        assert measure.net_current(devices, "xdut.xf.xu2", "xdut.x1p") == [
            (-1, "n.xdut.xf.xu2.xcore.x7.nsg13_lv_pmos"), (-1, "n.xdut.xf.xu2.xlp.nsg13_lv_nmos")]
        assert measure.net_current(devices, "xdut.xf.xu2", "xdut.x1n") == [
            (1, "n.xdut.xf.xu2.xcore.xa1.nsg13_lv_pmos"), (-1, "n.xdut.xf.xu2.xln.nsg13_lv_nmos")]
        saves, lets = measure.probe_scripts(devices, [("U2", "xdut.xf.xu2", "xdut.x1p", "xdut.x1n")])
        assert saves.startswith("*ng_script\nset probes = ( @n.")
        assert saves.count("[ids]") == 4 and saves.count("[sdint]") == 4
        assert lets == ("*ng_script\nlet ires_u2 = ((0"
                        "-@n.xdut.xf.xu2.xcore.x7.nsg13_lv_pmos[ids]*@n.xdut.xf.xu2.xcore.x7.nsg13_lv_pmos[sdint]"
                        "-@n.xdut.xf.xu2.xlp.nsg13_lv_nmos[ids]*@n.xdut.xf.xu2.xlp.nsg13_lv_nmos[sdint])-(0"
                        "+@n.xdut.xf.xu2.xcore.xa1.nsg13_lv_pmos[ids]*@n.xdut.xf.xu2.xcore.xa1.nsg13_lv_pmos[sdint]"
                        "-@n.xdut.xf.xu2.xln.nsg13_lv_nmos[ids]*@n.xdut.xf.xu2.xln.nsg13_lv_nmos[sdint]))/2\n")

        # x7 lists s2 as its drain, so PSP swaps it (sdint -1) and reports ids > 0. Its 3 nA into
        # x1p less the 1 nA load gives +2 nA there, and x1n gets 1 nA less 3 nA, so the residual is
        # +2 nA. ids without sdint would read -1 nA.
        values = {"xcore.x7.nsg13_lv_pmos": (3e-9, -1), "xlp.nsg13_lv_nmos": (1e-9, 1),
                  "xcore.xa1.nsg13_lv_pmos": (1e-9, 1), "xln.nsg13_lv_nmos": (3e-9, 1)}
        expression = lets.splitlines()[1].split(" = ", 1)[1]
        for device, (ids, sdint) in values.items():
            expression = expression.replace(f"@n.xdut.xf.xu2.{device}[ids]", repr(ids))
            expression = expression.replace(f"@n.xdut.xf.xu2.{device}[sdint]", repr(sdint))
        assert "@" not in expression
        close(eval(expression), 2e-9, 1e-13)

        # a unit that drives neither net fails
        raises(measure.net_current, devices, "xdut.xf.xu9", "xdut.x1p")
        save, lets = os.path.join(folder, "save.ctl"), os.path.join(folder, "lets.ctl")
        assert measure.main(["probes", path, save, lets, "--unit", "u2", "xdut.xf.xu2", "xdut.x1p", "xdut.x1n"]) == 0
        assert measure.main(["probes", path, save, lets, "--unit", "u9", "xdut.xf.xu9", "xdut.x4p", "xdut.x4n"]) == 1
    finally:
        shutil.rmtree(folder)


def test_unit_probes_bad_listing():
    folder = tempfile.mkdtemp()
    try:
        raises(measure.read_listing, os.path.join(folder, "absent.txt"))
        path = os.path.join(folder, "listing.txt")
        with open(path, "w") as handle:
            handle.write("     1 : listing\n    57 : r.xdut.r1 a b 1k\ngarbage line\n")
        raises(measure.read_listing, path)
        with open(path, "w") as handle:
            handle.write("    12 : m.xdut.m1 d g s b nmos_model w=1e-06\n")
        raises(measure.read_listing, path)
    finally:
        shutil.rmtree(folder)


# ---- input units' and internal unit's V_SB, wells' share of G ------------------------------------

def icmr_rows(vsb_input, vsb_internal, well_current):
    common_mode = np.arange(0, 1.0001, 0.025)
    rows = []
    for cm in common_mode:
        inside = 0.25 - 1e-9 <= cm <= 0.75 + 1e-9
        inputs = [vsb_input(cm, k) if inside else 0.5 for k in range(8)]
        internal = [vsb_internal(cm, k) if inside else -0.5 for k in range(4)]
        rows.append([cm, 0.1, -1e-12, -2e-12, well_current(cm), -well_current(cm) / 2] + inputs + internal)
    return rows


def icmr_printed(path, *extra):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = measure.main(["icmr", path, "--vdd", "1.0", "--bulk", "4", "--vsb", "12", *extra])
    figures = {}
    for line in printed.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures


def test_icmr_vsb_bands_known_answer():
    folder = tempfile.mkdtemp()
    try:
        # inputs 0.09 V to 0.11 V across the devices and the range, internal 0.17 V to 0.19 V; the
        # points outside 0.25 V..0.75 V carry 0.5 V and -0.5 V, which must be left out
        rows = icmr_rows(lambda cm, k: 0.09 + 0.02 * (cm - 0.25) / 0.5 * (k == 3),
                         lambda cm, k: 0.17 + 0.01 * k * (k % 2) + 0.02 * (cm > 0.6) * (k == 2),
                         lambda cm: -1e-12)
        path = write(folder, "icmr.txt", rows)
        status, figures = icmr_printed(path, "--internal-vsb", "4", "--temp", "27")
        assert status == 0
        assert len(figures["vsb_input_v"]) == 2 and len(figures["vsb_internal_v"]) == 2
        close(figures["vsb_input_v"][0], 0.09, 1e-9)
        close(figures["vsb_input_v"][1], 0.11, 1e-9)
        close(figures["vsb_internal_v"][0], 0.17, 1e-9)
        close(figures["vsb_internal_v"][1], 0.20, 1e-9)
        close(figures["vsb_max_v"][0], 0.20, 1e-9)
        # the same record swept downwards
        status, figures = icmr_printed(write(folder, "reverse.txt", rows[::-1]), "--internal-vsb", "4", "--temp", "27")
        assert status == 0 and figures["vsb_input_v"] == [0.09, 0.11] and figures["vsb_internal_v"] == [0.17, 0.2]
        # the internal unit's columns are the last four, so counting three moves a column across
        status, figures = icmr_printed(path, "--internal-vsb", "3", "--temp", "27")
        close(figures["vsb_input_v"][1], 0.17, 1e-9)
        # the share needs a temperature, and the columns must fit
        assert icmr_printed(path, "--internal-vsb", "4")[0] == 1
        assert icmr_printed(path, "--internal-vsb", "12", "--temp", "27")[0] == 1
    finally:
        shutil.rmtree(folder)


def test_well_share_known_answer():
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    # a tenth of 40 nS at 27 C is 4 nS, which takes 1.9 U_T times that, forward current being negative
    current = -0.1 * 40e-9 * 1.9 * thermal
    close(float(measure.well_share(current, 27.0, 40e-9)), 0.1, 1e-9)
    close(float(measure.well_share(2 * current, 27.0, 40e-9)), 0.2, 1e-9)
    close(float(measure.well_share(current, 27.0, 20e-9)), 0.2, 1e-9)
    close(float(measure.well_share(current, 70.0, 40e-9)), 0.1 * 300.15 / 343.15, 1e-9)
    shares = measure.well_share([current, 3 * current], 27.0, 40e-9)
    close(float(np.max(shares)), 0.3, 1e-9)
    raises(measure.well_share, current, 27.0, 0.0)
    raises(measure.well_share, current, 1e3, 40e-9)


def test_icmr_well_share_worst_in_both_orders():
    folder = tempfile.mkdtemp()
    try:
        thermal = 1.380649e-23 * 343.15 / 1.602176634e-19
        unit = 0.01 * 40e-9 * 1.9 * thermal
        for peak in (0.3, 0.7):
            rows = icmr_rows(lambda cm, k: 0.1, lambda cm, k: 0.18,
                             lambda cm: -unit * (8.0 if abs(cm - peak) < 1e-9 else 2.0))
            status, figures = icmr_printed(write(folder, "icmr.txt", rows), "--internal-vsb", "4", "--temp", "70")
            assert status == 0
            close(figures["well_share_pct"][0], 8.0, 1e-3)
    finally:
        shutil.rmtree(folder)


# ---- junction margin -----------------------------------------------------------------------------

CASES = os.path.join(ROOT, "tests", "cases", "junction")


def test_bulk_driven_models_known_answer():
    instances = measure.cell_instances(os.path.join(CASES, "logical.txt"), ["gm_core", "finger"])
    assert instances == ["xdut.xfilt.xu2.xcore", "xdut.xfilt.xu4.xcore", "xf18"]
    models = measure.bulk_driven_models(os.path.join(CASES, "expanded.txt"), instances, ["vdd"])
    # the termination unit's fingers have the well on a listed end and stay in; dummies on VDD, the
    # level-shift diode outside the core and a unit that is no instance stay out
    assert models == ["xdut.xfilt.xu2.xcore.x0:sg13g2_lv_pmos_psp", "xdut.xfilt.xu2.xcore.x1:sg13g2_lv_pmos_psp",
                      "xdut.xfilt.xu4.xcore.x0:sg13g2_lv_pmos_psp", "xdut.xfilt.xu4.xcore.x1:sg13g2_lv_pmos_psp",
                      "xf18.xf:sg13g2_lv_pmos_psp"]
    # outside the instances only a well on a net of its own counts, not one on its own tail
    assert measure.other_wells(os.path.join(CASES, "expanded.txt"), instances, ["vdd"]) == [
        "n.xdut.xfilt.xu40.xcore.x1.nsg13_lv_pmos", "n.xdut.xbias.xrep.nsg13_lv_pmos"]
    script = measure.junction_script(models[:1])
    lines = script.splitlines()
    assert lines[0] == "*ng_script" and len(lines) == 1 + 2 * len(measure.JUNCTION_TERMS)
    # the gate-edge recombination term carries most of the current, so it must be among them
    assert lines[11] == "let junction_value = $junction_step*@xdut.xfilt.xu2.xcore.x0:sg13g2_lv_pmos_psp[csrhgat]"
    assert lines[12] == "altermod xdut.xfilt.xu2.xcore.x0:sg13g2_lv_pmos_psp csrhgat = $&junction_value"


def test_bulk_driven_models_bad_listings():
    logical, expanded = os.path.join(CASES, "logical.txt"), os.path.join(CASES, "expanded.txt")
    raises(measure.cell_instances, logical, ["gm_cores"])
    raises(measure.cell_instances, os.path.join(CASES, "absent.txt"), ["gm_core"])
    raises(measure.cell_instances, expanded, ["gm_core"])
    # an instance with no bulk-driven device under it means the scaling would miss it
    raises(measure.bulk_driven_models, expanded, ["xdut.xfilt.xu2.xcore", "xdut.xfilt.xu3.xcore"], ["vdd"])
    raises(measure.bulk_driven_models, expanded, ["xdut.xfilt.xu2.xcore"], ["vdd", "xdut.x1p", "xdut.x1n"])
    folder = tempfile.mkdtemp()
    try:
        garbled = os.path.join(folder, "garbled.txt")
        with open(garbled, "w") as handle:
            handle.write("no listing here\n")
        raises(measure.cell_instances, garbled, ["gm_core"])
        script = os.path.join(folder, "scale")
        with contextlib.redirect_stdout(io.StringIO()):
            assert measure.main(["wells", logical, expanded, script, "--cell", "gm_core", "--supply", "vdd"]) == 0
        with open(script) as handle:
            assert handle.read().count("altermod ") == 4 * len(measure.JUNCTION_TERMS)
        assert measure.main(["wells", garbled, expanded, script, "--cell", "gm_core", "--supply", "vdd"]) == 1
    finally:
        shutil.rmtree(folder)


def test_junction_figures_known_answer():
    base = np.array([11.6e-12, 33.4e-12])
    # rows in any order, each gain kept with its own factor
    figures = measure.junction_figures([10, 1, 3], [-10.7, -0.8, -3.2], [10 * base, base, 3 * base])
    close(figures["gain_x1_db"], -0.8, 1e-12)
    close(figures["gain_x3_db"], -3.2, 1e-12)
    close(figures["gain_x10_db"], -10.7, 1e-12)
    assert np.allclose(figures["finger_x3_ratio"], 3.0) and np.allclose(figures["finger_x10_ratio"], 10.0)
    # forward current into the ammeter may have either sign, the ratio keeps it
    figures = measure.junction_figures([1, 3, 10], [0, 0, 0], [-base, -3 * base, -10 * base])
    assert np.allclose(figures["finger_x3_ratio"], 3.0)
    # a factor that reached the fingers twice, or not at all, or one finger only, fails
    raises(measure.junction_figures, [1, 3, 10], [0, 0, 0], [base, 9 * base, 10 * base])
    raises(measure.junction_figures, [1, 3, 10], [0, 0, 0], [base, base, base])
    raises(measure.junction_figures, [1, 3, 10], [0, 0, 0], [base, base * [3, 1], 10 * base])
    raises(measure.junction_figures, [2, 3, 10], [0, 0, 0], [base, 3 * base, 10 * base])
    raises(measure.junction_figures, [1, 3, 3], [0, 0, 0], [base, 3 * base, 3 * base])
    raises(measure.junction_figures, [1, 3, 10], [0, 0, 0], [0 * base, 0 * base, 0 * base])


def test_junction_command():
    folder = tempfile.mkdtemp()
    try:
        rows = [(10, factor, 10, gain, 10, factor * 1e-11, 10, factor * 3e-11)
                for factor, gain in ((1, -0.84), (3, -3.19), (10, -10.99))]
        path = write(folder, "junction.txt", rows)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            assert measure.main(["junction", path]) == 0
        figures = {}
        for line in printed.getvalue().splitlines():
            name, _, value = line.partition(" = ")
            figures.setdefault(name, []).append(float(value))
        assert figures["gain_x3_db"] == [-3.19] and figures["gain_x10_db"] == [-10.99]
        assert figures["finger_x3_ratio"] == [3.0, 3.0]
        assert "gain_x3_fingers_db" not in figures
        alone = [(10, factor, 10, gain, 10, factor * 1e-11, 10, factor * 3e-11)
                 for factor, gain in ((3, -4.25), (1, -0.84), (10, -12.5))]
        alone_path = write(folder, "alone.txt", alone)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            assert measure.main(["junction", path, "--fingers", alone_path]) == 0
        lines = printed.getvalue().splitlines()
        assert "gain_x3_fingers_db = -4.25" in lines and "gain_x10_fingers_db = -12.5" in lines, lines
        assert "gain_x3_db = -3.19" in lines and not any(line.startswith("gain_x1_fingers") for line in lines)
        assert measure.main(["junction", path, "--fingers", write(folder, "alone_short.txt", alone[:2])]) == 1
        assert measure.main(["junction", path, "--fingers", os.path.join(folder, "absent.txt")]) == 1
        assert measure.main(["junction", write(folder, "short.txt", rows[:2])]) == 1
        assert measure.main(["junction", os.path.join(folder, "absent.txt")]) == 1
    finally:
        shutil.rmtree(folder)


# ---- well current of disabled units --------------------------------------------------------------

UNITS = ["U1a", "U1b", "U2", "U3", "U4", "U5", "U6", "U7", "U8", "U9"]


def state_record(vdd=1.1):
    """Eleven test states of two fingers on each input net of every unit, all at -2 pA."""
    columns = []
    for unit in UNITS:
        for net in ("p", "n"):
            for finger in (1, 2):
                columns.append((f"n.xdut.xfilt.x{unit.lower()}.xcore.x{net}{finger}.nsg13_lv_pmos",
                                f"xdut.xfilt.x{unit.lower()}", f"xdut.w_{unit.lower()}{net}"))
    states = np.arange(1, 12)
    enables = np.array([[vdd] * 10 if state == 1 else [vdd if k == state - 2 else 0.0 for k in range(10)]
                        for state in states])
    currents = np.full((11, len(columns)), 2e-12)
    return states, enables, currents, columns


def column(columns, unit, net, finger):
    return columns.index((f"n.xdut.xfilt.x{unit.lower()}.xcore.x{net}{finger}.nsg13_lv_pmos",
                          f"xdut.xfilt.x{unit.lower()}", f"xdut.w_{unit.lower()}{net}"))


def test_disabled_well_current_known_answer():
    states, enables, currents, columns = state_record()
    currents[0, :] = 500e-12                                       # Z, every unit on: not counted
    currents[8, column(columns, "U7", "p", 1)] = 900e-12           # U7 is the unit on in its own state
    currents[8, column(columns, "U6", "n", 1)] = 300e-12           # state U7, U6 inn: 300 + 200 pA
    currents[8, column(columns, "U6", "n", 2)] = 200e-12
    currents[3, column(columns, "U4", "p", 2)] = -450e-12          # state U2, U4 inp: -450 + 2 pA
    net, finger = measure.disabled_well_current(states, enables, currents, columns, 1.1)
    close(net[0], 500e-12, 1e-18)
    assert net[1:] == ("U7", "U6", "xdut.w_u6n")
    close(finger[0], 450e-12, 1e-18)
    assert finger[1:3] == ("U2", "U4")
    # the other order of the states, and of the two values
    net, finger = measure.disabled_well_current(states[::-1], enables[::-1], currents[::-1], columns, 1.1)
    assert net[1:] == ("U7", "U6", "xdut.w_u6n") and finger[1:3] == ("U2", "U4")
    currents[3, column(columns, "U4", "p", 2)] = -600e-12
    net, finger = measure.disabled_well_current(states, enables, currents, columns, 1.1)
    close(net[0], 598e-12, 1e-18)
    assert net[1:] == ("U2", "U4", "xdut.w_u4p")


def test_disabled_well_current_bad_records():
    states, enables, currents, columns = state_record()
    raises(measure.disabled_well_current, states, enables, currents[:, :-1], columns, 1.1)
    raises(measure.disabled_well_current, states, enables[:, :9], currents, columns, 1.1)
    # enables that disagree with the state table, or sit between the rails
    swapped = enables.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    raises(measure.disabled_well_current, states, swapped, currents, columns, 1.1)
    middle = enables.copy()
    middle[5, 0] = 0.55
    raises(measure.disabled_well_current, states, middle, currents, columns, 1.1)
    # only state Z, where nothing is disabled; a state index outside the table
    raises(measure.disabled_well_current, states[:1], enables[:1], currents[:1], columns, 1.1)
    raises(measure.disabled_well_current, states + 1, enables, currents, columns, 1.1)
    unknown = [(device, unit.replace("xu2", "xbuf"), net) for device, unit, net in columns]
    raises(measure.disabled_well_current, states, enables, currents, unknown, 1.1)


def test_finger_script_known_answer():
    instances = measure.cell_instances(os.path.join(CASES, "logical.txt"), ["gm_core"])
    devices = measure.bulk_driven_devices(os.path.join(CASES, "expanded.txt"), instances, ["vdd"])
    script, columns = measure.finger_script(devices)
    assert script.splitlines() == [
        "*ng_script",
        "let f1 = @n.xdut.xfilt.xu2.xcore.x0.nsg13_lv_pmos[ibe]",
        "let f2 = @n.xdut.xfilt.xu2.xcore.x1.nsg13_lv_pmos[ibe]",
        "let f3 = @n.xdut.xfilt.xu4.xcore.x0.nsg13_lv_pmos[ibe]",
        "let f4 = @n.xdut.xfilt.xu4.xcore.x1.nsg13_lv_pmos[ibe]",
        "set fingers = ( f1 f2 f3 f4 )"]
    assert columns.splitlines()[0] == "n.xdut.xfilt.xu2.xcore.x0.nsg13_lv_pmos xdut.xfilt.xu2 xdut.x1p"
    assert columns.splitlines()[3] == "n.xdut.xfilt.xu4.xcore.x1.nsg13_lv_pmos xdut.xfilt.xu4 xdut.x1p"


def test_states_command():
    folder = tempfile.mkdtemp()
    try:
        states, enables, currents, columns = state_record(vdd=1.0)
        currents[7, column(columns, "U5", "n", 1)] = 604.56e-12
        currents[7, column(columns, "U5", "n", 2)] = 0.0
        rows = [[value for item in [state] + list(enable) + list(current) for value in (1.0, item)]
                for state, enable, current in zip(states, enables, currents)]
        path = write(folder, "states.txt", rows)
        map_path = os.path.join(folder, "columns.txt")
        with open(map_path, "w") as handle:
            handle.write("".join(" ".join(entry) + "\n" for entry in columns))
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            assert measure.main(["states", path, map_path, "--vdd", "1.0"]) == 0
        lines = printed.getvalue().splitlines()
        assert lines[0] == "# largest well: xdut.w_u5n of U5 in state U6"
        assert lines[2] == "state_leak_pa = 604.56" and lines[3] == "finger_leak_pa = 604.56"
        assert measure.main(["states", path, map_path, "--vdd", "2.0"]) == 1
        assert measure.main(["states", path, os.path.join(folder, "absent.txt"), "--vdd", "1.0"]) == 1
        assert measure.main(["states", write(folder, "twice.txt", rows[:3] + rows[2:3]), map_path,
                             "--vdd", "1.0"]) == 1
        with open(map_path, "a") as handle:
            handle.write("n.extra xdut.xfilt.xu2\n")
        assert measure.main(["states", path, map_path, "--vdd", "1.0"]) == 1
    finally:
        shutil.rmtree(folder)

# ---- files ---------------------------------------------------------------------------------------

def test_missing_and_garbled_files():
    folder = tempfile.mkdtemp()
    try:
        raises(measure.read_table, os.path.join(folder, "absent.txt"), 1)
        garbled = os.path.join(folder, "garbled.txt")
        with open(garbled, "w") as handle:
            handle.write("0 1 0 2\n1e-3 0.5 1e-3 x\n2e-3 0.2 2e-3 0.1\n")
        raises(measure.read_table, garbled, 2)
        short = write(folder, "short.txt", [(0, 1), (1, 2)])
        raises(measure.read_table, short, 1)
        wide = write(folder, "wide.txt", [(0, 1, 2, 3, 4)] * 4)
        raises(measure.read_table, wide, 1)
        assert measure.main(["thd", os.path.join(folder, "absent.txt")]) == 1
        assert measure.main(["icmr", garbled, "--vdd", "1.0", "--bulk", "1", "--vsb", "1"]) == 1
        assert measure.main(["knee", os.path.join(folder, "absent.txt"), "--swing", "0.08"]) == 1
        assert measure.main(["knee", garbled, "--swing", "0.08"]) == 1
    finally:
        shutil.rmtree(folder)
