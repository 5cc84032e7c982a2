#!/usr/bin/env python3
"""Cell leakage under N-sleep and P-sleep, and the headroom of the bias generator's replica branches."""

import concurrent.futures
import math
import os
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import margins  # noqa: E402
import window  # noqa: E402

RunError = window.RunError

BUILD = os.path.join(ROOT, "build", "sheet", "sweeps")
BITCELL = os.path.join(ROOT, "cells", "bitcell.sp")
BIASGEN = os.path.join(ROOT, "cells", "biasgen.sp")
LEAKAGE_CSV = os.path.join(ROOT, "doc", "sleep_choice.csv")
HEADROOM_CSV = os.path.join(ROOT, "doc", "headroom.csv")
COMMAND = "make sweeps (python3 sweeps/sleep_choice.py)"

PARALLEL_RUNS = 3
CELLS = 256
LOWEST_RETENTION = 0.20
RETENTION_STEP = 0.04

# The supply is swept past the rail only to find what each branch would need.
HIGHEST_SUPPLY = 1.80
SUPPLY_STEP = 0.02

# Every supply point is solved at 80 C and carried to the corner's temperature,
# because the whole deck fails gmin and source stepping when cold.
START_TEMPERATURE = 80.0
TEMPERATURE_STEPS = 16

# A sink column is taken as saturated once it carries 90% of the reference
# column's current, which it copies.
SATURATED_SHARE = 0.9

SCHEMES = ("n", "p")
OFF_PULLUP = "@n.xcell.xpu1.nsg13_lv_pmos[ids]"
OFF_PULLDOWN = "@n.xcell.xpd0.nsg13_lv_nmos[ids]"
LEAKAGE_FIELDS = ["retention", "q", "qb", "pullup", "pulldown", "bl", "blb", "ground", "supply"]

# Top device of one sink column in each branch and of the reference column
# (xmirror), whose gate the sinks share.
NFET_SINK = "@n.xbias.xsink2a.xn0.nsg13_lv_nmos[ids]"
PFET_SINK = "@n.xbias.xsink1a.xn0.nsg13_lv_nmos[ids]"
REFERENCE = "@n.xbias.xmirror.xn0.nsg13_lv_nmos[ids]"
HEADROOM_VECTORS = ["v(vdd)", "v(xbias.na)", "v(xbias.a2)", "v(xbias.g2)", "v(xbias.pa)",
                    "v(xbias.a1)", "v(xbias.g1)", "v(sramvss)", NFET_SINK, PFET_SINK, REFERENCE]
HEADROOM_FIELDS = ["temperature", "supply", "na", "a2", "g2", "pa", "a1", "g1", "sramvss",
                   "nfet_sink", "pfet_sink", "reference"]

# the drops of each branch, from vdda to the sink's drain
BRANCHES = {
    "nfet": ("na", "a2", "g2", "nfet_sink"),
    "pfet": ("pa", "a1", "g1", "pfet_sink"),
}


def retention_voltages(vdd, extra=()):
    count = int(round((vdd - LOWEST_RETENTION) / RETENTION_STEP))
    grid = {round(LOWEST_RETENTION + k * RETENTION_STEP, 3) for k in range(count + 1)}
    grid |= {round(value, 3) for value in extra}
    grid.add(round(vdd, 3))
    return sorted(value for value in grid if value <= vdd + 1e-9)


def model_header(title, corner, capacitors=False):
    folder = window.models_folder()
    lines = [f"* {title}",
             f".lib {folder}/models/cornerMOSlv.lib mos_{corner['process']}"]
    if capacitors:
        # Capacitors are open at DC, so the typical MIM model serves every corner.
        lines.append(f".lib {folder}/models/cornerCAP.lib cap_typ")
    lines += [f".temp {corner['temp']}",
              ".option method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15",
              ""]
    return lines


# leakage of one cell in both sleep schemes

