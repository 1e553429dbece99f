# ==================================================================================================
# lookup.py   Interpolation in the sg13_lv device tables
# ==================================================================================================

import bisect
import math

TEXT_COLUMNS = ("process", "device")


class TableError(ValueError):
    pass


# ---- CSV reading ---------------------------------------------------------------------------------

def read_csv(path, required=()):
    """Header and rows of a table file. Comment lines start with '#'."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            header = fields
            if len(set(header)) != len(header) or any(not name for name in header):
                raise TableError("%s:%d: bad header" % (path, number))
            missing = [name for name in required if name not in header]
            if missing:
                raise TableError("%s: columns missing: %s" % (path, ", ".join(missing)))
            continue
        if len(fields) != len(header):
            raise TableError("%s:%d: %d fields, expected %d" % (path, number, len(fields), len(header)))
        row = {}
        for name, field in zip(header, fields):
            if name in TEXT_COLUMNS:
                if not field.isalnum():
                    raise TableError("%s:%d: bad %s '%s'" % (path, number, name, field))
                row[name] = field
                continue
            try:
                value = float(field)
            except ValueError:
                raise TableError("%s:%d: '%s' is not a number" % (path, number, field))
            if not math.isfinite(value):
                raise TableError("%s:%d: '%s' is not finite" % (path, number, field))
            row[name] = value
        rows.append(row)

    if header is None or not rows:
        raise TableError("%s: no data" % path)
    return header, rows


def bracket(grid, value, what):
    """Index k and weight t with value = grid[k] + t * (grid[k+1] - grid[k])."""
    if len(grid) < 2 or value < grid[0] - 1e-12 or value > grid[-1] + 1e-12:
        raise TableError("%s %g outside the table (%g .. %g)" % (what, value, grid[0], grid[-1]))
    k = min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)
    return k, (value - grid[k]) / (grid[k + 1] - grid[k])


def worst(values, higher_is_worse):
    """Key and value of the worst entry of a mapping."""
    if not values:
        raise TableError("nothing to pick a worst from")
    pick = max if higher_is_worse else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


# ---- MOS gm/ID tables ----------------------------------------------------------------------------

class MosTable:
    """One of tables/pmos_gmid.csv or tables/nmos_gmid.csv."""

    LINEAR = ("eta", "vth", "ic", "va_02", "va_04")

    def __init__(self, path):
        required = ("process", "temp_c", "l_um", "vfwd", "vgs", "id_sq", "gm_id") + self.LINEAR
        _, rows = read_csv(path, required)

        groups = {}
        for row in rows:
            key = (row["process"], row["temp_c"], row["l_um"])
            groups.setdefault(key, {}).setdefault(row["vfwd"], []).append(row)

        self.curves = {}
        for key, by_bias in groups.items():
            grids = set()
            for vfwd, curve in by_bias.items():
                curve.sort(key=lambda row: row["vgs"])
                gates = tuple(row["vgs"] for row in curve)
                if len(gates) < 2 or len(set(gates)) != len(gates):
                    raise TableError("%s: bad vgs grid at %s vfwd=%g" % (path, key, vfwd))
                if any(row["id_sq"] <= 0 or row["gm_id"] <= 0 for row in curve):
                    raise TableError("%s: non-positive id_sq or gm_id at %s vfwd=%g" % (path, key, vfwd))
                grids.add(gates)
            if len(grids) != 1:
                raise TableError("%s: vgs grids differ at %s" % (path, key))
            self.curves[key] = {vfwd: by_bias[vfwd] for vfwd in sorted(by_bias)}

    def lengths(self, process, temp_c):
        return sorted(l_um for (name, temp, l_um) in self.curves if name == process and temp == temp_c)

    def gate_range(self, process, temp_c):
        lengths = self.lengths(process, temp_c)
        if not lengths:
            raise TableError("no data for %s at %g C" % (process, temp_c))
        curve = next(iter(self.curves[(process, temp_c, lengths[0])].values()))
        return curve[0]["vgs"], curve[-1]["vgs"]

    def point(self, process, temp_c, l_um, vfwd, vgs):
        """Interpolated id_sq, gm_id, eta, vth, ic, va_02 and va_04 at one bias."""
        lengths = self.lengths(process, temp_c)
        if not lengths:
            raise TableError("no data for %s at %g C" % (process, temp_c))
        if l_um in lengths:
            return self._at_length(process, temp_c, l_um, vfwd, vgs)

        logs = [math.log(length) for length in lengths]
        k, t = bracket(logs, math.log(l_um), "l_um")
        short = self._at_length(process, temp_c, lengths[k], vfwd, vgs)
        long = self._at_length(process, temp_c, lengths[k + 1], vfwd, vgs)
        return blend(short, long, t)

    def vgs_at(self, process, temp_c, l_um, vfwd, id_sq):
        """Gate voltage at which the current per square is id_sq, by bisection."""
        low, high = self.gate_range(process, temp_c)
        target = math.log(id_sq)
        if not (math.log(self.point(process, temp_c, l_um, vfwd, low)["id_sq"]) <= target
                <= math.log(self.point(process, temp_c, l_um, vfwd, high)["id_sq"])):
            raise TableError("id_sq %g outside the vgs range of the table" % id_sq)
        for _ in range(60):
            middle = 0.5 * (low + high)
            if math.log(self.point(process, temp_c, l_um, vfwd, middle)["id_sq"]) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def at_current(self, process, temp_c, l_um, vfwd, id_sq):
        vgs = self.vgs_at(process, temp_c, l_um, vfwd, id_sq)
        values = self.point(process, temp_c, l_um, vfwd, vgs)
        values["vgs"] = vgs
        return values

    def _at_length(self, process, temp_c, l_um, vfwd, vgs):
        by_bias = self.curves[(process, temp_c, l_um)]
        biases = list(by_bias)
        k, t = bracket(biases, vfwd, "vfwd")
        return blend(along_gate(by_bias[biases[k]], vgs), along_gate(by_bias[biases[k + 1]], vgs), t)


def along_gate(curve, vgs):
    """One curve at vgs: Hermite in ln ID with gm/ID as slope, ID/gm and the rest linear."""
    gates = [row["vgs"] for row in curve]
    k, t = bracket(gates, vgs, "vgs")
    first, second = curve[k], curve[k + 1]
    step = gates[k + 1] - gates[k]

    h00 = 2 * t ** 3 - 3 * t ** 2 + 1
    h10 = t ** 3 - 2 * t ** 2 + t
    h01 = -2 * t ** 3 + 3 * t ** 2
    h11 = t ** 3 - t ** 2
    log_id = (h00 * math.log(first["id_sq"]) + h10 * step * first["gm_id"]
              + h01 * math.log(second["id_sq"]) + h11 * step * second["gm_id"])

    values = {"id_sq": math.exp(log_id),
              "gm_id": 1.0 / ((1 - t) / first["gm_id"] + t / second["gm_id"])}
    for name in MosTable.LINEAR:
        values[name] = (1 - t) * first[name] + t * second[name]
    return values


def blend(first, second, t):
    """Weighted mix of two points: ln ID, ID/gm and the rest linear."""
    values = {"id_sq": math.exp((1 - t) * math.log(first["id_sq"]) + t * math.log(second["id_sq"])),
              "gm_id": 1.0 / ((1 - t) / first["gm_id"] + t / second["gm_id"])}
    for name in first:
        if name not in values:
            values[name] = (1 - t) * first[name] + t * second[name]
    return values


# ---- PMOS bulk junction --------------------------------------------------------------------------

class JunctionTable:
    """tables/pmos_bulk_junction.csv, current out of the bulk terminal."""

    COLUMNS = ("ib_vds0", "ib_vds02")

    def __init__(self, path):
        _, rows = read_csv(path, ("process", "temp_c", "w_um", "vfwd") + self.COLUMNS)
        self.curves = {}
        for row in rows:
            self.curves.setdefault((row["process"], row["temp_c"], row["w_um"]), []).append(row)
        for curve in self.curves.values():
            curve.sort(key=lambda row: row["vfwd"])

    def current(self, process, temp_c, w_um, vfwd, column="ib_vds0"):
        """Bulk current of one device of width w_um.

        The kit derives junction area and perimeter linearly from W, so the current is linear in W and
        widths outside the tabulated ones are extrapolated along the nearest two.
        """
        if column not in self.COLUMNS:
            raise TableError("unknown column %s" % column)
        widths = sorted(width for (name, temp, width) in self.curves if name == process and temp == temp_c)
        if len(widths) < 2:
            raise TableError("need two widths for %s at %g C" % (process, temp_c))
        k = min(max(bisect.bisect_right(widths, w_um) - 1, 0), len(widths) - 2)
        narrow = self._along_bias(self.curves[(process, temp_c, widths[k])], vfwd, column)
        wide = self._along_bias(self.curves[(process, temp_c, widths[k + 1])], vfwd, column)
        return narrow + (wide - narrow) * (w_um - widths[k]) / (widths[k + 1] - widths[k])

    @staticmethod
    def _along_bias(curve, vfwd, column):
        k, t = bracket([row["vfwd"] for row in curve], vfwd, "vfwd")
        low, high = curve[k][column], curve[k + 1][column]

        # Forward current grows exponentially, so positive pairs are interpolated in ln I.
        if low > 0 and high > 0:
            return math.exp((1 - t) * math.log(low) + t * math.log(high))
        return (1 - t) * low + t * high


# ---- Unit devices --------------------------------------------------------------------------------

class UnitTable:
    """tables/unit_devices.csv, single devices at 10 nA."""

    def __init__(self, path):
        _, rows = read_csv(path, ("device", "process", "temp_c", "w_um", "l_um", "vds", "vgs", "gm_id",
                                  "eta", "va"))
        self.rows = {(row["device"], row["process"], row["temp_c"], row["l_um"], row["vds"]): row
                     for row in rows}

    def get(self, device, process, temp_c, l_um, vds):
        key = (device, process, temp_c, l_um, vds)
        if key not in self.rows:
            raise TableError("no unit device row for %s" % (key,))
        return self.rows[key]
