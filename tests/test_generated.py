#!/usr/bin/env python3
# ==================================================================================================
# test_generated.py   Generated decks match their generators
# ==================================================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import make_testmode  # noqa: E402


def test_testmode_deck_is_current():
    with open(os.path.join(ROOT, "benches", "testmode.sp")) as handle:
        committed = handle.read()
    assert committed == make_testmode.deck(), "benches/testmode.sp differs from make_testmode.py"


def test_testmode_deck_probes_every_unit():
    deck = make_testmode.deck()
    for unit, (instance, *_) in make_testmode.UNITS.items():
        assert f"ires_{unit.lower()}" in deck
        assert f"--unit {unit.lower()} xdut.xcore.xfilt.{instance} " in deck
    assert deck.count("--unit ") == 10
    # the probe scripts must be in place before the transient, and the residuals defined after it
    order = [deck.index(line) for line in ("testmode_probes\nsave $probes", "tran ", "testmode_residuals\n")]
    assert order == sorted(order)


def test_well_ammeter_cells_are_current():
    sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
    import cells_wells
    with open(cells_wells.OUTPUT) as handle:
        committed = handle.read()
    assert committed == cells_wells.deck(), "benches/lib/cells_wells.sp differs from cells_wells.py"
    # every unit gets an ammeter on each input, and the filter is inlined in place of its include
    assert committed.count("\nvw_u") == 20
    assert "/cells/filter.sp" not in committed and committed.count(".subckt filter ") == 1
    try:
        cells_wells.deck(filter_text=".subckt filter a b\nr1 a b 1k\n.ends filter\n")
    except cells_wells.GenerateError:
        return
    raise AssertionError("a filter without units was accepted")
