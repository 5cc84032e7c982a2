#!/usr/bin/env python3
"""Retention window of the bit cell: sleep leakage by path and hold SNM against retention voltage."""

import concurrent.futures
import os
import resource
import shutil
import subprocess
import sys
import time
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import margins  # noqa: E402
import snm  # noqa: E402

BUILD = os.path.join(ROOT, "build", "window", "sweeps")
CELL = os.path.join(ROOT, "cells", "bitcell.sp")
CSV = os.path.join(ROOT, "doc", "window.csv")
PNG = os.path.join(ROOT, "doc", "window.png")
COMMAND = "make sweeps (python3 sweeps/window.py)"

LIMITS = os.path.join(ROOT, "signoff", "wellsleep.limits.toml")
LOWEST_RETENTION = 0.200
RETENTION_STEP = 0.025
SAMPLES = 30
CURVE_POINTS = 400
PARALLEL_RUNS = 2

# specification limits
LIMIT_NA = 120.0
HOLD_FLOOR_MV = 50.0
REDUCTION_FLOOR = 3.0

# Budgets of the wellsleep architecture (section Budgets): the generator's share of
# the sleep current, the margin kept to the limit, and the replica's SramVSS spread
# at one sigma.
CELLS = 256
GENERATOR_NA = 20.0
MARGIN_NA = 25.0
GENERATOR_SIGMA_V = 0.035

# Channel current of each off device with q high. Every other current is read at a
# supply source, so junction and gate leakage land in the totals.
OFF_PULLUP = "@n.xcell.xpu1.nsg13_lv_pmos[ids]"
OFF_PULLDOWN = "@n.xcell.xpd0.nsg13_lv_nmos[ids]"
LEAKAGE_FIELDS = ["retention", "q", "qb", "pullup", "pulldown", "bl", "blb", "sramvss", "vdd"]


class RunError(Exception):
    pass


