"""Statistics and window edges for the retention sweeps."""

import math

import numpy as np


class SweepError(Exception):
    pass


def statistics(values):
    """Return mean, sample sigma and mean minus three sigma."""
    data = np.asarray(values, dtype=float)
    if data.size < 2:
        raise SweepError(f"need at least 2 samples, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise SweepError("a sample is not finite")
    mean = float(np.mean(data))
    sigma = float(np.std(data, ddof=1))
    return mean, sigma, mean - 3 * sigma


def _checked(voltages, values):
    voltages = np.asarray(voltages, dtype=float)
    values = np.asarray(values, dtype=float)
    if voltages.size != values.size or voltages.size < 2:
        raise SweepError("voltages and values must be paired, at least 2 points")
    if not np.all(np.diff(voltages) > 0):
        raise SweepError("voltages must rise")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(values))):
        raise SweepError("a point is not finite")
    return voltages, values


def _crossing(v0, y0, v1, y1, level):
    return v0 + (level - y0) * (v1 - v0) / (y1 - y0)


def highest_below(voltages, values, limit):
    """Highest voltage up to which every value stays at or under limit, interpolated.

    For a quantity that grows with voltage (leakage). None when the lowest point already
    exceeds the limit, the top voltage when no point does.
    """
    voltages, values = _checked(voltages, values)
    if values[0] > limit:
        return None
    for index in range(1, voltages.size):
        if values[index] > limit:
            return _crossing(voltages[index - 1], values[index - 1],
                             voltages[index], values[index], limit)
    return float(voltages[-1])


def lowest_above(voltages, values, floor):
    """Lowest voltage from which every value stays at or over floor, interpolated.

    For a quantity that grows with voltage (noise margin). None when the top point is
    under the floor, the bottom voltage when no point is.
    """
    voltages, values = _checked(voltages, values)
    if values[-1] < floor:
        return None
    for index in range(voltages.size - 2, -1, -1):
        if values[index] < floor:
            return _crossing(voltages[index], values[index],
                             voltages[index + 1], values[index + 1], floor)
    return float(voltages[0])


def with_supply_spread(voltages, means, sigmas, supply_sigma):
    """Mean minus three sigma when the retention voltage itself has spread supply_sigma.

    The margin moves by its slope times the voltage error, which adds in quadrature to
    the cell's own sigma.
    """
    voltages, means = _checked(voltages, means)
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.size != voltages.size or not np.all(np.isfinite(sigmas)):
        raise SweepError("sigmas must pair with the voltages")
    slope = np.gradient(means, voltages)
    total = np.sqrt(sigmas ** 2 + (slope * supply_sigma) ** 2)
    return means - 3 * total


def significant(value, digits=4):
    """Fixed text of a number to a given count of significant digits."""
    if value is None or not math.isfinite(value):
        raise SweepError(f"cannot format {value!r}")
    return f"{value:.{digits}g}"
