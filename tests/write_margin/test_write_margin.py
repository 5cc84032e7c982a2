#!/usr/bin/env python3
"""Tests of the write-margin sweep's measurement code (sweeps/write_margin.py)."""

import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "write_margin")
sys.path.insert(0, os.path.join(ROOT, "sweeps"))

import write_margin  # noqa: E402

SUPPLY = 1.0

# Trip points of the case write.txt, interpolated on q - qb between the last point
# that held and the first that flipped.
Q_TRIP = 0.5 - 0.25 * 0.7 / 1.6
QB_TRIP = 0.75 - 0.25 * 0.8 / 1.7


class CaseFolder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folders = []

    def tearDown(self):
        self.scratch.cleanup()

    def folder(self, case, target):
        folder = os.path.join(self.scratch.name, str(len(self.folders)))
        os.makedirs(folder)
        shutil.copy(os.path.join(CASES, case), os.path.join(folder, target))
        self.folders.append(folder)
        return folder

    def margin(self, case):
        return write_margin.read_margin(self.folder(case, write_margin.SWEEP_FILE), SUPPLY)


class Sweep(CaseFolder):
    def test_known_answer(self):
        worst, sides = self.margin("write.txt")
        self.assertAlmostEqual(sides["q"], Q_TRIP, places=9)
        self.assertAlmostEqual(sides["qb"], QB_TRIP, places=9)
        self.assertAlmostEqual(worst, Q_TRIP, places=9)

    def test_worst_side_in_both_orders(self):
        worst, sides = self.margin("write_sides_swapped.txt")
        self.assertAlmostEqual(sides["q"], QB_TRIP, places=9)
        self.assertAlmostEqual(sides["qb"], Q_TRIP, places=9)
        self.assertAlmostEqual(worst, Q_TRIP, places=9)

    def test_no_write(self):
        worst, sides = self.margin("write_no_write.txt")
        self.assertAlmostEqual(sides["q"], Q_TRIP, places=9)
        self.assertIsNone(sides["qb"])
        self.assertIsNone(worst)

    def test_bad_sweeps_fail(self):
        for case in ("write_rising.txt", "write_wrong_state.txt", "write_flips_back.txt",
                     "write_bitlines_exchanged.txt", "write_garbled.txt",
                     "write_short_row.txt", "driver.txt"):
            with self.subTest(case=case), self.assertRaises(write_margin.RunError):
                self.margin(case)

    def test_missing_sweep_fails(self):
        with self.assertRaises(write_margin.RunError):
            write_margin.read_margin(self.scratch.name, SUPPLY)

    def test_other_supply_fails(self):
        # the bitline must start at the corner's own supply
        with self.assertRaises(write_margin.RunError):
            write_margin.read_margin(self.folder("write.txt", write_margin.SWEEP_FILE), 1.2)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(write_margin.worst(0.3, 0.4), 0.3)
        self.assertEqual(write_margin.worst(0.4, 0.3), 0.3)

    def test_no_write_wins(self):
        self.assertIsNone(write_margin.worst(None, 0.4))
        self.assertIsNone(write_margin.worst(0.4, None))


class Driver(CaseFolder):
    def read(self, case):
        return write_margin.read_driver(self.folder(case, write_margin.DRIVER_FILE), 1.08)

    def test_known_answer(self):
        forced, written = self.read("driver.txt")
        self.assertAlmostEqual(forced, 0.0789882)
        self.assertAlmostEqual(written, 1.15396e-7)

    def test_unwritten_cell_fails(self):
        with self.assertRaises(write_margin.RunError):
            self.read("driver_unwritten.txt")

    def test_bad_files_fail(self):
        for case in ("driver_short.txt", "driver_garbled.txt", "write.txt"):
            with self.subTest(case=case), self.assertRaises(write_margin.RunError):
                self.read(case)


class Corner(CaseFolder):
    corner = {"name": "case", "vdd": SUPPLY}

    def row(self, samples):
        nominal = self.folder("write.txt", write_margin.SWEEP_FILE)
        sample_folders = [self.folder(case, write_margin.SWEEP_FILE) for case in samples]
        driver = self.folder("driver.txt", write_margin.DRIVER_FILE)
        return write_margin.corner_row(self.corner, nominal, sample_folders, driver)

    def test_statistics_in_millivolts(self):
        row = self.row(["write.txt", "write_sides_swapped.txt", "write.txt"])
        self.assertAlmostEqual(row["nominal_mv"], 1e3 * Q_TRIP, places=6)
        self.assertAlmostEqual(row["mean_mv"], 1e3 * Q_TRIP, places=6)
        self.assertAlmostEqual(row["sigma_mv"], 0.0, places=6)
        self.assertAlmostEqual(row["lowest_mv"], 1e3 * Q_TRIP, places=6)
        self.assertEqual((row["samples"], row["no_write"]), (3, 0))
        self.assertAlmostEqual(row["driver_forced_mv"], 78.9882)

    def test_a_failed_write_leaves_no_statistics(self):
        row = self.row(["write.txt", "write_no_write.txt"])
        self.assertEqual(row["no_write"], 1)
        self.assertIsNone(row["mean_3sigma_mv"])
        text = write_margin.csv_text([row])
        self.assertIn("case,1.00,390.6,none,none,none,none,2,1,78.99,", text)


if __name__ == "__main__":
    unittest.main()
