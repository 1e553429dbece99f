#!/usr/bin/env python3
# ==================================================================================================
# gm_core.py   Common-centroid layout of the doublet core
# ==================================================================================================
"""Draws gm_core with gdstk and writes it to the GDS file named on the command line."""

import argparse
import os
import sys

import gdstk

# ---- kit layers (GDS layer, datatype) ------------------------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
NWELL    = (31, 0)
M3_LABEL = (30, 25)

# ---- kit rules (um) ------------------------------------------------------------------------------
GRID          = 0.005
CONT_SIZE     = 0.16    # Cnt.a
CONT_SPACE    = 0.18    # Cnt.b
VIA_SIZE      = 0.19    # V1.a, Vn.a
GATE_ENDCAP   = 0.18    # Gat.c
PSD_ON_GATE   = 0.3     # pSD.i
NWELL_SPACE   = 1.8     # NW.b1, wells on different nets
NWELL_TO_PTAP = 0.24    # NW.f
TIE_REACH     = 20.0    # LU.a, LU.b
TIE_CONT_GAP  = 6.0     # LU.c, LU.d

# wide-line spacing: (width above, parallel run above, space)
MIN_SPACE  = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}
WIDE_SPACE = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],     # M1.e, M1.f
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],    # Mn.e, Mn.f
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
}

# ---- devices -------------------------------------------------------------------------------------
FINGER_W = 5.0
FINGER_L = 40.0
BIG      = 5       # fingers of xa1 and xb2

# name, fingers, well, source, drain; rows from top to bottom, centred on x = 0
ROWS = [
    ("xb1", 1,   "inn", "s1", "dp"),
    ("xa1", BIG, "inp", "s1", "dn"),
    ("xb2", BIG, "inn", "s2", "dp"),
    ("xa2", 1,   "inp", "s2", "dn"),
]

# ---- geometry (um, from a row's active centre) ---------------------------------------------------
SD_WIDTH    = 0.5      # diffusion between gates and at the ends
STRAP_WIDTH = 0.26     # Metal1 over a contact line
STRAP_REACH = 2.3      # half height of the S/D straps
GATE_CONT_Y = FINGER_W / 2 + 0.2
GATE_TOP    = FINGER_W / 2 + 0.5
NTAP_GAP    = 0.5      # P+ Activ to the well tie
NTAP_HEIGHT = 0.6
WELL_MARGIN = 0.5      # well beyond its Activ
WELL_GAP    = NWELL_SPACE + 0.2
PTAP_HEIGHT = 0.5
TIE_PITCH   = 1.0      # contacts along a tie or a gate
TRACK_WIDTH = 0.8
TRACK_THIN  = 0.56
SPINE_WIDTH = 0.6

WELL_ABOVE  = FINGER_W / 2 + WELL_MARGIN
WELL_BELOW  = FINGER_W / 2 + NTAP_GAP + NTAP_HEIGHT + WELL_MARGIN
GATE_Y      = GATE_CONT_Y + CONT_SIZE / 2
TIE_Y       = -(FINGER_W / 2 + NTAP_GAP + NTAP_HEIGHT / 2)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def wide_space(metal, width, run):
    """Least space beside a line of this width over this parallel run."""
    space = MIN_SPACE[metal]
    for over_width, over_run, wide in WIDE_SPACE[metal]:
        if width > over_width and run > over_run:
            space = max(space, wide)
    return space


# Metal2 tracks over a row (role, centre, width) and Metal3 spines. The spines are mirrored about
# x = 0, so that each pair of nets sees the same neighbours.
TRACK_PITCH = TRACK_WIDTH + wide_space("Metal2", TRACK_WIDTH, FINGER_L)
TRACKS      = [("gate", GATE_Y, TRACK_THIN), ("vdd", TRACK_PITCH, TRACK_WIDTH), ("source", 0.0, TRACK_WIDTH),
               ("drain", -TRACK_PITCH, TRACK_WIDTH), ("well", TIE_Y, TRACK_THIN)]
SPINES      = ["inp", "dn", "s1", "VDD", "g", "VSS", "s2", "dp", "inn"]


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def spread(x0, x1, step):
    count = max(1, int((x1 - x0) / step))
    return [x0 + (k + 0.5) * (x1 - x0) / count for k in range(count)]


def check_spacing(run):
    """Tracks and straps keep the wide-line space of their widths over a row's run."""
    ordered = sorted(TRACKS, key=lambda track: track[1])
    for (_, low, low_width), (_, high, high_width) in zip(ordered, ordered[1:]):
        gap = (high - high_width / 2) - (low + low_width / 2)
        assert gap >= wide_space("Metal2", max(low_width, high_width), run), f"Metal2 tracks {gap:.3f} um apart"
    gap = (GATE_Y - STRAP_WIDTH / 2) - STRAP_REACH
    assert gap >= wide_space("Metal1", STRAP_WIDTH, FINGER_L), f"gate strip {gap:.3f} um from the straps"
    assert FINGER_W + NTAP_GAP < TIE_REACH and TIE_PITCH < TIE_CONT_GAP


