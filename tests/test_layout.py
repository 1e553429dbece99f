#!/usr/bin/env python3
# ==================================================================================================
# test_layout.py   Rules and centroids of the core layout script
# ==================================================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import gm_core  # noqa: E402


def raises(error, function, *arguments):
    try:
        function(*arguments)
    except error:
        return True
    return False


def test_wide_space_known_answers():
    cases = [
        ("Metal1", 0.30, 5.0, 0.18), ("Metal1", 0.31, 5.0, 0.22), ("Metal1", 0.31, 1.0, 0.18),
        ("Metal1", 10.5, 10.5, 0.6), ("Metal1", 10.5, 9.0, 0.22),
        ("Metal2", 0.39, 5.0, 0.21), ("Metal2", 0.40, 5.0, 0.24), ("Metal2", 12.0, 12.0, 0.6),
        ("Metal3", 0.60, 50.0, 0.24),
    ]
    for metal, width, run, space in cases:
        found = gm_core.wide_space(metal, width, run)
        assert abs(found - space) < 1e-9, f"{metal} {width} um over {run} um: {found}, not {space}"


def test_wide_space_refuses_unknown_metal():
    assert raises(KeyError, gm_core.wide_space, "Metal9", 1.0, 5.0)


def test_centroid_known_answer():
    assert gm_core.centroid([(0.0, 0.0), (2.0, 4.0)]) == (1.0, 2.0)
    assert gm_core.centroid([(2.0, 4.0), (0.0, 0.0)]) == (1.0, 2.0)
    assert gm_core.centroid([(-3.0, 1.0), (1.0, -5.0), (5.0, 1.0)]) == (1.0, -1.0)
    assert raises(ZeroDivisionError, gm_core.centroid, [])


def fingers_by_net(drawing):
    nets = {}
    for net, x, y in drawing.fingers:
        nets.setdefault(net, []).append((x, y))
    return nets


def test_inputs_share_one_centroid():
    drawing, _ = gm_core.draw()
    nets = fingers_by_net(drawing)
    assert sorted(nets) == ["inn", "inp"]
    assert len(nets["inp"]) == len(nets["inn"]) == 6
    (xp, yp), (xn, yn) = gm_core.centroid(nets["inp"]), gm_core.centroid(nets["inn"])
    assert abs(xp - xn) < 1e-6 and abs(yp - yn) < 1e-6, f"inp at ({xp}, {yp}), inn at ({xn}, {yn})"


def test_every_input_device_has_its_own_well():
    drawing, _ = gm_core.draw()
    assert len(drawing.wells["inp"]) == len(drawing.wells["inn"]) == 2
    wells = [shape for net in ("inp", "inn") for shape in drawing.wells[net]]
    for k, first in enumerate(wells):
        for second in wells[k + 1:]:
            (a0, b0), (a1, b1) = first.bounding_box()
            (c0, d0), (c1, d1) = second.bounding_box()
            apart = max(c0 - a1, a0 - c1, d0 - b1, b0 - d1)
            assert apart >= gm_core.NWELL_SPACE - 1e-9, f"wells {apart} um apart"


def test_swapped_well_moves_the_centroid():
    saved = gm_core.ROWS
    try:
        gm_core.ROWS = [("xb1", 1, "inp", "s1", "dp")] + saved[1:]
        drawing, _ = gm_core.draw()
        nets = fingers_by_net(drawing)
        assert len(nets["inp"]) == 7 and len(nets["inn"]) == 5
        assert gm_core.centroid(nets["inp"])[1] != gm_core.centroid(nets["inn"])[1]
    finally:
        gm_core.ROWS = saved