def leakage_deck(corner, voltages):
    vdd = corner["vdd"]
    lines = model_header(f"wellsleep bit cell under N-sleep and P-sleep, {corner['name']}", corner)
    lines += [
        f".include {BITCELL}",
        f"vvdd vdd 0 {vdd}",
        f"vbl bl 0 {vdd}",
        f"vblb blb 0 {vdd}",
        "vwl wl 0 0",
        "vsram sramvss 0 0",
        "xcell bl blb wl vdd sramvss 0 bitcell",
        f".nodeset v(xcell.q)={vdd} v(xcell.qb)=0",
        "",
        ".control",
    ]
    probes = " ".join(f"$&{name}" for name in
                      ["v(xcell.q)", "v(xcell.qb)", OFF_PULLUP, OFF_PULLDOWN,
                       "i(vbl)", "i(vblb)", "i(vsram)", "i(vvdd)"])
    for scheme in SCHEMES:
        for retention in voltages:
            if scheme == "n":
                cell_vdd, cell_vss = vdd, vdd - retention
            else:
                cell_vdd, cell_vss = retention, 0.0
            lines += [
                f"alter vvdd dc = {cell_vdd:.4f}",
                f"alter vsram dc = {cell_vss:.4f}",
                "op",
                f'echo "{scheme} {retention:.3f} {probes}" >> leakage.txt',
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_leakage(folder, voltages):
    """Per-cell currents in amperes by path, keyed by (scheme, retention), q high.

    The cell's supply current is what the source on its vdd pin delivers, and the total
    adds the bitlines, so it is all the current that the cell takes from the rails.
    """
    path = os.path.join(folder, "leakage.txt")
    if not os.path.exists(path):
        raise RunError(f"{path}: missing")
    result = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != len(LEAKAGE_FIELDS) + 1 or fields[0] not in SCHEMES:
                raise RunError(f"{path}:{number}: expected a scheme and {len(LEAKAGE_FIELDS)} numbers")
            try:
                values = dict(zip(LEAKAGE_FIELDS, (float(field) for field in fields[1:])))
            except ValueError:
                raise RunError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values.values()):
                raise RunError(f"{path}:{number}: not finite")
            key = (fields[0], round(values["retention"], 3))
            if key in result:
                raise RunError(f"{path}:{number}: {key} twice")
            result[key] = {
                "q": values["q"],
                "qb": values["qb"],
                "holds": values["q"] - values["qb"] > 0.5 * values["retention"],
                "pullup": abs(values["pullup"]),
                "pulldown": abs(values["pulldown"]),
                "bitline": -(values["bl"] + values["blb"]),
                "supply": -values["supply"],
                "ground": values["ground"],
                "total": -(values["supply"] + values["bl"] + values["blb"]),
            }
    expected = {(scheme, round(value, 3)) for scheme in SCHEMES for value in voltages}
    if set(result) != expected:
        raise RunError(f"{path}: retention voltages do not match the sweep")
    return result


def least_advantage(comparisons):
    """The comparison in which P-sleep costs the least over N-sleep.

    Each comparison holds the cell's total current under both schemes, n_total and
    p_total, and the ratio p_total / n_total is added to it.
    """
    if not comparisons:
        raise margins.SweepError("nothing to compare")
    for item in comparisons:
        if not (item["n_total"] > 0 and item["p_total"] > 0):
            raise margins.SweepError(f"{item}: currents must be positive")
        item["ratio"] = item["p_total"] / item["n_total"]
    return min(comparisons, key=lambda item: item["ratio"])


# headroom of the replica branches

def standard_cells():
    kit = os.path.dirname(os.path.dirname(window.models_folder()))
    path = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.exists(path):
        raise RunError(f"no standard cells at {path}")
    return path


