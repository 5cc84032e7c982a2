#!/usr/bin/env python3
"""Tests of the start-up figures in benches/startup.py."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "benches", "startup.py")
CASES = os.path.join(ROOT, "tests", "cases", "startup")

SUPPLY = 1.2
RAMP = 10e-6
STEP = 0.5e-6


def settling(time, start, final, settle_at):
    """A wave that moves linearly from start to final and is flat after settle_at."""
    return np.where(time < settle_at, start + (final - start) * time / settle_at, final)


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_case(folder, sramvss=0.400, sramvss_op=0.385, g1_at=50e-6, g2_at=30e-6, ready_at=120e-6,
               ref=0.5e-9, ref_op=0.5e-9, settled=1.0, leak=1e-12, release=8e-9, length=600e-6):
    time = np.arange(0.0, length + STEP / 2, STEP)
    supply = np.clip(SUPPLY * time / RAMP, 0.0, SUPPLY)
    columns = [time, supply, settling(time, 0.0, sramvss, 300e-6), settling(time, 0.9, 0.18, g1_at),
               settling(time, 0.9, 0.15, g2_at), settling(time, 0.0, SUPPLY, 20e-6),
               np.where(time < ready_at, 0.0, SUPPLY), np.where(time < length - 150e-6, 0.0, settled),
               np.full_like(time, ref)]
    ramp = os.path.join(folder, "startup_ramp.txt")
    write_table(ramp, ["time", "v(vdd)", "v(sramvss)", "v(xbias.g1)", "v(xbias.g2)", "v(xbias.start)",
                       "v(bias_ok)", "v(settled)", "ref"], columns)
    # The operating point is a temperature sweep from 80 C, and only its last
    # row belongs to the corner.
    op = os.path.join(folder, "startup_op.txt")
    write_table(op, ["temp-sweep", "v(sramvss)", "v(xbias.g1)", "v(xbias.g2)", "v(xbias.start)", "ref_op",
                     "leak_op", "release_op"],
                [[80.0, 25.0], [0.7, sramvss_op], [0.3, 0.18], [0.3, 0.15], [SUPPLY, SUPPLY], [2e-9, ref_op],
                 [1e-9, leak], [2e-9, release]])
    return op, ramp


def run_script(*arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=environment)


def printed(result):
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


class Figures(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def figures(self, **case):
        result = run_script(*write_case(self.folder, **case))
        self.assertEqual(result.returncode, 0, result.stderr)
        return printed(result)

    def test_known_answer(self):
        values = self.figures()
        self.assertAlmostEqual(values["error_mv"], 15.0, delta=0.01)
        self.assertAlmostEqual(values["clamp_settle_us"], 40.0, delta=STEP * 1e6)
        self.assertAlmostEqual(values["bias_ok_us"], 110.0, delta=STEP * 1e6)
        self.assertAlmostEqual(values["release_ratio"], 8000.0, delta=1.0)
        self.assertAlmostEqual(values["ref_na"], 0.5, delta=1e-6)
        self.assertAlmostEqual(values["start_v"], SUPPLY, delta=1e-6)
        self.assertAlmostEqual(values["dwell_us"], 600.0, delta=1e-3)

    def test_error_below_the_operating_point(self):
        values = self.figures(sramvss=0.370, sramvss_op=0.385)
        self.assertAlmostEqual(values["error_mv"], 15.0, delta=0.01)

    def test_later_clamp_gate_sets_the_settling_in_either_order(self):
        first = self.figures(g1_at=70e-6, g2_at=30e-6)
        second = self.figures(g1_at=30e-6, g2_at=70e-6)
        self.assertAlmostEqual(first["clamp_settle_us"], 60.0, delta=STEP * 1e6)
        self.assertAlmostEqual(second["clamp_settle_us"], 60.0, delta=STEP * 1e6)

    def test_bias_ok_before_the_clamps_voids_the_error(self):
        values = self.figures(g1_at=150e-6, ready_at=100e-6)
        self.assertNotIn("error_mv", values)
        self.assertAlmostEqual(values["bias_ok_us"], 90.0, delta=STEP * 1e6)

    def test_bias_ok_within_twice_the_settling_voids_the_error(self):
        values = self.figures(g1_at=70e-6, ready_at=125e-6)
        self.assertNotIn("error_mv", values)
        self.assertAlmostEqual(values["bias_ok_us"], 115.0, delta=STEP * 1e6)
        self.assertIn("error_mv", self.figures(g1_at=70e-6, ready_at=135e-6))

    def test_dead_operating_point_voids_the_error(self):
        self.assertNotIn("error_mv", self.figures(ref_op=2e-12))

    def test_reference_out_of_range_voids_the_error(self):
        self.assertNotIn("error_mv", self.figures(ref=3e-9))
        self.assertNotIn("error_mv", self.figures(ref=0.05e-9))

    def test_unsettled_run_voids_the_error(self):
        self.assertNotIn("error_mv", self.figures(settled=0.5))

    def test_bias_ok_never_high_voids_the_error(self):
        values = self.figures(ready_at=1.0)
        self.assertNotIn("error_mv", values)
        self.assertNotIn("bias_ok_us", values)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.op, self.ramp = write_case(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def assertFails(self, *arguments):
        result = run_script(*arguments)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_mv", result.stdout)

    def test_missing_file(self):
        self.assertFails(self.op, os.path.join(self.scratch.name, "absent.txt"))

    def test_empty_file(self):
        self.assertFails(os.path.join(CASES, "empty.txt"), self.ramp)

    def test_garbled_number(self):
        self.assertFails(self.op, os.path.join(CASES, "garbled_ramp.txt"))

    def test_short_row(self):
        self.assertFails(os.path.join(CASES, "short_row_op.txt"), self.ramp)

    def test_missing_column(self):
        self.assertFails(os.path.join(CASES, "no_ref_column_op.txt"), self.ramp)

    def test_no_folder(self):
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
