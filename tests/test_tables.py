#!/usr/bin/env python3
# ==================================================================================================
# test_tables.py   Known-answer tests of the device table code
# ==================================================================================================

import math
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tables"))

import budget  # noqa: E402
import lookup  # noqa: E402
import sweep  # noqa: E402

UT = 0.02585
SLOPE = 1.3
GRID = [round(0.10 + 0.05 * k, 2) for k in range(13)]


# ---- Synthetic tables ----------------------------------------------------------------------------

def weak_current(vgs, vfwd, l_um):
    return 1e-7 * (10.0 / l_um) * math.exp((vgs - 0.4 + 0.5 * vfwd) / (SLOPE * UT))


def strong_current(vgs):
    return 2e-5 * vgs ** 2


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def mos_file(folder):
    lines = [sweep.GENERATED, "process,temp_c,l_um,vfwd,vgs,id_sq,gm_id,eta,vth,ic,va_02,va_04"]
    for l_um in (10, 40):
        for vfwd in (-0.3, 0.0, 0.25):
            for vgs in GRID:
                lines.append("wk,27,%g,%g,%g,%.10g,%.10g,%g,%g,0.1,%g,%g"
                             % (l_um, vfwd, vgs, weak_current(vgs, vfwd, l_um), 1 / (SLOPE * UT),
                                0.15 + 0.1 * vfwd, 0.35 - 0.1 * vfwd, 20 + l_um, 40 + l_um))
    for vfwd in (0.0, 0.25):
        for vgs in GRID:
            lines.append("sq,27,10,%g,%g,%.10g,%.10g,0.2,0.0,%g,10,20"
                         % (vfwd, vgs, strong_current(vgs), 2 / vgs, 10 * vgs))
    return write(folder, "mos.csv", lines)


