#!/usr/bin/env python3
# ==================================================================================================
# test_flow_report.py   Known-answer tests of the flow report parser
# ==================================================================================================

import contextlib
import io
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_report  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "seq_flow")
REPORTS = os.path.join("reports", "ihp-sg13g2", "seq", "base")
LOGS = os.path.join("logs", "ihp-sg13g2", "seq", "base")
CORNERS = ["slow", "fast"]


def close(value, expected, tolerance=1e-9):
    assert abs(value - expected) <= tolerance, f"{value} against {expected}"


def raises(function, *arguments):
    try:
        function(*arguments)
    except flow_report.FlowReportError as error:
        return str(error)
    raise AssertionError(f"{function.__name__} accepted a bad input")


def run(argv):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = flow_report.main(argv)
    return status, output.getvalue(), errors.getvalue()


@contextlib.contextmanager
def case_copy():
    with tempfile.TemporaryDirectory() as folder:
        work = os.path.join(folder, "work")
        shutil.copytree(CASE, work)
        yield work


def edit(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert old in text, f"{old!r} not in {path}"
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))


# ---- Corner report writer ------------------------------------------------------------------------

def path_text(kind, corner, slack):
    status = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: pins[2] (input port clocked by tck)\n"
            f"Endpoint: ctl[23] (output port clocked by tck)\n"
            f"Path Group: tck\n"
            f"Path Type: {kind}\n"
            f"Corner: {corner}\n\n"
            f"-------------------------------------------------------------\n"
            f"{slack:19.4f}   slack ({status})\n\n\n")


def corner_report(folder, slacks, order):
    text = ("\n" + "=" * 74 + "\nparasitics\n" + "-" * 74 + "\n"
            "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n")
    for corner in order:
        for check, kind in (("setup", "max"), ("hold", "min")):
            text += "\n" + "=" * 74 + f"\ncorner {corner} {check}\n" + "-" * 74 + "\n"
            text += "".join(path_text(kind, corner, slack) for slack in slacks[corner][check])
    path = os.path.join(folder, "6_corners.rpt")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ---- Known reports -------------------------------------------------------------------------------

def test_known_reports():
    result = flow_report.figures(CASE, CORNERS)
    # 2 routing, 3 antenna pins, 1 slew, 4 capacitance and 3 DRC markers, without the density ones
    assert result["route_violations"] == 2
    assert result["antenna_violations"] == 3
    assert result["max_slew_violation_count"] == 1
    assert result["max_cap_violation_count"] == 4
    assert result["drc_violations"] == 3
    assert result["density_markers"] == 2
    assert result["violations"] == 13
    close(result["setup_slack_slow_ns"], 12.5)
    close(result["hold_slack_slow_ns"], 0.75)
    close(result["setup_slack_fast_ns"], 20.0)
    close(result["hold_slack_fast_ns"], -0.0625)
    close(result["setup_slack_ns"], 12.5)
    close(result["hold_slack_ns"], -0.0625)


def test_command_prints_figures():
    status, output, _ = run([CASE])
    assert status == 0
    lines = dict(line.split(" = ") for line in output.splitlines())
    assert lines["violations"] == "13"
    assert lines["setup_slack_ns"] == "12.5000"
    assert lines["hold_slack_ns"] == "-0.0625"


# ---- Worst over corners --------------------------------------------------------------------------

def test_worst_corner_in_either_order():
    with tempfile.TemporaryDirectory() as folder:
        slow_worse = {"slow": {"setup": [3.5, 9.0], "hold": [0.25]},
                      "fast": {"setup": [7.0], "hold": [0.5, 0.125]}}
        fast_worse = {"slow": {"setup": [7.0], "hold": [0.5, 0.125]},
                      "fast": {"setup": [3.5, 9.0], "hold": [0.25]}}
        for order in (["slow", "fast"], ["fast", "slow"]):
            for slacks in (slow_worse, fast_worse):
                path = corner_report(folder, slacks, order)
                found = flow_report.corner_slacks(path, CORNERS)
                setup, hold = flow_report.worst_slacks(found)
                close(setup, 3.5)
                close(hold, 0.125)
                setup_corner = "slow" if slacks is slow_worse else "fast"
                close(found[setup_corner]["setup"], 3.5)

        # a violated path is negative and wins over a met one
        path = corner_report(folder, {"slow": {"setup": [1.5], "hold": [-0.25, 0.5]},
                                      "fast": {"setup": [-2.0], "hold": [0.125]}}, CORNERS)
        setup, hold = flow_report.worst_slacks(flow_report.corner_slacks(path, CORNERS))
        close(setup, -2.0)
        close(hold, -0.25)


# ---- Missing and garbled input -------------------------------------------------------------------

def test_missing_report_fails():
    names = [os.path.join(REPORTS, name) for name in
             ("5_route_drc.rpt", "drt_antennas.log", "6_finish.rpt", "6_drc.lyrdb", "6_corners.rpt")]
    names.append(os.path.join(LOGS, "5_2_route.log"))
    for name in names:
        with case_copy() as work:
            os.remove(os.path.join(work, name))
            assert os.path.basename(name) in raises(flow_report.figures, work, CORNERS)
            status, output, errors = run([work])
            assert status == 1 and output == "" and "flow_report:" in errors


def test_missing_corner_or_section_fails():
    raises(flow_report.figures, CASE, ["slow", "typical"])
    status, _, _ = run([CASE, "--corners", ","])
    assert status == 1
    with case_copy() as work:
        edit(os.path.join(work, REPORTS, "6_corners.rpt"), "corner fast hold", "corner fast other")
        raises(flow_report.figures, work, CORNERS)
    with case_copy() as work:
        edit(os.path.join(work, REPORTS, "6_finish.rpt"), "finish max_cap_violation_count",
             "finish max_cap_count")
        raises(flow_report.figures, work, CORNERS)


def test_garbled_report_fails():
    garbles = [
        (REPORTS, "5_route_drc.rpt", "violation type: Short", "Short at Metal3"),
        (LOGS, "5_2_route.log", "Number of violations = 2.", "Number of violations = 4."),
        (LOGS, "5_2_route.log", "Found 3 pin violations.", "Found 0 pin violations."),
        (REPORTS, "6_finish.rpt", "max slew violation count 1", "max slew violation count one"),
        (REPORTS, "6_drc.lyrdb", "</report-database>", ""),
        (REPORTS, "6_drc.lyrdb", "<category>'V1.a'</category>", "<category>'V9.z'</category>"),
        (REPORTS, "6_corners.rpt", "12.5000   slack (MET)", "12.5.00   slack (MET)"),
        (REPORTS, "6_corners.rpt", "Corner: slow", "Corner: fast"),
        (REPORTS, "6_corners.rpt", "Path Type: min", "Path Type: max"),
        (REPORTS, "6_corners.rpt", "-" * 74 + "\nStartpoint", "Startpoint"),
        (REPORTS, "6_corners.rpt", "Found 0 partially", "Found 2 partially"),
        (REPORTS, "6_corners.rpt", "\nparasitics\n", "\nannotation\n"),
    ]
    for folder, name, old, new in garbles:
        with case_copy() as work:
            edit(os.path.join(work, folder, name), old, new)
            raises(flow_report.figures, work, CORNERS)

    # an empty antenna report beside a count of three pins
    with case_copy() as work:
        with open(os.path.join(work, REPORTS, "drt_antennas.log"), "w"):
            pass
        raises(flow_report.figures, work, CORNERS)