def headroom_deck(corner):
    vdd = corner["vdd"]
    cells = standard_cells()
    temperature_step = (corner["temp"] - START_TEMPERATURE) / TEMPERATURE_STEPS
    lines = model_header(f"wellsleep bias generator headroom, {corner['name']}", corner, True)
    lines += [
        f".include {cells}",
        f".include {BIASGEN}",
        "",
        f"vdd vdd 0 {vdd}",
        "vdda vdda vdd 0",
        "",
        "* sleep asserted, wordlines low, bitlines at vdd",
        "xbsleep sleep vdd vdd 0 sg13g2_buf_2",
        "xbwl wl 0 vdd 0 sg13g2_buf_2",
        "xbbl bl vdd vdd 0 sg13g2_buf_2",
        "",
        "xbias sleep sramvss bias_ok vdd vdda 0 biasgen",
        "",
        "* array stand-in of the hold bench, 16 cells of 16 fingers",
        ".subckt holdload bl blb wl vdd vssm vss",
        "xpd0 q  qb vssm vss sg13_lv_nmos w=4.8u l=0.13u ng=16",
        "xpd1 qb q  vssm vss sg13_lv_nmos w=4.8u l=0.13u ng=16",
        "xpg0 bl  wl q  vss sg13_lv_nmos w=2.4u l=0.13u ng=16",
        "xpg1 blb wl qb vss sg13_lv_nmos w=2.4u l=0.13u ng=16",
        "xpu0 q  qb vdd vdd sg13_lv_pmos w=2.4u l=0.50u ng=16",
        "xpu1 qb q  vdd vdd sg13_lv_pmos w=2.4u l=0.50u ng=16",
        ".ends holdload",
    ]
    lines += [f"xload{k} bl bl wl vdda sramvss 0 holdload" for k in range(16)]
    lines += [
        "",
        "* Checkerboard with each storage node tied to the rail it holds, so the",
        "* load has one DC state. Left bistable, the load cells came out",
        "* metastable or made the operating point fail.",
    ]
    for k in range(16):
        high, low = ("q", "qb") if k % 2 == 0 else ("qb", "q")
        lines += [f"vhigh{k} xload{k}.{high} vdda 0",
                  f"vlow{k} xload{k}.{low} sramvss 0"]
    lines += [
        "",
        "* live reference",
        f".nodeset v(sramvss)=0.4 v(xbias.vn)=0.3 v(xbias.vp)={vdd - 0.33:.3f} "
        f"v(xbias.vg)={vdd - 0.5:.3f}",
        f".nodeset v(xbias.vx)={vdd - 0.06:.3f} v(xbias.start)={vdd} v(xbias.timer)={vdd}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(HEADROOM_VECTORS),
        f"dc temp {START_TEMPERATURE:g} {corner['temp']:g} {temperature_step:g} "
        f"vdd {vdd:.3f} {HIGHEST_SUPPLY:.3f} {SUPPLY_STEP:.3f}",
        "wrdata headroom.txt " + " ".join(HEADROOM_VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_headroom(folder, vdd, temperature):
    """Points of the supply sweep at the corner's temperature, one dict per supply.

    Each supply point is the last of its temperature sweep, which must run from
    START_TEMPERATURE down or up to the corner's temperature.
    """
    path = os.path.join(folder, "headroom.txt")
    if not os.path.exists(path):
        raise RunError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or len(lines[0]) != len(HEADROOM_FIELDS):
        raise RunError(f"{path}: expected a header of {len(HEADROOM_FIELDS)} columns")
    try:
        data = [[float(field) for field in line] for line in lines[1:]]
    except ValueError:
        raise RunError(f"{path}: not a number")
    if any(len(row) != len(HEADROOM_FIELDS) for row in data):
        raise RunError(f"{path}: short row")
    sweep = TEMPERATURE_STEPS + 1
    if not data or len(data) % sweep:
        raise RunError(f"{path}: {len(data)} rows are not whole temperature sweeps")
    points = []
    for first in range(0, len(data), sweep):
        rows = [dict(zip(HEADROOM_FIELDS, row)) for row in data[first:first + sweep]]
        if abs(rows[0]["temperature"] - START_TEMPERATURE) > 1e-6:
            raise RunError(f"{path}: temperature sweep at row {first + 2} "
                           f"does not start at {START_TEMPERATURE:g} C")
        if abs(rows[-1]["temperature"] - temperature) > 1e-6:
            raise RunError(f"{path}: row {first + sweep + 1} is at "
                           f"{rows[-1]['temperature']:g} C, not {temperature:g} C")
        if any(abs(row["supply"] - rows[0]["supply"]) > 1e-9 for row in rows):
            raise RunError(f"{path}: supply moves within the temperature sweep at row {first + 2}")
        values = rows[-1]
        if not all(math.isfinite(value) for value in values.values()):
            raise RunError(f"{path}: not finite at row {first + sweep + 1}")
        points.append(values)
    supplies = [point["supply"] for point in points]
    if abs(supplies[0] - vdd) > 1e-6 or any(b <= a for a, b in zip(supplies, supplies[1:])):
        raise RunError(f"{path}: supply sweep does not rise from {vdd} V")
    return points


def branch_drops(point, branch):
    """Upper and lower replica diode, the clamp-gate diode (P1 or P2) and the sink."""
    middle, bottom, gate, sink = BRANCHES[branch]
    if point["reference"] <= 0:
        raise margins.SweepError(f"reference current {point['reference']} A is not positive")
    return {
        "supply": point["supply"],
        "upper": point["supply"] - point[middle],
        "lower": point[middle] - point[bottom],
        "diode": point[bottom] - point[gate],
        "sink": point[gate],
        "share": point[sink] / point["reference"],
        "sramvss": point["sramvss"],
    }


def fitting_supply(points, branch):
    """Drops at the lowest supply from which the branch's sink stays saturated.

    None when the sink never reaches SATURATED_SHARE within the sweep. Values between
    two supplies are interpolated.
    """
    drops = [branch_drops(point, branch) for point in points]
    supplies = [item["supply"] for item in drops]
    need = margins.lowest_above(supplies, [item["share"] for item in drops], SATURATED_SHARE)
    if need is None:
        return None
    for low, high in zip(drops, drops[1:]):
        if low["supply"] <= need <= high["supply"]:
            weight = (need - low["supply"]) / (high["supply"] - low["supply"])
            return {key: low[key] + weight * (high[key] - low[key]) for key in low}
    return dict(drops[0])


# output

LEAKAGE_COLUMNS = ["corner", "scheme", "retention_v", "at_generator", "cell_vdd_v", "cell_vss_v",
                   "q_v", "qb_v", "pullup_pa", "pulldown_pa", "bitline_pa", "supply_pa",
                   "cell_pa", "array_na"]
HEADROOM_COLUMNS = ["corner", "branch", "condition", "supply_v", "upper_v", "lower_v",
                    "diode_v", "sink_v", "sink_share", "sramvss_v"]


def leakage_rows(corner, leakage, generator_retention):
    vdd = corner["vdd"]
    rows = []
    for (scheme, retention), values in sorted(leakage.items()):
        if scheme == "n":
            cell_vdd, cell_vss = vdd, vdd - retention
        else:
            cell_vdd, cell_vss = retention, 0.0
        rows.append([
            corner["name"], scheme, f"{retention:.3f}",
            "1" if abs(retention - generator_retention) < 5e-4 else "0",
            f"{cell_vdd:.3f}", f"{cell_vss:.3f}",
            f"{values['q']:.4f}", f"{values['qb']:.4f}",
            margins.significant(values["pullup"] * 1e12),
            margins.significant(values["pulldown"] * 1e12),
            margins.significant(values["bitline"] * 1e12),
            margins.significant(values["supply"] * 1e12),
            margins.significant(values["total"] * 1e12),
            margins.significant(CELLS * values["total"] * 1e9),
        ])
    return rows


def headroom_rows(corner, points):
    rows = []
    for branch in BRANCHES:
        for condition, drops in (("rail", branch_drops(points[0], branch)),
                                 ("fit", fitting_supply(points, branch))):
            if drops is None:
                rows.append([corner["name"], branch, condition] + ["none"] * 7)
                continue
            rows.append([corner["name"], branch, condition] +
                        [f"{drops[key]:.3f}" for key in
                         ("supply", "upper", "lower", "diode", "sink")] +
                        [f"{drops['share']:.3f}", f"{drops['sramvss']:.3f}"])
    return rows


def write_csv(path, columns, rows):
    lines = [f"# generated by sweeps/sleep_choice.py, {COMMAND}", ",".join(columns)]
    lines += [",".join(row) for row in rows]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_all(folders):
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        for future in [pool.submit(window.simulate, folder) for folder in folders]:
            future.result()


def main():
    start = time.time()
    corners = window.signoff_corners()

    # generator first, for the retention voltage that it sets
    headroom_folders = {
        corner["name"]: window.prepare(os.path.join(BUILD, corner["name"], "headroom"),
                                       headroom_deck(corner))
        for corner in corners}
    run_all(list(headroom_folders.values()))
    points = {corner["name"]: read_headroom(headroom_folders[corner["name"]], corner["vdd"],
                                           corner["temp"])
              for corner in corners}
    generator = {corner["name"]: round(corner["vdd"] - points[corner["name"]][0]["sramvss"], 3)
                 for corner in corners}

    # one cell asleep both ways
    voltages = {corner["name"]: retention_voltages(corner["vdd"], [generator[corner["name"]]])
                for corner in corners}
    leakage_folders = {
        corner["name"]: window.prepare(os.path.join(BUILD, corner["name"], "leakage"),
                                       leakage_deck(corner, voltages[corner["name"]]))
        for corner in corners}
    run_all(list(leakage_folders.values()))
    leakage = {corner["name"]: read_leakage(leakage_folders[corner["name"]],
                                            voltages[corner["name"]])
               for corner in corners}

    os.makedirs(os.path.dirname(LEAKAGE_CSV), exist_ok=True)
    write_csv(LEAKAGE_CSV, LEAKAGE_COLUMNS,
              [row for corner in corners
               for row in leakage_rows(corner, leakage[corner["name"]], generator[corner["name"]])])
    write_csv(HEADROOM_CSV, HEADROOM_COLUMNS,
              [row for corner in corners for row in headroom_rows(corner, points[corner["name"]])])

    print("leakage of one cell at the generator's retention voltage (pA): "
          "corner, retention, N-sleep, P-sleep, ratio")
    comparisons = []
    for corner in corners:
        retention = generator[corner["name"]]
        n_sleep = leakage[corner["name"]][("n", retention)]
        p_sleep = leakage[corner["name"]][("p", retention)]
        if not (n_sleep["holds"] and p_sleep["holds"]):
            raise RunError(f"{corner['name']}: a cell lost its state at {retention} V")
        comparisons.append({"corner": corner["name"], "retention": retention,
                            "n_total": n_sleep["total"], "p_total": p_sleep["total"]})
    worst = least_advantage(comparisons)
    for item in comparisons:
        print(f"{item['corner']:14s} {item['retention']:.3f}  {item['n_total'] * 1e12:9.3f}  "
              f"{item['p_total'] * 1e12:9.3f}  {item['ratio']:6.2f}")
    print(f"least advantage of N-sleep: {worst['ratio']:.2f} at {worst['corner']}")

    print("headroom (V): corner, branch, supply at which the sink carries "
          f"{SATURATED_SHARE:.0%} of its share")
    for corner in corners:
        for branch in BRANCHES:
            fit = fitting_supply(points[corner["name"]], branch)
            share = branch_drops(points[corner["name"]][0], branch)["share"]
            need = "none" if fit is None else f"{fit['supply']:.3f}"
            print(f"{corner['name']:14s} {branch}  share at the rail {share:.3f}  needs {need}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, margins.SweepError) as error:
        print(f"sleep_choice.py: {error}", file=sys.stderr)
        sys.exit(1)