def close(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * abs(expected)


# ---- Tests ---------------------------------------------------------------------------------------

def test_weak_inversion_interpolation():
    with tempfile.TemporaryDirectory() as folder:
        table = lookup.MosTable(mos_file(folder))
        values = table.point("wk", 27, 10, 0.1, 0.327)
        assert close(values["id_sq"], weak_current(0.327, 0.1, 10)), values
        assert close(values["gm_id"], 1 / (SLOPE * UT)), values
        assert close(values["eta"], 0.16), values
        assert close(values["vth"], 0.34), values

        # Forward bias must raise the current and eta, never the reverse
        assert table.point("wk", 27, 10, 0.2, 0.3)["id_sq"] > table.point("wk", 27, 10, -0.2, 0.3)["id_sq"]
        assert close(table.point("wk", 27, 10, -0.2, 0.3)["eta"], 0.13)


def test_strong_inversion_interpolation():
    with tempfile.TemporaryDirectory() as folder:
        table = lookup.MosTable(mos_file(folder))
        for vgs in (0.125, 0.333, 0.675):
            values = table.point("sq", 27, 10, 0.1, vgs)
            assert close(values["id_sq"], strong_current(vgs)), (vgs, values)
            assert close(values["gm_id"], 2 / vgs), (vgs, values)


def test_length_interpolation():
    with tempfile.TemporaryDirectory() as folder:
        table = lookup.MosTable(mos_file(folder))
        values = table.point("wk", 27, 20, 0.0, 0.4)
        assert close(values["id_sq"], weak_current(0.4, 0.0, 20)), values
        assert close(values["va_02"], 45.0), values


def test_inverse_lookup():
    with tempfile.TemporaryDirectory() as folder:
        table = lookup.MosTable(mos_file(folder))
        target = weak_current(0.4123, 0.1, 10)
        assert abs(table.vgs_at("wk", 27, 10, 0.1, target) - 0.4123) < 1e-3
        values = table.at_current("sq", 27, 10, 0.0, strong_current(0.52))
        assert abs(values["vgs"] - 0.52) < 1e-3 and close(values["gm_id"], 2 / 0.52)
        try:
            table.vgs_at("wk", 27, 10, 0.1, 1.0)
        except lookup.TableError:
            pass
        else:
            raise AssertionError("current outside the table was accepted")


def test_inversion_search():
    with tempfile.TemporaryDirectory() as folder:
        table = lookup.MosTable(mos_file(folder))
        values = budget.inversion_point(table, "sq", 27, 10, 0.1, 2.7)
        assert abs(values["vgs"] - 0.27) < 1e-3 and close(values["gm_id"], 2 / 0.27), values
        try:
            budget.inversion_point(table, "sq", 27, 10, 0.1, 0.5)
        except lookup.TableError:
            pass
        else:
            raise AssertionError("inversion level outside the table was accepted")


def test_junction_interpolation():
    with tempfile.TemporaryDirectory() as folder:
        lines = [sweep.GENERATED, "process,temp_c,w_um,vfwd,ib_vds0,ib_vds02"]
        for width in (1, 10):
            for k in range(9):
                vfwd = 0.05 * k
                both = (1e-14 + 2e-14 * width) * math.exp(vfwd / (1.9 * 0.0296))
                lines.append("tt,70,%g,%g,%.10g,%.10g" % (width, vfwd, both, both / 2))
        table = lookup.JunctionTable(write(folder, "junction.csv", lines))
        expected = (1e-14 + 2e-14 * 40) * math.exp(0.27 / (1.9 * 0.0296))
        assert close(table.current("tt", 70, 40, 0.27), expected)
        assert close(table.current("tt", 70, 40, 0.27, "ib_vds02"), expected / 2)
        assert table.current("tt", 70, 5, 0.3) > 0


def test_worst_both_orders():
    assert lookup.worst({"tt": 0.19, "ss": 0.18, "ff": 0.2}, higher_is_worse=False) == ("ss", 0.18)
    assert lookup.worst({"ff": 0.2, "ss": 0.18, "tt": 0.19}, higher_is_worse=False) == ("ss", 0.18)
    assert lookup.worst({"tt": 1.6, "ff": 1.7, "ss": 1.4}, higher_is_worse=True) == ("ff", 1.7)
    assert lookup.worst({"ss": 1.4, "ff": 1.7, "tt": 1.6}, higher_is_worse=True) == ("ff", 1.7)


def test_missing_and_garbled_files():
    with tempfile.TemporaryDirectory() as folder:
        try:
            lookup.MosTable(os.path.join(folder, "absent.csv"))
        except FileNotFoundError:
            pass
        else:
            raise AssertionError("missing table was accepted")

        good = open(mos_file(folder)).read().splitlines()
        for garbled in (good[:5] + ["wk,27,10,0.0,0.3,1e-9,abc,0.2,0.3,0.1,20,40"] + good[5:],
                        good[:5] + ["wk,27,10,0.0,0.3,1e-9"] + good[5:],
                        [sweep.GENERATED]):
            try:
                lookup.MosTable(write(folder, "garbled.csv", garbled))
            except lookup.TableError:
                pass
            else:
                raise AssertionError("garbled table was accepted")

        assert budget.main(["--tables", folder]) != 0


def test_sweep_helpers():
    for level in (0.05, 1.0, 10.0):
        ratio = 2 / (1 + math.sqrt(1 + 4 * level))
        gm_id = ratio / ((1 + 0.2) * UT)
        assert close(sweep.inversion_hint(gm_id, 0.2, UT), level)

    gates = [0.002 * k for k in range(200)]
    currents = [1e-12 * math.exp(gate / 0.03) for gate in gates]
    assert abs(sweep.crossing(gates, currents, 1e-9) - 0.03 * math.log(1e3)) < 1e-6


def test_wrdata_parser():
    folder = tempfile.mkdtemp()
    try:
        path = write(folder, "ok.txt", [" v-sweep  i(vx) ", " 0.0 1e-9", " 0.1 2e-9"])
        data = sweep.read_wrdata(path)
        assert list(data["i(vx)"]) == [1e-9, 2e-9]
        for name, lines in (("garbled.txt", [" v-sweep  i(vx) ", " 0.0 nonsense"]),
                            ("short.txt", [" v-sweep  i(vx) ", " 0.0"]),
                            ("empty.txt", [""])):
            try:
                sweep.read_wrdata(write(folder, name, lines))
            except sweep.SweepError:
                pass
            else:
                raise AssertionError("%s was accepted" % name)
        try:
            sweep.read_wrdata(os.path.join(folder, "absent.txt"))
        except sweep.SweepError:
            pass
        else:
            raise AssertionError("missing simulator output was accepted")
    finally:
        shutil.rmtree(folder)


def test_failed_ngspice_run():
    # A deck with an unknown model must fail. Without ngspice the run fails as well, never passes.
    folder = tempfile.mkdtemp()
    try:
        deck = "\n".join(["* failing deck", "vg g 0 0.3", "x1 0 g 0 0 nokit_nmos w=1u l=1u",
                          ".control", "op", "wrdata out.txt v(g)", ".endc", ".end", ""])
        try:
            sweep.run_deck(folder, "fail", deck, ["out"])
        except (sweep.SweepError, OSError):
            pass
        else:
            raise AssertionError("a failing ngspice run was accepted")
    finally:
        shutil.rmtree(folder)