def row_heights():
    """Row centres that put the inp and inn fingers on one centroid in both axes.

    Every row has the same orientation. The big rows sit as close as their wells allow, and the
    single fingers go BIG times as far out, since BIG * (y_xa1 - y_xb2) = y_xb1 - y_xa2. Each
    sub-pair's own two devices then sit about 18 um apart in y, so a threshold gradient along y
    still leaves an input offset near 36 um times the gradient over eta.
    """
    inner = (WELL_ABOVE + WELL_BELOW + WELL_GAP) / 2
    return [BIG * inner, inner, -inner, -BIG * inner]


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.fingers = []    # (well net, x, y) of every input finger
        self.wells = {}      # net: [well rectangles]

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
        self.cell.add(shape)
        return shape

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x0, y0, x1, y1):
        """A line of contacts along the long side of a box, centred in it."""
        along_x = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if along_x else (y1 - y0)
        count = max(1, int((length - CONT_SIZE) / TIE_PITCH) + 1)
        first = ((x0 + x1) if along_x else (y0 + y1)) / 2 - (count - 1) * TIE_PITCH / 2
        for k in range(count):
            at = first + k * TIE_PITCH
            x, y = (at, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, at)
            self.square(CONT, x, y, CONT_SIZE)

    def contact_column(self, x, y0, y1):
        pitch = CONT_SIZE + CONT_SPACE + 0.02
        count = int((y1 - y0 - CONT_SIZE) / pitch) + 1
        first = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square(CONT, x, first + k * pitch, CONT_SIZE)

    # ---- fingers sharing diffusion ---------------------------------------------------------------
    def fingers_row(self, x_left, y, count, well, dummy=False):
        """count fingers from x_left, source first. A dummy ties every terminal to its well tie."""
        pitch = FINGER_L + SD_WIDTH
        x_right = x_left + count * pitch + SD_WIDTH
        half = FINGER_W / 2
        self.box(ACTIV, x_left, y - half, x_right, y + half)
        self.box(PSD, x_left - PSD_ON_GATE, y - half - PSD_ON_GATE, x_right + PSD_ON_GATE, y + half + PSD_ON_GATE)

        # gates
        for k in range(count):
            gate_left = x_left + SD_WIDTH + k * pitch
            self.box(GATPOLY, gate_left, y - half - GATE_ENDCAP, gate_left + FINGER_L, y + GATE_TOP)
            self.contacts(gate_left + 0.3, y + GATE_CONT_Y, gate_left + FINGER_L - 0.3, y + GATE_CONT_Y + CONT_SIZE)
            if not dummy:
                self.fingers.append((well, gate_left + FINGER_L / 2, y))
        inset = 0 if dummy else SD_WIDTH
        self.box(METAL1, x_left + inset, y + GATE_Y - STRAP_WIDTH / 2, x_right - inset, y + GATE_Y + STRAP_WIDTH / 2)

        # source and drain straps
        centres = []
        for k in range(count + 1):
            x = x_left + SD_WIDTH / 2 + k * pitch
            self.contact_column(x, y - STRAP_REACH + 0.05, y + STRAP_REACH - 0.05)
            top, bottom = (y + GATE_Y, y + TIE_Y) if dummy else (y + STRAP_REACH, y - STRAP_REACH)
            self.box(METAL1, x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top)
            centres.append(x)

        # well tie and well
        tie_top = y + TIE_Y + NTAP_HEIGHT / 2
        self.box(ACTIV, x_left, tie_top - NTAP_HEIGHT, x_right, tie_top)
        self.contacts(x_left + 0.1, tie_top - NTAP_HEIGHT, x_right - 0.1, tie_top)
        self.box(METAL1, x_left, y + TIE_Y - STRAP_WIDTH / 2, x_right, y + TIE_Y + STRAP_WIDTH / 2)
        shape = self.box(NWELL, x_left - WELL_MARGIN, y - WELL_BELOW, x_right + WELL_MARGIN, y + WELL_ABOVE)
        self.wells.setdefault(well, []).append(shape)
        return centres, x_right

    def row(self, count, well, source, drain, y):
        """A device row closed by a dummy at each end, and its Metal2 tracks. Returns {net: track y}."""
        pitch = FINGER_L + SD_WIDTH
        x_left = -(count * pitch + SD_WIDTH) / 2
        tracks = {role: y + centre for role, centre, _ in TRACKS}
        centres, x_right = self.fingers_row(x_left, y, count, well)
        for k, x in enumerate(centres):
            self.square(VIA1, x, tracks["source" if k % 2 == 0 else "drain"], VIA_SIZE)
        for x in spread(x_left + SD_WIDTH, x_right - SD_WIDTH, 5.0):
            self.square(VIA1, x, tracks["gate"], VIA_SIZE)
            self.square(VIA1, x, tracks["well"], VIA_SIZE)

        # dummies, each in a well of its own on VDD
        dummy_length = pitch + SD_WIDTH
        gap = 2 * WELL_MARGIN + WELL_GAP
        starts = (x_left - gap - dummy_length, x_right + gap)
        for start in starts:
            straps, _ = self.fingers_row(start, y, 1, "VDD", dummy=True)
            for x in straps:
                self.square(VIA1, x, tracks["vdd"], VIA_SIZE)

        # tracks run the whole row, so that every spine crosses them
        x0, x1 = starts[0], starts[1] + dummy_length
        check_spacing(x1 - x0)
        for role, centre, width in TRACKS:
            self.box(METAL2, x0, y + centre - width / 2, x1, y + centre + width / 2)
        nets = {"gate": "g", "vdd": "VDD", "source": source, "drain": drain, "well": well}
        return x0 - WELL_MARGIN, x1 + WELL_MARGIN, {nets[role]: at for role, at in tracks.items()}

    def ptap(self, x0, y0, x1, y1, clear):
        """A P+ substrate tie. Its contacts keep clear of the ends, where crossing ties bring their own."""
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        if (x1 - x0) > (y1 - y0):
            self.contacts(x0 + clear, y0, x1 - clear, y1)
            self.box(METAL1, x0, (y0 + y1) / 2 - STRAP_WIDTH / 2, x1, (y0 + y1) / 2 + STRAP_WIDTH / 2)
        else:
            self.contacts(x0, y0 + clear, x1, y1 - clear)
            self.box(METAL1, (x0 + x1) / 2 - STRAP_WIDTH / 2, y0, (x0 + x1) / 2 + STRAP_WIDTH / 2, y1)


