#!/usr/bin/env python3
"""Bitline write margin of the bit cell at every corner, nominal and under mismatch."""

import concurrent.futures
import math
import os
import resource
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import margins  # noqa: E402
import window  # noqa: E402

RunError = window.RunError

BUILD = os.path.join(ROOT, "build", "write", "sweeps")
COLUMN = os.path.join(ROOT, "cells", "column.sp")
CSV = os.path.join(ROOT, "doc", "write_margin.csv")
COMMAND = "make sweeps (python3 sweeps/write_margin.py)"

SAMPLES = 30
PARALLEL_RUNS = 3

# One sweep of a phase from 0 to 3. Over 0 to 1 bl falls from the supply to 0 V
# and writes q low, over 1 to 2 it returns, and over 2 to 3 blb falls and writes
# qb low. A DC sweep keeps its state from point to point, so the second write
# starts from the state that the first one left. A step of 0.001 in phase is
# about 1 mV on the bitline.
PHASE_STEP = 0.001
SEGMENTS = {"q": (0.0, 1.0), "qb": (2.0, 3.0)}
SWEEP_FILE = "write.txt"
SWEEP_FIELDS = ["phase", "bl", "blb", "q", "qb"]

# A bitline counts as at the supply within 1 mV.
RAIL_TOLERANCE = 1e-3

DRIVER_FILE = "driver.txt"
DRIVER_FIELDS = ["forced_bl", "written_bl", "q", "qb"]


# decks

