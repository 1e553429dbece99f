#!/usr/bin/env python3
# ==================================================================================================
# test_figures.py   Known-answer tests of the datasheet's figure script
# ==================================================================================================

import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import make_figures  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
ROW = {"name": "cutoff", "figure": "ac.f3db_hz", "min": 187.5, "max": 312.5, "unit": "Hz", "about": "Cutoff"}


def raises(function, *arguments):
    try:
        function(*arguments)
    except make_figures.FigureError:
        return
    raise AssertionError(f"{function.__name__} accepted a bad input")


def written(text, name="values.csv"):
    folder = tempfile.mkdtemp()
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ---- values table --------------------------------------------------------------------------------

def test_values_known_answer():
    values = make_figures.read_values(written(HEADER + "cutoff,tt,252.9,Hz,configured\n"))
    assert values == [("cutoff", "tt", 252.9, "Hz", "configured")]


def test_values_missing_or_garbled():
    raises(make_figures.read_values, os.path.join(tempfile.mkdtemp(), "values.csv"))
    raises(make_figures.read_values, written(""))
    raises(make_figures.read_values, written(HEADER))
    raises(make_figures.read_values, written("row,value\ncutoff,252.9\n"))
    raises(make_figures.read_values, written(HEADER + "cutoff,tt,fast,Hz,configured\n"))
    raises(make_figures.read_values, written(HEADER + "cutoff,tt,nan,Hz,configured\n"))
    raises(make_figures.read_values, written(HEADER + "cutoff,tt,252.9,Hz\n"))


# ---- summary over corners ------------------------------------------------------------------------

def test_summary_both_orders():
    rows = [("cutoff", "tt", 250.0, "Hz", "configured"), ("cutoff", "slow", 200.0, "Hz", "configured"),
            ("cutoff", "fast", 300.0, "Hz", "configured")]
    for order in (rows, rows[::-1]):
        entry = make_figures.summarise(order)["cutoff"]
        assert (entry["min"], entry["typ"], entry["max"]) == (200.0, 250.0, 300.0), entry
        assert (entry["min_where"], entry["max_where"]) == ("slow", "fast"), entry


def test_point_names():
    assert make_figures.point_text("fast_wcs temp=0 vdd=0.9") == "fast_wcs, 0 C, 0.9 V"
    assert make_figures.point_text("slow_bcs vdd=1.1 temp=70") == "slow_bcs, 1.1 V, 70 C"
    assert make_figures.point_text("tt") == "tt"
    assert make_figures.point_text("tt sample 3") == "tt sample 3"


def test_summary_typical_of_samples():
    rows = [("testmode", f"tt sample {n}", value, "mV", "configured") for n, value in enumerate([0.05, 0.02, 0.07], 1)]
    entry = make_figures.summarise(rows)["testmode"]
    assert (entry["min"], entry["typ"], entry["max"]) == (0.02, 0.05, 0.07), entry


def test_summary_unit_clash():
    raises(make_figures.summarise, [("cutoff", "tt", 250.0, "Hz", "configured"), ("cutoff", "slow", 0.2, "kHz", "configured")])


def test_met_and_missed():
    low = make_figures.summarise([("cutoff", "tt", 250.0, "Hz", "configured"), ("cutoff", "fast", 180.0, "Hz", "configured")])
    high = make_figures.summarise([("cutoff", "tt", 250.0, "Hz", "configured"), ("cutoff", "slow", 320.0, "Hz", "configured")])
    good = make_figures.summarise([("cutoff", "tt", 250.0, "Hz", "configured")])
    assert not make_figures.met(ROW, low["cutoff"])
    assert not make_figures.met(ROW, high["cutoff"])
    assert make_figures.met(ROW, good["cutoff"])


def test_characteristics_lines():
    values = [("cutoff", "tt", 252.9, "Hz", "configured"), ("cutoff", "fast", 180.0, "Hz", "configured")]
    text = make_figures.characteristics([(values, {"cutoff": ROW}, "gm_core extracted")], "the test run")
    assert "the test run" in text
    assert "     - 180 (fast)\n     - 252.9\n     - 252.9 (tt)\n     - Hz\n     - gm_core extracted\n     - missed\n" in text, text
    single = make_figures.characteristics([(values[:1], {"cutoff": ROW}, "x")], "run")
    assert "     - 252.9\n     - 252.9\n     - 252.9\n" in single, single
    absent = make_figures.characteristics([(values, {"noise": dict(ROW, name="noise")}, "x")], "run")
    assert "not in the run" in absent
    named = make_figures.characteristics([(values, {"cutoff": ROW}, "extracted", "gm_core: ")], "run")
    assert "   * - gm_core: cutoff\n" in named, named


def test_source_by_bench():
    assert make_figures.source_text(dict(ROW, figure="model.cutoff_err_pct"), {"configured"}, "extracted") == "model against extracted"
    assert make_figures.source_text(dict(ROW, figure="seq_flow.violations"), {"configured"}, "x") == "stock OpenROAD flow"
    raises(make_figures.source_text, ROW, {"guessed"}, "x")


# ---- bench tables and records --------------------------------------------------------------------

def test_table_known_and_bad():
    table = make_figures.read_table(written(" 1.0 0.5\n 2.0 0.25\n", "ac.txt"), 2)
    assert table.shape == (2, 2) and table[1, 1] == 0.25
    raises(make_figures.read_table, os.path.join(tempfile.mkdtemp(), "ac.txt"), 2)
    raises(make_figures.read_table, written(" 1.0 0.5\n", "ac.txt"), 2)
    raises(make_figures.read_table, written(" 1.0\n 2.0\n", "ac.txt"), 2)
    raises(make_figures.read_table, written(" 1.0 nan\n 2.0 0.1\n", "ac.txt"), 2)
    raises(make_figures.read_table, written(" 1.0 x\n 2.0 0.1\n", "ac.txt"), 2)


