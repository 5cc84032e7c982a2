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
LIVE_REF = 0.45e-9


def write_op(folder, rows):
    """hold_op.txt of the temperature sweep; rows are (temperature, sramvss, a1, a2, ref), the last settled."""
    lines = [" temp-sweep v(sramvss) v(xbias.a1) v(xbias.a2) ref"]
    for row in rows:
        lines.append(" " + " ".join(f"{value:.6e}" for value in row))
    with open(os.path.join(folder, "hold_op.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def live_sweep(last_ref=LIVE_REF, first_ref=0.7e-9):
    return [(80.0, 0.77, 0.88, 0.78, first_ref), (25.0, LOW, 0.55, 0.52, last_ref)]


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
        write_op(self.folder, live_sweep())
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
        # the sweep starts at 80 C and ends at the corner; only the end counts
        write_op(self.folder, live_sweep(last_ref=LIVE_REF, first_ref=5e-12))
        self.assertEqual(run_script(self.folder).returncode, 0)
        write_op(self.folder, live_sweep(last_ref=5e-12, first_ref=LIVE_REF))
        self.assertFails(run_script(self.folder))


class Reference(Folder):
    def test_settled_values(self):
        settled = hold.read_settled(os.path.join(self.folder, "hold_op.txt"))
        self.assertEqual(settled["v(sramvss)"], LOW)
        self.assertEqual(settled["ref"], LIVE_REF)

    def test_dead_reference(self):
        write_op(self.folder, live_sweep(last_ref=0.01e-9))
        self.assertFails(run_script(self.folder))
        write_op(self.folder, live_sweep(last_ref=0.08e-9))
        self.assertFails(run_script(self.folder))

    def test_reference_just_inside(self):
        write_op(self.folder, live_sweep(last_ref=0.12e-9))
        self.assertEqual(run_script(self.folder).returncode, 0)
        write_op(self.folder, live_sweep(last_ref=2.8e-9))
        self.assertEqual(run_script(self.folder).returncode, 0)

    def test_reference_too_strong(self):
        write_op(self.folder, live_sweep(last_ref=4e-9))
        self.assertFails(run_script(self.folder))

    def test_negative_reference(self):
        write_op(self.folder, live_sweep(last_ref=-LIVE_REF))
        self.assertFails(run_script(self.folder))


class BadInputs(Folder):
    def test_transient_fallback(self):
        shutil.copy(os.path.join(CASES, "fallback_run.log"), os.path.join(self.folder, "run.log"))
        self.assertFails(run_script(self.folder))

    def test_missing_log(self):
        os.remove(os.path.join(self.folder, "run.log"))
        self.assertFails(run_script(self.folder))

    def test_missing_column(self):
        with open(os.path.join(self.folder, "hold_op.txt")) as handle:
            rows = [line.split() for line in handle if line.strip()]
        with open(os.path.join(self.folder, "hold_op.txt"), "w") as handle:
            handle.write("\n".join(" ".join(row[:-1]) for row in rows) + "\n")
        self.assertFails(run_script(self.folder))

    def test_no_op_file(self):
        os.remove(os.path.join(self.folder, "hold_op.txt"))
        self.assertFails(run_script(self.folder))

    def test_garbled_number(self):
        shutil.copy(os.path.join(CASES, "garbled_op.txt"), os.path.join(self.folder, "hold_op.txt"))
        self.assertFails(run_script(self.folder))

    def test_short_row(self):
        shutil.copy(os.path.join(CASES, "short_op.txt"), os.path.join(self.folder, "hold_op.txt"))
        self.assertFails(run_script(self.folder))

    def test_missing_butterfly(self):
        os.remove(os.path.join(self.folder, "butterfly_b.txt"))
        self.assertFails(run_script(self.folder))

    def test_missing_folder(self):
        self.assertFails(run_script(os.path.join(self.folder, "no_such_run")))


if __name__ == "__main__":
    unittest.main()
