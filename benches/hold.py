#!/usr/bin/env python3
"""Hold noise margin of the cell under test, once the array stand-in is shown to hold its data."""

import math
import os
import re
import sys

import snm

LOAD_CELLS = 16
STATE_FILE = "states.txt"
NODE_NAME = re.compile(r"^v\(xload(\d+)\.(q|qb)\)$")
# ngspice's note when the operating point fell back to a transient one
FALLBACK_NOTE = "transient op"


class HoldError(Exception):
    pass


def written_high(index):
    """True where the checkerboard puts q high."""
    return index % 2 == 0


def read_states(path):
    """Storage-node voltages of every load cell at the last point of the release sweep.

    Returns {index: (q, qb)}. The file is wrdata output (wr_vecnames, wr_singlescale):
    the sweep column, then v(xloadN.q) and v(xloadN.qb) columns.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise HoldError(f"{path}: {error.strerror}")
    if len(lines) < 2:
        raise HoldError(f"{path}: no data")
    names, last = lines[0][1:], lines[-1][1:]
    if len(last) != len(names):
        raise HoldError(f"{path}: {len(names)} names but {len(last)} values")

    nodes = {}
    for name, text in zip(names, last):
        match = NODE_NAME.match(name)
        if not match:
            raise HoldError(f"{path}: unexpected column {name}")
        try:
            value = float(text)
        except ValueError:
            raise HoldError(f"{path}: not a number: {text}")
        if not math.isfinite(value):
            raise HoldError(f"{path}: {name} is not finite")
        key = (int(match.group(1)), match.group(2))
        if key in nodes:
            raise HoldError(f"{path}: {name} appears twice")
        nodes[key] = value

    cells = {}
    for index in range(LOAD_CELLS):
        try:
            cells[index] = (nodes.pop((index, "q")), nodes.pop((index, "qb")))
        except KeyError:
            raise HoldError(f"{path}: load cell {index} is missing")
    if nodes:
        raise HoldError(f"{path}: {len(nodes)} nodes outside the {LOAD_CELLS} load cells")
    return cells


def wrong_cells(cells):
    """Load cells that lost their data or sit near their metastable point.

    A cell holds when its nodes are the right way round and apart by at least half
    the span between the highest and lowest storage node, which is about the
    retention voltage.
    """
    values = [value for pair in cells.values() for value in pair]
    span = max(values) - min(values)
    wrong = []
    for index, (q, qb) in sorted(cells.items()):
        split = q - qb if written_high(index) else qb - q
        if not split >= 0.5 * span:
            wrong.append(index)
    return wrong


def check_log(path):
    try:
        with open(path) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise HoldError(f"{path}: {error.strerror}")
    if FALLBACK_NOTE in text:
        raise HoldError(f"{path}: the operating point fell back to a transient one")


def hold_margin(folder):
    check_log(os.path.join(folder, "run.log"))
    wrong = wrong_cells(read_states(os.path.join(folder, STATE_FILE)))
    if wrong:
        raise HoldError(f"load cells lost the checkerboard: {', '.join(map(str, wrong))}")
    return snm.static_noise_margin(snm.read_curve(os.path.join(folder, "butterfly_a.txt"), "q"),
                                   snm.read_curve(os.path.join(folder, "butterfly_b.txt"), "qb"))


def main(arguments):
    if len(arguments) == 1:
        folder = arguments[0]
    elif not arguments and os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("usage: hold.py [RUN_FOLDER], or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        margin = hold_margin(folder)
    except (HoldError, snm.CurveError) as error:
        print(f"hold.py: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