def draw():
    drawing = Drawing("gm_core")
    heights = row_heights()
    extents, crossings = [], []
    for (_, count, well, source, drain), y in zip(ROWS, heights):
        x0, x1, tracks = drawing.row(count, well, source, drain, y)
        extents.append((x0, x1))
        crossings.append(tracks)

    # ---- substrate ties ----
    # The wells hold the only N+ (their ties), so LU.b finds nothing to reach. A ring and a row in
    # every gap between device rows still tie the substrate to VSS beside every well.
    margin = NWELL_TO_PTAP + 0.5
    x_low = min(x0 for x0, _ in extents) - margin
    x_high = max(x1 for _, x1 in extents) + margin
    rows = [heights[0] + max(WELL_ABOVE, GATE_TOP) + margin]
    for upper, lower in zip(heights, heights[1:]):
        rows.append((upper - WELL_BELOW + lower + WELL_ABOVE - PTAP_HEIGHT) / 2)
    rows.append(heights[-1] - WELL_BELOW - margin - PTAP_HEIGHT)
    clear = PTAP_HEIGHT + 0.3
    for y in rows:
        drawing.ptap(x_low, y, x_high, y + PTAP_HEIGHT, clear)
    for x in (x_low, x_high - PTAP_HEIGHT):
        for upper, lower in zip(rows, rows[1:]):
            drawing.ptap(x, lower, x + PTAP_HEIGHT, upper + PTAP_HEIGHT, clear)
    assert max(upper - lower for upper, lower in zip(rows, rows[1:])) < 2 * TIE_REACH
    bottom, top = rows[-1], rows[0] + PTAP_HEIGHT

    # ---- spines ----
    pitch = SPINE_WIDTH + wide_space("Metal3", SPINE_WIDTH, top - bottom)
    for k, net in enumerate(SPINES):
        x = (k - (len(SPINES) - 1) / 2) * pitch
        drawing.box(METAL3, x - SPINE_WIDTH / 2, bottom, x + SPINE_WIDTH / 2, top)
        for tracks in crossings:
            if net in tracks:
                drawing.square(VIA2, x, tracks[net], VIA_SIZE)
        if net == "VSS":
            for y in rows:
                centre = y + PTAP_HEIGHT / 2
                drawing.square(VIA1, x, centre, VIA_SIZE)
                drawing.square(METAL2, x, centre, SPINE_WIDTH)
                drawing.square(VIA2, x, centre, VIA_SIZE)
        drawing.cell.add(gdstk.Label(net, (snap(x), snap(top - PTAP_HEIGHT)), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
    return drawing, (x_low, bottom, x_high, top)


def report(drawing, bounds):
    for net in ("inp", "inn"):
        points = [(x, y) for well, x, y in drawing.fingers if well == net]
        x, y = centroid(points)
        print(f"centroid {net} = ({round(x, 4) + 0.0:.4f}, {round(y, 4) + 0.0:.4f}) um over {len(points)} fingers")
    for net in ("inp", "inn"):
        area = sum(shape.area() for shape in drawing.wells[net])
        edge = sum(shape.perimeter() for shape in drawing.wells[net])
        print(f"nwell {net} = {area:.1f} um^2 and {edge:.1f} um of edge in {len(drawing.wells[net])} wells")
    width, height = bounds[2] - bounds[0], bounds[3] - bounds[1]
    print(f"area = {width:.2f} um x {height:.2f} um = {width * height:.0f} um^2")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file to write")
    arguments = parser.parse_args()
    drawing, bounds = draw()
    library = gdstk.Library("gm_core", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    os.makedirs(os.path.dirname(os.path.abspath(arguments.gds)), exist_ok=True)
    library.write_gds(arguments.gds)
    report(drawing, bounds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