def margin_deck(corner, seed=None):
    vdd = corner["vdd"]
    title = f"wellsleep bit cell bitline write margin, {corner['name']}"
    if seed is not None:
        title += f", sample {seed}"
    lines = window.header(title, corner, seed)
    lines += [
        f"vvdd vdd 0 {vdd}",
        f"vwl wl 0 {vdd}",
        "vphase phase 0 0",
        f"bbl bl 0 v = {vdd} * (1 - max(0, min(v(phase), 2 - v(phase))))",
        f"bblb blb 0 v = {vdd} * (1 - max(0, v(phase) - 2))",
        "xcell bl blb wl vdd 0 0 bitcell",
        f".nodeset v(xcell.q)={vdd} v(xcell.qb)=0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(bl) v(blb) v(xcell.q) v(xcell.qb)",
        f"dc vphase 0 3 {PHASE_STEP}",
        f"wrdata {SWEEP_FILE} v(bl) v(blb) v(xcell.q) v(xcell.qb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def driver_deck(corner):
    vdd = corner["vdd"]
    lines = window.header(f"wellsleep write driver against one bit cell, {corner['name']}", corner)
    lines += [
        f".include {COLUMN}",
        f"vvdd vdd 0 {vdd}",
        f"vwl wl 0 {vdd}",
        f"vwr wr_en 0 {vdd}",
        f"vpre pre_n 0 {vdd}",
        "vd d 0 0",
        "xcell bl blb wl vdd 0 0 bitcell",
        "xcol bl blb d pre_n wr_en vdd 0 column",
        "",
        # Holding q at the supply through 1 ohm draws more from the bitline than
        # the cell's own pull-up ever can, so bl then sits above any level that a
        # real write passes through.
        f"vforce force 0 {vdd}",
        "rforce force xcell.q 1",
        f".nodeset v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)={vdd} v(blb)={vdd}",
        "",
        ".control",
        "op",
        "set forced_bl = $&v(bl)",
        "alter rforce = 1e18",
        "op",
        f'echo "$forced_bl $&v(bl) $&v(xcell.q) $&v(xcell.qb)" > {DRIVER_FILE}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurement

def read_sweep(path):
    """Columns of a write sweep as arrays keyed by SWEEP_FIELDS."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}")
    if not lines:
        raise RunError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    if len(header) != len(SWEEP_FIELDS):
        raise RunError(f"{path}: expected a header of {len(SWEEP_FIELDS)} names, got {len(header)}")
    values = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(SWEEP_FIELDS):
            raise RunError(f"{path}:{number}: expected {len(SWEEP_FIELDS)} columns, got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in row):
            raise RunError(f"{path}:{number}: not finite")
        values.append(row)
    data = np.array(values).reshape(-1, len(SWEEP_FIELDS))
    if data.shape[0] < 3 or not np.all(np.diff(data[:, 0]) > 0):
        raise RunError(f"{path}: the phase must rise over at least 3 points")
    return dict(zip(SWEEP_FIELDS, data.T))


def trip_voltage(bitline, written, other, supply):
    """Bitline voltage at which the cell flips, or None when it never does.

    The written node must start high and, once it has fallen below the other node,
    stay there. The crossing is interpolated between the last point that held and
    the first that did not.
    """
    if bitline.size < 3:
        raise RunError("fewer than 3 points")
    if abs(bitline[0] - supply) > RAIL_TOLERANCE:
        raise RunError(f"bitline starts at {bitline[0]:.4f} V, not at the supply")
    if not np.all(np.diff(bitline) < 0):
        raise RunError("bitline does not fall through the sweep")
    difference = written - other
    if difference[0] <= 0:
        raise RunError("cell does not start in the state to be written")

    lost = np.flatnonzero(difference <= 0)
    if lost.size == 0:
        return None
    first = lost[0]
    if np.any(difference[first:] > 0):
        raise RunError(f"cell flips back below {bitline[first]:.4f} V")
    held = first - 1
    share = difference[held] / (difference[held] - difference[first])
    return float(bitline[held] + share * (bitline[first] - bitline[held]))


def side_margins(sweep, supply):
    """Write margin in volts of each side, keyed by the node written low."""
    result = {}
    for written, other in (("q", "qb"), ("qb", "q")):
        low, high = SEGMENTS[written]
        bitline, held_line = ("bl", "blb") if written == "q" else ("blb", "bl")
        inside = (sweep["phase"] >= low - 1e-6) & (sweep["phase"] <= high + 1e-6)
        if np.count_nonzero(inside) < 3:
            raise RunError(f"fewer than 3 points in the {written} segment")
        if np.max(np.abs(sweep[held_line][inside] - supply)) > RAIL_TOLERANCE:
            raise RunError(f"{held_line} leaves the supply while {written} is written")
        result[written] = trip_voltage(sweep[bitline][inside], sweep[written][inside],
                                       sweep[other][inside], supply)
    return result


def worst(first, second):
    """The smaller of two margins, where None (no write) is the worst of all."""
    if first is None or second is None:
        return None
    return min(first, second)


def read_margin(folder, supply):
    sides = side_margins(read_sweep(os.path.join(folder, SWEEP_FILE)), supply)
    return worst(sides["q"], sides["qb"]), sides


def read_driver(folder, supply):
    """Bitline in volts with q held at the supply, and after the write settles."""
    path = os.path.join(folder, DRIVER_FILE)
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}")
    if len(fields) != len(DRIVER_FIELDS):
        raise RunError(f"{path}: expected {len(DRIVER_FIELDS)} numbers, got {len(fields)}")
    try:
        values = dict(zip(DRIVER_FIELDS, (float(field) for field in fields)))
    except ValueError:
        raise RunError(f"{path}: not a number")
    if not all(math.isfinite(value) for value in values.values()):
        raise RunError(f"{path}: not finite")
    if values["q"] > 0.5 * supply or values["qb"] < 0.5 * supply:
        raise RunError(f"{path}: the driver did not write the cell (q {values['q']:.3f} V)")
    return values["forced_bl"], values["written_bl"]


def corner_row(corner, nominal_folder, sample_folders, driver_folder):
    supply = corner["vdd"]
    nominal, _ = read_margin(nominal_folder, supply)
    samples = [read_margin(folder, supply)[0] for folder in sample_folders]
    forced_bl, written_bl = read_driver(driver_folder, supply)

    row = {
        "corner": corner["name"],
        "vdd_v": supply,
        "nominal_mv": None if nominal is None else 1e3 * nominal,
        "mean_mv": None,
        "sigma_mv": None,
        "mean_3sigma_mv": None,
        "lowest_mv": None,
        "samples": len(samples),
        "no_write": sum(value is None for value in samples),
        "driver_forced_mv": 1e3 * forced_bl,
        "driver_written_mv": 1e3 * written_bl,
    }
    if row["no_write"] == 0:
        values = 1e3 * np.array(samples)
        row["mean_mv"], row["sigma_mv"], row["mean_3sigma_mv"] = margins.statistics(values)
        row["lowest_mv"] = float(np.min(values))
    return row


COLUMNS = ["corner", "vdd_v", "nominal_mv", "mean_mv", "sigma_mv", "mean_3sigma_mv",
           "lowest_mv", "samples", "no_write", "driver_forced_mv", "driver_written_mv"]


def csv_text(rows):
    lines = [f"# generated by sweeps/write_margin.py, {COMMAND}", ",".join(COLUMNS)]
    for row in rows:
        fields = [row["corner"], f"{row['vdd_v']:.2f}"]
        for name in COLUMNS[2:]:
            value = row[name]
            if value is None:
                fields.append("none")
            elif isinstance(value, int):
                fields.append(str(value))
            else:
                fields.append(margins.significant(value))
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


# runs

def run_all(folders):
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        for future in [pool.submit(window.simulate, folder) for folder in folders]:
            future.result()


def main():
    start = time.time()
    jobs = []
    for corner in window.CORNERS:
        base = os.path.join(BUILD, corner["name"])
        nominal = window.prepare(os.path.join(base, "nominal"), margin_deck(corner))
        samples = [window.prepare(os.path.join(base, f"sample_{seed:02d}"), margin_deck(corner, seed))
                   for seed in range(1, SAMPLES + 1)]
        driver = window.prepare(os.path.join(base, "driver"), driver_deck(corner))
        jobs.append((corner, nominal, samples, driver))
    run_all([folder for _, nominal, samples, driver in jobs
             for folder in [nominal, *samples, driver]])

    rows = [corner_row(*job) for job in jobs]
    os.makedirs(os.path.dirname(CSV), exist_ok=True)
    with open(CSV, "w") as handle:
        handle.write(csv_text(rows))

    print("bitline write margin (mV): corner, nominal, mean, sigma, mean - 3 sigma, lowest, "
          "bl under the driver with q held, after the write")
    for row in rows:
        print(f"{row['corner']:14s} " + "  ".join(
            "none" if row[name] is None else f"{row[name]:6.1f}" for name in
            ("nominal_mv", "mean_mv", "sigma_mv", "mean_3sigma_mv", "lowest_mv",
             "driver_forced_mv", "driver_written_mv")))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, margins.SweepError) as error:
        print(f"write_margin.py: {error}", file=sys.stderr)
        sys.exit(1)
