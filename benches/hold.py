#!/usr/bin/env python3
"""Hold noise margin of the cell under test, once the generator is shown to sit on its live reference."""

import math
import os
import sys

import snm

OP_FILE = "hold_op.txt"
OP_COLUMNS = ("v(sramvss)", "v(xbias.a1)", "v(xbias.a2)", "ref")
# ngspice's note when the operating point fell back to a transient one
FALLBACK_NOTE = "transient op"

# The reference's dead state carries a few pA. Its live state (the diode of the
# weak-inversion pair) carries 0.26 to 1.22 nA over the mismatch samples at
# the five corners.
REF_RANGE = (0.1e-9, 3e-9)


class HoldError(Exception):
    pass


def read_settled(path):
    """Last row of the temperature sweep in hold_op.txt, by column name.

    The file is wrdata output (wr_vecnames, wr_singlescale): the sweep column,
    then the columns of OP_COLUMNS. Its last row is the corner's temperature.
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
    missing = [name for name in OP_COLUMNS if name not in names]
    if missing:
        raise HoldError(f"{path}: no column {', '.join(missing)}")

    settled = {}
    for name in OP_COLUMNS:
        text = last[names.index(name)]
        try:
            value = float(text)
        except ValueError:
            raise HoldError(f"{path}: not a number: {text}")
        if not math.isfinite(value):
            raise HoldError(f"{path}: {name} is not finite")
        settled[name] = value
    return settled


def check_reference(settled):
    current = settled["ref"]
    if not REF_RANGE[0] <= current <= REF_RANGE[1]:
        raise HoldError(f"the reference carries {1e9 * current:.3g} nA, outside "
                        f"{1e9 * REF_RANGE[0]:g} to {1e9 * REF_RANGE[1]:g} nA, so it is not the live state")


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
    check_reference(read_settled(os.path.join(folder, OP_FILE)))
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
