#!/usr/bin/env python3
"""Start-up figures of the bias generator from the operating point and the ramp of benches/startup.sp."""

import math
import os
import sys

import numpy as np

OP_FILE = "startup_op.txt"
RAMP_FILE = "startup_ramp.txt"

OP_COLUMNS = ("v(sramvss)", "v(xbias.g1)", "v(xbias.g2)", "v(xbias.start)", "ref_op", "leak_op", "release_op")
RAMP_COLUMNS = ("time", "v(vdd)", "v(sramvss)", "v(xbias.g1)", "v(xbias.g2)", "v(xbias.start)", "v(bias_ok)",
                "v(settled)", "ref")

# The live reference carries 0.46 to 0.75 nA at the five corners, and its dead
# state under 10 pA.
REF_FLOOR = 0.1e-9
REF_RANGE = (0.15e-9, 1.5e-9)

CLAMP_TOLERANCE = 2e-3
# bias_ok must rise at least this many times the clamp gates' settling time
# after the ramp, so that the timer still covers them under mismatch.
READY_MARGIN = 2.0
SETTLED_LEVEL = 0.9
RAMP_DONE = 0.999


class StartupError(Exception):
    pass


def read_table(path, columns):
    """Columns of a wrdata file (wr_vecnames, wr_singlescale) by name, as arrays."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StartupError(f"{path}: {error.strerror}")
    if not lines:
        raise StartupError(f"{path}: empty file")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise StartupError(f"{path}: no column {', '.join(missing)}")
    values = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise StartupError(f"{path}:{number}: expected {len(header)} columns, got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise StartupError(f"{path}:{number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in row):
            raise StartupError(f"{path}:{number}: value is not finite")
        values.append(row)
    if not values:
        raise StartupError(f"{path}: no data rows")
    data = np.array(values)
    return {name: data[:, header.index(name)] for name in columns}


def settle_time(time, wave, tolerance):
    """First time after which the wave stays within tolerance of its final value."""
    outside = np.flatnonzero(np.abs(wave - wave[-1]) > tolerance)
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(wave) - 1:
        raise StartupError("a clamp gate is still outside its tolerance at the end of the run")
    return float(time[outside[-1] + 1])


def rise_time(time, wave, level):
    """Time of the last upward crossing of level, provided the wave ends above it."""
    if wave[-1] <= level:
        raise StartupError("bias_ok is low at the end of the run")
    below = np.flatnonzero(wave <= level)
    if len(below) == 0:
        return float(time[0])
    index = below[-1]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def figures(op, ramp):
    """Figures as (name, value) pairs and the list of reasons that void error_mv."""
    time = ramp["time"]
    supply = ramp["v(vdd)"]
    if supply[-1] <= 0:
        raise StartupError("the supply never rose")
    ramp_end = float(time[np.flatnonzero(supply >= RAMP_DONE * supply[-1])[0]])

    results = [
        ("dwell_us", 1e6 * time[-1]),
        ("sramvss_v", ramp["v(sramvss)"][-1]),
        ("sramvss_op_v", op["v(sramvss)"][-1]),
        ("ref_na", 1e9 * ramp["ref"][-1]),
        ("ref_op_na", 1e9 * op["ref_op"][-1]),
        ("start_v", ramp["v(xbias.start)"][-1]),
    ]
    leak = op["leak_op"][-1]
    if leak > 0:
        results.append(("release_ratio", op["release_op"][-1] / leak))

    problems = []
    clamp = None
    try:
        clamp = max(settle_time(time, ramp["v(xbias.g1)"], CLAMP_TOLERANCE),
                    settle_time(time, ramp["v(xbias.g2)"], CLAMP_TOLERANCE))
        results.append(("clamp_settle_us", 1e6 * max(clamp - ramp_end, 0.0)))
    except StartupError as error:
        problems.append(str(error))
    try:
        ready = rise_time(time, ramp["v(bias_ok)"], 0.5 * supply[-1])
        results.append(("bias_ok_us", 1e6 * (ready - ramp_end)))
        if clamp is not None and ready - ramp_end < READY_MARGIN * max(clamp - ramp_end, 0.0):
            problems.append(f"bias_ok rose less than {READY_MARGIN:g} times the clamp gates' settling "
                            f"time after the ramp")
    except StartupError as error:
        problems.append(str(error))

    if op["ref_op"][-1] < REF_FLOOR:
        problems.append(f"the operating point is not live ({1e9 * op['ref_op'][-1]:.3g} nA)")
    if not REF_RANGE[0] <= ramp["ref"][-1] <= REF_RANGE[1]:
        problems.append(f"the reference current after the ramp is {1e9 * ramp['ref'][-1]:.3g} nA, "
                        f"outside {1e9 * REF_RANGE[0]:g} to {1e9 * REF_RANGE[1]:g} nA")
    if ramp["v(settled)"][-1] < SETTLED_LEVEL:
        problems.append("the run ended before SramVSS and the clamp gates settled")
    if not problems:
        results.insert(0, ("error_mv", 1e3 * abs(ramp["v(sramvss)"][-1] - op["v(sramvss)"][-1])))
    return results, problems


def main(arguments):
    if len(arguments) == 2:
        paths = arguments
    elif not arguments:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("startup.py: give the two data files or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        paths = [os.path.join(folder, OP_FILE), os.path.join(folder, RAMP_FILE)]
    else:
        print("usage: startup.py [OP_FILE RAMP_FILE]", file=sys.stderr)
        return 2

    try:
        results, problems = figures(read_table(paths[0], OP_COLUMNS), read_table(paths[1], RAMP_COLUMNS))
    except StartupError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"startup.py: no error_mv: {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