def test_record_known_and_bad():
    path = written("# from the model\namplitude_mvpp,thd_db\n50,-70\n300,-48\n", "thd.csv")
    data = make_figures.read_record(path, ["amplitude_mvpp", "thd_db"])
    assert data.tolist() == [[50.0, -70.0], [300.0, -48.0]]
    raises(make_figures.read_record, path, ["frequency_hz"])
    raises(make_figures.read_record, written("amplitude_mvpp,thd_db\n50,x\n300,-48\n", "thd.csv"), ["thd_db"])
    raises(make_figures.read_record, written("amplitude_mvpp,thd_db\n50,-70\n", "thd.csv"), ["thd_db"])


def test_record_sweep():
    text = "sweep,amplitude_mvpp,frequency_hz,thd_db\namplitude,50,50,-80\nfrequency,300,10,-48\namplitude,300,50,-47\nfrequency,300,20,-49\n"
    path = written(text, "thd.csv")
    assert make_figures.read_record(path, ["amplitude_mvpp", "thd_db"], "amplitude").tolist() == [[50.0, -80.0], [300.0, -47.0]]
    assert make_figures.read_record(path, ["frequency_hz", "thd_db"], "frequency").tolist() == [[10.0, -48.0], [20.0, -49.0]]
    raises(make_figures.read_record, path, ["thd_db"], "noise")
    raises(make_figures.read_record, written("amplitude_mvpp,thd_db\n50,-70\n300,-48\n", "thd.csv"), ["thd_db"], "amplitude")


# ---- model bench logs ----------------------------------------------------------------------------

MODEL_LOG = """# unit        G   35.000 nS   g_out  1.0000 nS   g_ii  0.0249 nS
# input unit  G   42.000 nS   g_out  0.3000 nS   C_oo    8.9 fF
# transistors: cutoff 252.901 Hz, gain at 10 Hz 0.3979 dB
cutoff_err_pct = 1.2515
cutoff_hz = 249.736
gain_db = 0.3898
vn_uvrms = 73.351
"""


def test_model_log_known_answer():
    found = make_figures.read_model_log(written(MODEL_LOG, "command.log"))
    assert found["transistors"] == (252.901, 0.3979) and found["cutoff_hz"] == 249.736, found
    assert found["unit"] == (35.0, 1.0) and found["input"] == (42.0, 0.3), found


def test_model_log_missing_or_garbled():
    raises(make_figures.read_model_log, os.path.join(tempfile.mkdtemp(), "command.log"))
    raises(make_figures.read_model_log, written(MODEL_LOG.replace("vn_uvrms = 73.351\n", ""), "command.log"))
    raises(make_figures.read_model_log, written(MODEL_LOG.replace("# transistors", "# transistor"), "command.log"))
    raises(make_figures.read_model_log, written(MODEL_LOG.replace("= 249.736", "= nan"), "command.log"))


def test_model_table_rows():
    run = tempfile.mkdtemp()
    for corner in make_figures.CORNERS:
        os.makedirs(os.path.join(run, "spec", "model", corner))
        with open(os.path.join(run, "spec", "model", corner, "command.log"), "w") as handle:
            handle.write(MODEL_LOG)
    text = make_figures.model_table(run, "the test run")
    assert text.count("   * - ") == 1 + len(make_figures.CORNERS) and "     - 35.0\n" in text, text
    assert "     - 249.7\n" in text, text


def test_corner_points():
    run = tempfile.mkdtemp()
    for name in ("slow_temp_70_vdd_0.9", "slow_temp_0_vdd_1.1", "slow_bcs_temp_0_vdd_0.9", "tt"):
        os.makedirs(os.path.join(run, "spec", "ac", name))
    assert make_figures.corner_points(run, "ac", "slow") == ["slow_temp_0_vdd_1.1", "slow_temp_70_vdd_0.9"]
    assert make_figures.corner_points(run, "ac", "slow_bcs") == ["slow_bcs_temp_0_vdd_0.9"]
    assert make_figures.corner_points(run, "ac", "tt") == ["tt"]
    raises(make_figures.corner_points, run, "ac", "fast")
    raises(make_figures.corner_points, run, "icmr", "tt")


# ---- model records -------------------------------------------------------------------------------

def test_records_known_and_bad():
    model = tempfile.mkdtemp()
    files = {
        "noise_classes.csv": "# from the model\nblocks,device_class,uvrms,share_pct\ninternal units,input pair,40.4,30.3\ninternal units,load leg,0.0,0.0\n",
        "offset.csv": "group,samples,mean_mv,sigma_mv\ninternal unit,160,0.32,1.86\nfilter from the unit sigmas and weights,,,3.18\n",
        "thd.csv": "sweep,amplitude_mvpp,frequency_hz,thd_db\namplitude,50,50,-82.9\namplitude,300,50,-47.0\nfrequency,300,10,-48.2\nfrequency,300,20,-48.1\n",
    }
    for name, text in files.items():
        with open(os.path.join(model, name), "w") as handle:
            handle.write(text)
    text = make_figures.records_table(model, "make model-noise")
    assert "     - input pair\n     - 40.4\n     - 30.3\n" in text and "load leg" not in text, text
    assert "     - 3.18\n" in text and "     - -82.9\n" in text and "     - -48.1\n" in text, text
    with open(os.path.join(model, "offset.csv"), "w") as handle:
        handle.write("group,samples,mean_mv,sigma_mv\ninternal unit,160,0.32,x\n")
    raises(make_figures.records_table, model, "run")
    os.remove(os.path.join(model, "offset.csv"))
    raises(make_figures.records_table, model, "run")