def signoff_corners(path=LIMITS):
    """The corners that signoff runs, in the order of the limits file."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: no corners ({error})")
    return [{key: corner[key] for key in ("name", "process", "vdd", "temp")} for corner in corners]


CORNERS = signoff_corners()


def retention_voltages(vdd):
    count = int(round((vdd - LOWEST_RETENTION) / RETENTION_STEP))
    grid = [round(LOWEST_RETENTION + k * RETENTION_STEP, 3) for k in range(count + 1)]
    grid = [value for value in grid if value < vdd - 1e-6]
    return grid + [round(vdd, 3)]


def models_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set")
    folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(folder):
        raise RunError(f"no ngspice models under {folder}")
    return folder


def header(title, corner, seed=None):
    library = "mos_" + corner["process"] + ("" if seed is None else "_mismatch")
    options = "method=gear reltol=1e-4" if seed is None else f"seed={seed} method=gear reltol=1e-4"
    return [
        f"* {title}",
        f".lib {models_folder()}/models/cornerMOSlv.lib {library}",
        f".temp {corner['temp']}",
        f".option {options}",
        f".include {CELL}",
        "",
    ]


def cell_circuit(cell_vdd, bitline, supply):
    """Sources and the cell under test. The state is set by nodeset with q high."""
    return [
        f"vvdd vdd 0 {cell_vdd}",
        f"vbl bl 0 {bitline}",
        f"vblb blb 0 {bitline}",
        "vwl wl 0 0",
        "vsram sramvss 0 0",
        "xcell bl blb wl vdd sramvss 0 bitcell",
        f".nodeset v(xcell.q)={supply} v(xcell.qb)=0",
        "",
    ]


def leakage_lines(retention, sramvss, cell_vdd=None):
    lines = [f"alter vsram dc = {sramvss:.4f}"]
    if cell_vdd is not None:
        lines.append(f"alter vvdd dc = {cell_vdd:.4f}")
    probes = " ".join(f"$&{name}" for name in
                      ["v(xcell.q)", "v(xcell.qb)", OFF_PULLUP, OFF_PULLDOWN,
                       "i(vbl)", "i(vblb)", "i(vsram)", "i(vvdd)"])
    lines += ["op", f'echo "{retention:.3f} {probes}" >> leakage.txt', "destroy all"]
    return lines


def leakage_deck(corner):
    vdd = corner["vdd"]
    lines = header(f"wellsleep bit cell sleep leakage against retention voltage, {corner['name']}", corner)
    lines += cell_circuit(vdd, vdd, vdd)
    lines += [".control"]
    for retention in retention_voltages(vdd):
        lines += leakage_lines(retention, vdd - retention)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def curve_name(retention, forced):
    return f"hold_{retention:.3f}_{'a' if forced == 'q' else 'b'}.txt"


def hold_deck(corner, seed):
    vdd = corner["vdd"]
    lines = header(f"wellsleep bit cell hold butterflies against retention voltage, {corner['name']}, "
                   f"sample {seed}", corner, seed)
    lines += cell_circuit(vdd, vdd, vdd)

    # One node at a time is forced through 1 ohm while the other path is opened to
    # 1e18 ohm, so both curves come from the same mismatch draw.
    lines += [
        "vforceq forceq 0 0",
        "rforceq forceq xcell.q 1e18",
        "vforceqb forceqb 0 0",
        "rforceqb forceqb xcell.qb 1e18",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for retention in retention_voltages(vdd):
        sramvss = vdd - retention
        step = retention / CURVE_POINTS
        for forced, source, near, far in (("q", "vforceq", "rforceq", "rforceqb"),
                                          ("qb", "vforceqb", "rforceqb", "rforceq")):
            lines += [
                f"alter vsram dc = {sramvss:.4f}",
                f"alter {near} = 1",
                f"alter {far} = 1e18",
                f"dc {source} {sramvss:.4f} {vdd:.4f} {step:.6g}",
                f"wrdata {curve_name(retention, forced)} v(xcell.q) v(xcell.qb)",
                "destroy all",
            ]
        lines += ["alter rforceq = 1e18", "alter rforceqb = 1e18"]
        lines += leakage_lines(retention, sramvss)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def prepare(folder, deck):
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(os.path.join(models_folder(), ".spiceinit")) as source:
        init = source.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as target:
        target.write(init + "\nset num_threads=1\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    return folder


def simulate(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        errors = [line.strip() for line in log if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise RunError(f"{folder}: ngspice exit {result.returncode}: {errors[:3]}")
    return folder


def run_all(folders):
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        for future in [pool.submit(simulate, folder) for folder in folders]:
            future.result()


def read_leakage(folder, voltages, check_state=True):
    """Per-cell currents in amperes by path, one dict per retention voltage, q high."""
    path = os.path.join(folder, "leakage.txt")
    if not os.path.exists(path):
        raise RunError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != len(LEAKAGE_FIELDS):
                raise RunError(f"{path}:{number}: expected {len(LEAKAGE_FIELDS)} fields")
            try:
                values = dict(zip(LEAKAGE_FIELDS, (float(field) for field in fields)))
            except ValueError:
                raise RunError(f"{path}:{number}: not a number")
            rows.append(values)
    if [round(row["retention"], 3) for row in rows] != [round(value, 3) for value in voltages]:
        raise RunError(f"{path}: retention voltages do not match the sweep")
    for row in rows:
        if check_state and row["q"] - row["qb"] < 0.5 * row["retention"]:
            raise RunError(f"{path}: cell lost its state at {row['retention']} V")
    return [{
        "pullup": abs(row["pullup"]),
        "pulldown": abs(row["pulldown"]),
        "bitline": -(row["bl"] + row["blb"]),
        "sramvss": row["sramvss"],
        "total": -(row["vdd"] + row["bl"] + row["blb"]),
    } for row in rows]


def hold_margins(folder, voltages):
    result = []
    for retention in voltages:
        curves = [snm.read_curve(os.path.join(folder, curve_name(retention, forced)), forced)
                  for forced in ("q", "qb")]
        result.append(snm.static_noise_margin(*curves))
    return result


def corner_rows(corner, leakage_folder, hold_folders):
    voltages = retention_voltages(corner["vdd"])
    nominal = read_leakage(leakage_folder, voltages)
    margin_samples = np.array([hold_margins(folder, voltages) for folder in hold_folders]) * 1e3
    # A mismatched cell can lose one state near the bottom of the sweep, and its
    # leakage is then that of the other state.
    sampled_total = np.array([[row["total"] for row in read_leakage(folder, voltages, False)]
                              for folder in hold_folders])

    rows = []
    for index, retention in enumerate(voltages):
        mean, sigma, low = margins.statistics(margin_samples[:, index])
        rows.append({
            "corner": corner["name"],
            "retention_v": retention,
            "sramvss_v": corner["vdd"] - retention,
            "pullup_pa": nominal[index]["pullup"] * 1e12,
            "pulldown_pa": nominal[index]["pulldown"] * 1e12,
            "bitline_pa": nominal[index]["bitline"] * 1e12,
            "sramvss_pa": nominal[index]["sramvss"] * 1e12,
            "cell_pa": nominal[index]["total"] * 1e12,
            "array_na": CELLS * nominal[index]["total"] * 1e9,
            "array_mismatch_na": CELLS * float(np.mean(sampled_total[:, index])) * 1e9,
            "snm_mean_mv": mean,
            "snm_sigma_mv": sigma,
            "snm_3sigma_mv": low,
        })
    biased = margins.with_supply_spread(
        voltages, [row["snm_mean_mv"] for row in rows], [row["snm_sigma_mv"] for row in rows],
        GENERATOR_SIGMA_V)
    for row, value in zip(rows, biased):
        row["snm_3sigma_generator_mv"] = float(value)
    return rows


COLUMNS = ["corner", "retention_v", "sramvss_v", "pullup_pa", "pulldown_pa", "bitline_pa",
           "sramvss_pa", "cell_pa", "array_na", "array_mismatch_na", "snm_mean_mv",
           "snm_sigma_mv", "snm_3sigma_mv", "snm_3sigma_generator_mv"]


def write_csv(rows):
    lines = [f"# generated by sweeps/window.py, {COMMAND}",
             ",".join(COLUMNS)]
    for row in rows:
        fields = [row["corner"], f"{row['retention_v']:.3f}", f"{row['sramvss_v']:.3f}"]
        fields += [margins.significant(row[name]) for name in COLUMNS[3:]]
        lines.append(",".join(fields))
    with open(CSV, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def window(rows, corners=None):
    """Window edges per corner, as retention voltages.

    leakage_max and reduction_max are the highest voltages at which the array and the
    generator's budget stay within the sleep current's budget and a threefold reduction
    from the array's leakage at full rail. hold_min and hold_min_generator are the
    lowest at which the hold margin's mean - 3 sigma reaches its floor, from the cell's
    own mismatch and with the budgeted SramVSS spread added.
    """
    budget_na = LIMIT_NA - GENERATOR_NA - MARGIN_NA
    result = []
    for corner in corners or CORNERS:
        own = sorted((row for row in rows if row["corner"] == corner["name"]),
                     key=lambda row: row["retention_v"])
        if not own:
            raise margins.SweepError(f"no rows for {corner['name']}")
        voltages = [row["retention_v"] for row in own]
        leakage = [row["array_na"] for row in own]
        idle_na = leakage[-1]
        reduction_budget = idle_na / REDUCTION_FLOOR - GENERATOR_NA
        result.append({
            "corner": corner["name"],
            "vdd": corner["vdd"],
            "leakage_max": margins.highest_below(voltages, leakage, budget_na),
            "reduction_max": (margins.highest_below(voltages, leakage, reduction_budget)
                              if reduction_budget > 0 else None),
            "hold_min": margins.lowest_above(voltages, [row["snm_3sigma_mv"] for row in own],
                                             HOLD_FLOOR_MV),
            "hold_min_generator": margins.lowest_above(
                voltages, [row["snm_3sigma_generator_mv"] for row in own], HOLD_FLOOR_MV),
        })
    return result


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = [
        ("pullup_pa", "off pull-up, 256 cells (nA)", True),
        ("pulldown_pa", "off pull-down, 256 cells (nA)", True),
        ("bitline_pa", "from bitlines, 256 cells (nA)", True),
        ("total", "256 cells + 20 nA generator (nA)", True),
        ("snm_3sigma_mv", "hold SNM, mean - 3 sigma (mV)", False),
        ("snm_3sigma_generator_mv", "hold SNM, mean - 3 sigma,\nSramVSS sigma 35 mV (mV)", False),
    ]
    figure, axes = plt.subplots(2, 3, figsize=(13, 7.5), sharex=True)
    for axis, (key, label, logarithmic) in zip(axes.flat, panels):
        for corner in CORNERS:
            own = [row for row in rows if row["corner"] == corner["name"]]
            voltages = [row["retention_v"] for row in own]
            if key == "total":
                values = [row["array_na"] + GENERATOR_NA for row in own]
            elif key.endswith("_pa"):
                values = [CELLS * row[key] * 1e-3 for row in own]
            else:
                values = [row[key] for row in own]
            axis.plot(voltages, values, label=corner["name"])
        if key == "total":
            axis.axhline(LIMIT_NA, color="red", linestyle="--", label="limit 120 nA")
            axis.axhline(LIMIT_NA - MARGIN_NA, color="red", linestyle=":", label="25 nA margin")
        if key.startswith("snm"):
            axis.axhline(HOLD_FLOOR_MV, color="red", linestyle="--", label="limit 50 mV")
        if logarithmic:
            axis.set_yscale("log")
        axis.set_ylabel(label)
        axis.grid(True, which="both", alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("retention voltage VDD - SramVSS (V)")
    axes[0][0].legend(fontsize=8)
    axes[0][2].legend(fontsize=8, loc="lower right")
    axes[1][0].legend(fontsize=8, loc="lower right")
    figure.suptitle(f"wellsleep bit cell in sleep, {COMMAND}", fontsize=10)
    figure.tight_layout()
    figure.savefig(PNG, dpi=100)


def fmt(value):
    return "none" if value is None else f"{value:.3f}"


def main():
    start = time.time()
    jobs = []
    for corner in CORNERS:
        base = os.path.join(BUILD, corner["name"])
        leakage = prepare(os.path.join(base, "leakage"), leakage_deck(corner))
        holds = [prepare(os.path.join(base, f"hold_{seed:02d}"), hold_deck(corner, seed))
                 for seed in range(1, SAMPLES + 1)]
        jobs.append((corner, leakage, holds))
    run_all([folder for _, leakage, holds in jobs for folder in [leakage, *holds]])

    rows = []
    for corner, leakage, holds in jobs:
        rows += corner_rows(corner, leakage, holds)
    os.makedirs(os.path.dirname(CSV), exist_ok=True)
    write_csv(rows)
    plot(rows)

    print("retention window (V): corner, vdd, leakage_max, reduction_max, hold_min, "
          "hold_min_generator")
    for edge in window(rows):
        print(f"{edge['corner']:14s} {edge['vdd']:.2f}  " + "  ".join(
            f"{fmt(edge[key]):>6s}" for key in
            ("leakage_max", "reduction_max", "hold_min", "hold_min_generator")))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, margins.SweepError, snm.CurveError) as error:
        print(f"window.py: {error}", file=sys.stderr)
        sys.exit(1)
