#!/usr/bin/env python3
"""Access time, wake time, active power and SramVSS of the wellsleep macro from a bench's waveforms."""

import math
import os
import sys

import numpy as np

WAVES = "waves.txt"
BITS = 16
MIN_POWER_CYCLES = 4
SRAMVSS = "xdut.sramvss"


class WaveError(Exception):
    pass


def vector_name(name):
    """v(q0) and q0 both name the vector q0."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waves(path, needed):
    """Columns of a wrdata file (wr_vecnames, wr_singlescale) by vector name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than 2 points")

    names = [vector_name(name) for name in lines[0]]
    missing = [name for name in needed if name not in names]
    if missing:
        raise WaveError(f"{path}: no column for {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: expected {len(names)} columns, got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{number}: value is not finite")
        rows.append(row)
    data = np.array(rows)
    waves = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return waves


def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (rising) or downwards, interpolated."""
    above = value > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def level_at(time, value, when):
    return float(np.interp(when, time, value))


def supply_of(waves):
    supply = float(waves["vdd"][-1])
    if supply <= 0.5:
        raise WaveError(f"the macro supply ends at {supply:.3f} V")
    return supply


def require_done(waves, half):
    if waves["done"][-1] < half:
        raise WaveError("the host did not finish its sequence")


def clock_edges(waves, half):
    edges = crossings(waves["time"], waves["clk"], half, rising=True)
    if len(edges) < 2:
        raise WaveError("fewer than two clock edges")
    return edges, float(np.median(np.diff(edges)))


def read_cycles(waves, half):
    """Rising clock edges whose access is a read, with the clock period.

    ce and we leave the controller's registers after the edge, so they are taken a
    quarter period later, when the decoder uses them.
    """
    time = waves["time"]
    edges, period = clock_edges(waves, half)
    reads = [edge for edge in edges
             if level_at(time, waves["ce"], edge + period / 4) > half
             and level_at(time, waves["we"], edge + period / 4) < half]
    return reads, period


def data_valid(waves, half, edge, period):
    """Time at which the last DOUT bit settles after a read edge.

    Every bit must change on a measured read: a bit that keeps its value gives no time.
    """
    time = waves["time"]
    valid = None
    for bit in range(BITS):
        q = waves[f"q{bit}"]
        before = level_at(time, q, edge) > half
        after = level_at(time, q, edge + period) > half
        if before == after:
            raise WaveError(f"q{bit} does not change on the read at {edge * 1e9:.3f} ns")
        inside = (time > edge) & (time <= edge + period)
        window = np.concatenate(([edge], time[inside], [edge + period]))
        trace = np.interp(window, time, q)
        last = crossings(window, trace, half, rising=after)
        settled = float(last[-1])
        valid = settled if valid is None else max(valid, settled)
    return valid


def access_ns(waves):
    """Worst clock-to-last-DOUT time over the reads whose edge finds mark high."""
    half = supply_of(waves) / 2
    require_done(waves, half)
    reads, period = read_cycles(waves, half)
    marked = [edge for edge in reads if level_at(waves["time"], waves["mark"], edge) > half]
    if not marked:
        raise WaveError("no marked read")
    return max(data_valid(waves, half, edge, period) - edge for edge in marked) * 1e9


def wake(waves):
    """Sleep release at the macro pin to the first read's last DOUT bit, and the least
    voltage across the cells over that time, in ns and mV."""
    half = supply_of(waves) / 2
    require_done(waves, half)
    time = waves["time"]
    reads, period = read_cycles(waves, half)
    releases = crossings(time, waves["sleep"], half, rising=False)
    if len(releases) == 0:
        raise WaveError("sleep never falls")
    worst = None
    for release in releases:
        following = [edge for edge in reads if edge > release]
        if not following:
            raise WaveError(f"no read after the release at {release * 1e9:.3f} ns")
        valid = data_valid(waves, half, following[0], period)
        inside = (time >= release) & (time <= valid)
        cells = np.concatenate((waves["cell"][inside],
                                [level_at(time, waves["cell"], release),
                                 level_at(time, waves["cell"], valid)]))
        result = ((valid - release) * 1e9, float(np.min(cells)) * 1e3)
        if worst is None or result[0] > worst[0]:
            worst = result
    return worst


def marked_cycles(waves, half, least):
    """Start and end of the whole cycles whose edges find mark high. Fewer than least of them fail."""
    time = waves["time"]
    edges, _ = clock_edges(waves, half)
    marked = [index for index, edge in enumerate(edges)
              if level_at(time, waves["mark"], edge) > half]
    if not marked:
        raise WaveError("no marked cycle")
    first, last = marked[0], marked[-1] + 1
    if marked != list(range(first, last)):
        raise WaveError("the marked cycles are not contiguous")
    if last >= len(edges):
        raise WaveError("no clock edge closes the last marked cycle")
    if last - first < least:
        raise WaveError(f"{last - first} marked cycles, fewer than {least}")
    return edges[first], edges[last]


def window_of(time, value, start, stop):
    """Points of value from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    return window, np.interp(window, time, value)


def active_uw(waves):
    """Average macro power over the whole cycles whose edges find mark high, in uW."""
    half = supply_of(waves) / 2
    require_done(waves, half)
    start, stop = marked_cycles(waves, half, MIN_POWER_CYCLES)
    window, power = window_of(waves["time"], waves["power"], start, stop)
    energy = float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(window)))
    return energy / (stop - start) * 1e6


def sramvss_peak_mv(waves):
    """Greatest SramVSS over the whole cycles whose edges find mark high, in mV."""
    half = supply_of(waves) / 2
    require_done(waves, half)
    start, stop = marked_cycles(waves, half, 1)
    _, sramvss = window_of(waves["time"], waves[SRAMVSS], start, stop)
    return float(np.max(sramvss)) * 1e3


def main(arguments):
    if not arguments or arguments[0] not in ("read", "wake", "power") or len(arguments) > 2:
        print("usage: macro.py read|wake|power [WAVES]", file=sys.stderr)
        return 2
    mode = arguments[0]
    if len(arguments) == 2:
        path = arguments[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("macro.py: give a waveform file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, WAVES)

    common = ["time", "vdd", "clk", "done"]
    try:
        if mode == "read":
            waves = read_waves(path, common + ["ce", "we", "mark", SRAMVSS]
                               + [f"q{bit}" for bit in range(BITS)])
            access = access_ns(waves)
            peak = sramvss_peak_mv(waves)
            print(f"access_ns = {access:.4f}")
            print(f"sramvss_peak_mv = {peak:.2f}")
        elif mode == "wake":
            waves = read_waves(path, common + ["ce", "we", "sleep", "cell"]
                               + [f"q{bit}" for bit in range(BITS)])
            wake_ns, cell_mv = wake(waves)
            print(f"wake_ns = {wake_ns:.4f}")
            print(f"cell_min_mv = {cell_mv:.1f}")
        else:
            waves = read_waves(path, common + ["mark", "power", SRAMVSS])
            power = active_uw(waves)
            peak = sramvss_peak_mv(waves)
            print(f"active_uw = {power:.2f}")
            print(f"sramvss_peak_mv = {peak:.2f}")
    except WaveError as error:
        print(f"macro.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
