#!/usr/bin/env python3
# ==================================================================================================
# cells_wells.py   Writes benches/lib/cells_wells.sp, the cells with well ammeters
# ==================================================================================================
"""Copies the cell list of benches/lib/cells.sp with the filter inlined and an ammeter in series with
the inp and inn port of every unit, whose DC current is the current of that unit's wells."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELLS = os.path.join(ROOT, "benches", "lib", "cells.sp")
FILTER = os.path.join(ROOT, "cells", "filter.sp")
OUTPUT = os.path.join(ROOT, "benches", "lib", "cells_wells.sp")
UNIT_CELLS = ("gm_unit", "gm_input")

HEADER = """* ==================================================================================================
* cells_wells.sp   Every cell, the filter with an ammeter on each unit's wells
* ==================================================================================================
*
* Written by benches/lib/cells_wells.py from benches/lib/cells.sp and cells/filter.sp. Edit those,
* not this file, and run the script again. Ammeter vw_<unit>_p carries the current from the
* filter's net into the unit's inp port, and vw_<unit>_n into its inn port.
"""


class GenerateError(Exception):
    pass


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ammeter_lines(line):
    """A unit's instance line with its two input ports moved behind ammeters, or None."""
    code, _, comment = line.partition(";")
    fields = code.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    cells = [index for index, field in enumerate(fields) if field.lower() in UNIT_CELLS]
    if not cells:
        return None
    if cells[0] < 3:
        raise GenerateError(f"unit line with too few ports: {line.strip()}")
    unit = fields[0][1:].lower()
    positive, negative = f"w_{unit}_p", f"w_{unit}_n"
    meters = [f"vw_{unit}_p {fields[1]} {positive} 0", f"vw_{unit}_n {fields[2]} {negative} 0"]
    fields[1], fields[2] = positive, negative
    instance = " ".join(fields) + (f"   ;{comment}" if comment else "")
    return meters + [instance]


def filter_copy(text):
    """The filter subcircuit with the ammeters, and the number of units that got them."""
    output, units, inside = [], 0, False
    for line in logical_lines(text):
        if re.match(r"\s*\.subckt\s+filter\b", line, re.IGNORECASE):
            inside = True
        if inside:
            lines = ammeter_lines(line)
            if lines:
                units += 1
                output += lines
                continue
            output.append(line)
        if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            inside = False
    if not units:
        raise GenerateError("no unit found in the filter")
    return "\n".join(output) + "\n", units


def deck(cells_text=None, filter_text=None):
    cells_text = cells_text if cells_text is not None else open(CELLS).read()
    filter_text = filter_text if filter_text is not None else open(FILTER).read()
    body, _ = filter_copy(filter_text)
    lines, placed = [HEADER], False
    for line in cells_text.splitlines():
        if not line.lower().startswith(".include"):
            continue
        if line.split()[-1].endswith("/cells/filter.sp"):
            lines.append(body)
            placed = True
        else:
            lines.append(line)
    if not placed:
        raise GenerateError("benches/lib/cells.sp does not include cells/filter.sp")
    return "\n".join(lines) + "\n"


def main():
    try:
        text = deck()
    except GenerateError as error:
        print(f"cells_wells.py: {error}", file=sys.stderr)
        return 1
    with open(OUTPUT, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
