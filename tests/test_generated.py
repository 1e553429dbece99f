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
    for unit in make_testmode.UNITS:
        assert f"ires_{unit.lower()}" in deck
    assert deck.count("[ids]") >= 10 * 8
