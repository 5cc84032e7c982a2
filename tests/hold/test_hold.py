#!/usr/bin/env python3
"""Tests of the hold bench's post script, benches/hold.py."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "benches", "hold.py")
CASES = os.path.join(ROOT, "tests", "cases", "hold")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import hold  # noqa: E402

TOLERANCE_MV = 3.0
HIGH, LOW = 1.2, 0.5


def write_states(folder, cells, points=(0.0,)):
    """wrdata file of the release sweep; points lists its steps, the last being the settled one.

    cells maps each load cell's index to a list of (q, qb), one pair for each step.
    """
    names = " ".join(f"v(xload{index}.q) v(xload{index}.qb)" for index in range(hold.LOAD_CELLS))
    lines = [" v-sweep " + names]
    for step, point in enumerate(points):
        values = [value for index in range(hold.LOAD_CELLS) for value in cells[index][step]]
        lines.append(f" {point} " + " ".join(f"{value:.6e}" for value in values))
    with open(os.path.join(folder, "states.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def checkerboard_cells(points=1):
    return {index: [(HIGH, LOW) if hold.written_high(index) else (LOW, HIGH)] * points
            for index in range(hold.LOAD_CELLS)}


def write_butterfly(folder, trip_a, trip_b, low=LOW, high=HIGH, points=701):
    """Ideal step inverters on a raised ground: eyes of trip - low and high - trip."""
    sweep = np.linspace(low, high, points)
    inverter_a = np.where(sweep < trip_a, high, low)
    inverter_b = np.where(sweep < trip_b, high, low)
    for name, q, qb in (("butterfly_a.txt", sweep, inverter_a), ("butterfly_b.txt", inverter_b, sweep)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" v-sweep v(xcell.q) v(xcell.qb)\n")
            for row in zip(sweep, q, qb):
                handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def run_script(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True,
                          env=environment)


class Folder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name
        shutil.copy(os.path.join(CASES, "clean_run.log"), os.path.join(self.folder, "run.log"))
        write_states(self.folder, checkerboard_cells())
        # trip points 0.80 and 0.95 V between 0.5 and 1.2 V: eyes of 0.25 and 0.40 V
        write_butterfly(self.folder, 0.80, 0.95)

    def tearDown(self):
        self.scratch.cleanup()

    def assertFails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("snm_mv", result.stdout)


class KnownAnswer(Folder):
    def test_margin_on_raised_ground(self):
        self.assertAlmostEqual(hold.hold_margin(self.folder) * 1e3, 250, delta=TOLERANCE_MV)

    def test_margin_other_eye_smaller(self):
        write_butterfly(self.folder, 0.75, 0.90)
        self.assertAlmostEqual(hold.hold_margin(self.folder) * 1e3, 250, delta=TOLERANCE_MV)
        write_butterfly(self.folder, 0.90, 0.75)
        self.assertAlmostEqual(hold.hold_margin(self.folder) * 1e3, 250, delta=TOLERANCE_MV)

    def test_script_prints_millivolts(self):
        result = run_script(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        name, value = result.stdout.strip().split(" = ")
        self.assertEqual(name, "snm_mv")
        self.assertAlmostEqual(float(value), 250, delta=TOLERANCE_MV)

    def test_settled_point_is_the_last(self):
        # the release sweep starts written and ends settled; only the end counts
        cells = checkerboard_cells(points=2)
        cells[4] = [(LOW, HIGH), (HIGH, LOW)]
        write_states(self.folder, cells, points=(1.0, 0.0))
        self.assertEqual(run_script(self.folder).returncode, 0)
        cells[4] = [(HIGH, LOW), (LOW, HIGH)]
        write_states(self.folder, cells, points=(1.0, 0.0))
        self.assertFails(run_script(self.folder))


class ArrayState(Folder):
    def test_checkerboard_holds(self):
        cells = hold.read_states(os.path.join(self.folder, "states.txt"))
        self.assertEqual(len(cells), 16)
        self.assertEqual(hold.wrong_cells(cells), [])

    def test_flipped_cell(self):
        cells = checkerboard_cells()
        cells[7] = [(HIGH, LOW)]
        write_states(self.folder, cells)
        self.assertEqual(hold.wrong_cells(hold.read_states(os.path.join(self.folder, "states.txt"))), [7])
        self.assertFails(run_script(self.folder))

    def test_inverse_pattern(self):
        cells = {index: [(qb, q) for q, qb in pairs] for index, pairs in checkerboard_cells().items()}
        write_states(self.folder, cells)
        self.assertFails(run_script(self.folder))

    def test_metastable_cell(self):
        cells = checkerboard_cells()
        cells[0] = [(0.86, 0.84)]
        write_states(self.folder, cells)
        self.assertFails(run_script(self.folder))


class BadInputs(Folder):
    def test_transient_fallback(self):
        shutil.copy(os.path.join(CASES, "fallback_run.log"), os.path.join(self.folder, "run.log"))
        self.assertFails(run_script(self.folder))

    def test_missing_log(self):
        os.remove(os.path.join(self.folder, "run.log"))
        self.assertFails(run_script(self.folder))

    def test_missing_cell(self):
        with open(os.path.join(self.folder, "states.txt")) as handle:
            header, row = [line.split() for line in handle if line.strip()]
        with open(os.path.join(self.folder, "states.txt"), "w") as handle:
            handle.write(" ".join(header[:-2]) + "\n" + " ".join(row[:-2]) + "\n")
        self.assertFails(run_script(self.folder))

    def test_no_state_file(self):
        os.remove(os.path.join(self.folder, "states.txt"))
        self.assertFails(run_script(self.folder))

    def test_garbled_number(self):
        shutil.copy(os.path.join(CASES, "garbled_states.txt"), os.path.join(self.folder, "states.txt"))
        self.assertFails(run_script(self.folder))

    def test_short_row(self):
        shutil.copy(os.path.join(CASES, "short_states.txt"), os.path.join(self.folder, "states.txt"))
        self.assertFails(run_script(self.folder))

    def test_missing_butterfly(self):
        os.remove(os.path.join(self.folder, "butterfly_b.txt"))
        self.assertFails(run_script(self.folder))

    def test_missing_folder(self):
        self.assertFails(run_script(os.path.join(self.folder, "no_such_run")))


if __name__ == "__main__":
    unittest.main()
