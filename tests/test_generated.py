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
