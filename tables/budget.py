#!/usr/bin/env python3
# ==================================================================================================
# budget.py   Device figures for the budget recheck
# ==================================================================================================

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lookup import JunctionTable, MosTable, TableError, UnitTable, worst  # noqa: E402

CORNERS = {"tt": ("tt", 27), "slow": ("ss", 0), "fast": ("ff", 70)}
PLAN_ETA = 0.13
PAIR_CURRENT = 25e-9
PAIR_LENGTH_UM = 20
PAIR_RATIOS = (0.1, 1.0)
VFWD_POINTS = (0.0, 0.15, 0.25)
GMB_TARGET = 78e-9
INPUT_VFWD = 0.15


def inversion_point(table, process, temp_c, l_um, vfwd, level):
    """Gate voltage at which the inversion hint reaches level, by bisection."""
    low, high = table.gate_range(process, temp_c)
    if not table.point(process, temp_c, l_um, vfwd, low)["ic"] <= level <= \
            table.point(process, temp_c, l_um, vfwd, high)["ic"]:
        raise TableError("inversion level %g outside the table" % level)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if table.point(process, temp_c, l_um, vfwd, middle)["ic"] < level:
            low = middle
        else:
            high = middle
    values = table.point(process, temp_c, l_um, vfwd, 0.5 * (low + high))
    values["vgs"] = 0.5 * (low + high)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the device figures of the budget recheck.")
    parser.add_argument("--tables", default=os.path.dirname(os.path.abspath(__file__)))
    options = parser.parse_args(argv)

    try:
        pmos = MosTable(os.path.join(options.tables, "pmos_gmid.csv"))
        units = UnitTable(os.path.join(options.tables, "unit_devices.csv"))
        junction = JunctionTable(os.path.join(options.tables, "pmos_bulk_junction.csv"))
        report(pmos, units, junction)
    except (OSError, TableError) as error:
        print("budget.py: %s" % error, file=sys.stderr)
        return 1
    return 0


def report(pmos, units, junction):
    # ---- Input pair at 25 nA ---------------------------------------------------------------------
    etas = {}
    for corner, (process, temp) in CORNERS.items():
        for vfwd in VFWD_POINTS:
            for ratio in PAIR_RATIOS:
                values = pmos.at_current(process, temp, PAIR_LENGTH_UM, vfwd, PAIR_CURRENT / ratio)
                etas[(corner, vfwd, ratio)] = values["eta"]
                print("pair_%s_vsb%03d_wl%g: vsg = %.3f  eta = %.3f  gm_id = %.1f  ic = %.2g"
                      % (corner, round(vfwd * 100), ratio, values["vgs"], values["eta"], values["gm_id"],
                         values["ic"]))
    corner, value = worst(etas, higher_is_worse=False)
    print("pair_eta_lowest = %.3f at %s vsb %.2f W/L %g" % (value, corner[0], corner[1], corner[2]))

    # ---- Bulk junction ---------------------------------------------------------------------------
    for vfwd in (0.15, 0.25, 0.30):
        per_um = {}
        for process in ("tt", "ss", "ff"):
            both = junction.current(process, 70, 40, vfwd, "ib_vds0") / 40
            source = junction.current(process, 70, 40, vfwd, "ib_vds02") / 40
            per_um[process] = both
            print("bulk_%s_70c_vsb%03d: both_pa_per_um = %.3g  source_pa_per_um = %.3g"
                  % (process, round(vfwd * 100), both * 1e12, source * 1e12))
        process, value = worst(per_um, higher_is_worse=True)
        print("bulk_vsb%03d_width_per_pin_um = %.3g for 2 nA, %.3g for 0.2 nA, at %s"
              % (round(vfwd * 100), 2e-9 / value, 2e-10 / value, process))

    # ---- Unit mirror devices ---------------------------------------------------------------------
    for corner, (process, temp) in CORNERS.items():
        pmos_unit = units.get("pmos", process, temp, 20, 0.2)
        nmos_unit = units.get("nmos", process, temp, 40, 0.2)
        print("unit_%s: pmos vsg = %.3f gm_id = %.1f  nmos vgs = %.3f gm_id = %.1f"
              % (corner, pmos_unit["vgs"], pmos_unit["gm_id"], nmos_unit["vgs"], nmos_unit["gm_id"]))

    for device in ("pmos", "nmos"):
        for length in (10, 20, 40):
            for vds in (0.15, 0.2, 0.3):
                early = {corner: units.get(device, process, temp, length, vds)["va"]
                         for corner, (process, temp) in CORNERS.items()}
                corner, value = worst(early, higher_is_worse=False)
                print("va_%s_l%d_vds%03d = %.3g at %s" % (device, length, round(vds * 100), value, corner))

    # ---- Unit current for the target g_mb --------------------------------------------------------
    process, temp = CORNERS["tt"]
    for level in (0.1, 1.0, 2.0):
        values = inversion_point(pmos, process, temp, PAIR_LENGTH_UM, INPUT_VFWD, level)
        current = GMB_TARGET / (values["eta"] * values["gm_id"])
        ratio = current / values["id_sq"]
        print("gmb78_ic%g: id_na = %.1f  eta = %.3f  gm_id = %.1f  w_over_l = %.3g  vsg = %.3f"
              % (level, current * 1e9, values["eta"], values["gm_id"], ratio, values["vgs"]))

        # The same device on the PTAT current at the other corners
        for corner in ("slow", "fast"):
            other_process, other_temp = CORNERS[corner]
            scaled = current * (other_temp + 273.15) / (temp + 273.15)
            other = pmos.at_current(other_process, other_temp, PAIR_LENGTH_UM, INPUT_VFWD, scaled / ratio)
            print("gmb78_ic%g_%s: gmb_ns = %.1f" % (level, corner, scaled * other["eta"] * other["gm_id"] * 1e9))

    # ---- Noise and offset scaling ----------------------------------------------------------------
    eta = pmos.at_current(process, temp, PAIR_LENGTH_UM, INPUT_VFWD, PAIR_CURRENT)["eta"]
    print("scale_eta = %.3f" % eta)
    print("thermal_uvrms = %.1f (plan 50)" % (50 * math.sqrt(PLAN_ETA / eta)))
    print("flicker_uvrms = %.1f (plan 35)" % (35 * PLAN_ETA / eta))
    print("unit_offset_mv = %.2f (plan 2.2)" % (2.2 * PLAN_ETA / eta))


if __name__ == "__main__":
    sys.exit(main())
