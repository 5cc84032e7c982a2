#!/usr/bin/env python3
"""Tests of the retention-window sweep's measurement code (sweeps/margins.py, sweeps/window.py)."""

import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "window")
sys.path.insert(0, os.path.join(ROOT, "sweeps"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import margins  # noqa: E402
import window  # noqa: E402


class Statistics(unittest.TestCase):
    def test_known_answer(self):
        mean, sigma, low = margins.statistics([100, 110, 120, 130, 140])
        self.assertAlmostEqual(mean, 120)
        self.assertAlmostEqual(sigma, math.sqrt(250))
        self.assertAlmostEqual(low, 120 - 3 * math.sqrt(250))

    def test_order_does_not_matter(self):
        self.assertEqual(margins.statistics([140, 100, 130, 110, 120]),
                         margins.statistics([100, 110, 120, 130, 140]))

    def test_bad_samples(self):
        with self.assertRaises(margins.SweepError):
            margins.statistics([100])
        with self.assertRaises(margins.SweepError):
            margins.statistics([100, float("nan"), 120])


class Edges(unittest.TestCase):
    voltages = [0.2, 0.3, 0.4, 0.5]

    def test_leakage_edge_interpolated(self):
        # 10, 20, 40, 80 nA: the 60 nA budget is crossed halfway from 0.4 to 0.5 V
        self.assertAlmostEqual(margins.highest_below(self.voltages, [10, 20, 40, 80], 60), 0.45)

    def test_leakage_edge_first_crossing(self):
        # a dip back under the budget above the first crossing does not widen the window
        self.assertAlmostEqual(margins.highest_below(self.voltages, [10, 80, 40, 90], 60),
                               0.2 + 0.1 * 50 / 70)

    def test_leakage_edge_ends(self):
        self.assertIsNone(margins.highest_below(self.voltages, [70, 80, 90, 100], 60))
        self.assertEqual(margins.highest_below(self.voltages, [10, 20, 30, 40], 60), 0.5)

    def test_hold_edge_interpolated(self):
        # 0, 40, 60, 100 mV: 50 mV is crossed halfway from 0.3 to 0.4 V
        self.assertAlmostEqual(margins.lowest_above(self.voltages, [0, 40, 60, 100], 50), 0.35)

    def test_hold_edge_last_crossing(self):
        # a margin that rises, dips under the floor and rises again counts from the dip
        self.assertAlmostEqual(margins.lowest_above(self.voltages, [60, 40, 70, 100], 50),
                               0.3 + 0.1 * 10 / 30)
        self.assertAlmostEqual(margins.lowest_above(self.voltages, [40, 70, 30, 100], 50),
                               0.4 + 0.1 * 20 / 70)

    def test_hold_edge_ends(self):
        self.assertIsNone(margins.lowest_above(self.voltages, [0, 10, 20, 30], 50))
        self.assertEqual(margins.lowest_above(self.voltages, [60, 70, 80, 90], 50), 0.2)

    def test_bad_sweeps(self):
        with self.assertRaises(margins.SweepError):
            margins.lowest_above([0.2, 0.3], [1, 2, 3], 50)
        with self.assertRaises(margins.SweepError):
            margins.lowest_above([0.3, 0.2, 0.4], [1, 2, 3], 50)
        with self.assertRaises(margins.SweepError):
            margins.highest_below([0.2, 0.3, 0.4], [1, float("inf"), 3], 50)


class SupplySpread(unittest.TestCase):
    def test_slope_adds_in_quadrature(self):
        # 400 mV/V of slope and 35 mV of spread give 14 mV, with the cell's 10 mV: 17.2 mV
        voltages = [0.3, 0.4, 0.5]
        means = [100, 140, 180]
        low = margins.with_supply_spread(voltages, means, [10, 10, 10], 0.035)
        np.testing.assert_allclose(low, np.array(means) - 3 * math.hypot(10, 14), rtol=1e-9)

    def test_falling_margin_counts_too(self):
        low = margins.with_supply_spread([0.3, 0.4, 0.5], [180, 140, 100], [0, 0, 0], 0.035)
        np.testing.assert_allclose(low, [180 - 42, 140 - 42, 100 - 42], rtol=1e-9)


class Leakage(unittest.TestCase):
    voltages = [0.2, 0.4]

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def use(self, case):
        shutil.copy(os.path.join(CASES, case), os.path.join(self.folder, "leakage.txt"))

    def test_paths_and_signs(self):
        # ngspice's source currents flow into the + terminal: supplies read negative
        self.use("leakage.txt")
        rows = window.read_leakage(self.folder, self.voltages)
        self.assertAlmostEqual(rows[0]["pullup"], 60e-12)
        self.assertAlmostEqual(rows[0]["pulldown"], 2e-12)
        self.assertAlmostEqual(rows[0]["bitline"], 4e-12)
        self.assertAlmostEqual(rows[0]["sramvss"], 66e-12)
        self.assertAlmostEqual(rows[0]["total"], 70e-12)
        self.assertAlmostEqual(rows[1]["total"], 90e-12)

    def test_lost_state(self):
        self.use("leakage_lost_state.txt")
        with self.assertRaises(window.RunError):
            window.read_leakage(self.folder, self.voltages)
        self.assertEqual(len(window.read_leakage(self.folder, self.voltages, check_state=False)), 2)

    def test_other_voltages(self):
        self.use("leakage.txt")
        with self.assertRaises(window.RunError):
            window.read_leakage(self.folder, [0.2, 0.5])

    def test_garbled(self):
        self.use("leakage_garbled.txt")
        with self.assertRaises(window.RunError):
            window.read_leakage(self.folder, self.voltages)

    def test_short_row(self):
        self.use("leakage_short.txt")
        with self.assertRaises(window.RunError):
            window.read_leakage(self.folder, self.voltages)

    def test_missing(self):
        with self.assertRaises(window.RunError):
            window.read_leakage(self.folder, self.voltages)


class Window(unittest.TestCase):
    corner = {"name": "ff_1p32V_70C", "vdd": 1.32}

    def rows(self, leakage, margin):
        voltages = [0.2, 0.6, 1.0, 1.32]
        return [{"corner": self.corner["name"], "retention_v": voltage, "array_na": current,
                 "snm_3sigma_mv": low, "snm_3sigma_generator_mv": low - 20}
                for voltage, current, low in zip(voltages, leakage, margin)]

    def test_edges(self):
        # full-rail leakage 150 nA: a threefold cut needs at most 50 nA with 20 nA of it
        # the generator's, so the array may draw 30 nA; the sleep budget allows 75 nA
        rows = self.rows([10, 20, 40, 150], [0, 100, 300, 400])
        edge = window.window(rows, [self.corner])[0]
        self.assertAlmostEqual(edge["reduction_max"], 0.6 + 0.4 * 10 / 20)
        self.assertAlmostEqual(edge["leakage_max"], 1.0 + 0.32 * 35 / 110)
        self.assertAlmostEqual(edge["hold_min"], 0.2 + 0.4 * 50 / 100)
        self.assertAlmostEqual(edge["hold_min_generator"], 0.2 + 0.4 * 70 / 100)

    def test_rows_in_any_order(self):
        rows = self.rows([10, 20, 40, 150], [0, 100, 300, 400])
        self.assertEqual(window.window(rows, [self.corner]), window.window(rows[::-1], [self.corner]))

    def test_no_reduction_when_generator_dominates(self):
        rows = self.rows([1, 2, 4, 30], [0, 100, 300, 400])
        self.assertIsNone(window.window(rows, [self.corner])[0]["reduction_max"])

    def test_missing_corner(self):
        with self.assertRaises(margins.SweepError):
            window.window([], [self.corner])


class Setup(unittest.TestCase):
    def test_signoff_corners(self):
        corners = window.signoff_corners()
        self.assertEqual([corner["name"] for corner in corners],
                         ["tt_1p20V_25C", "ss_1p08V_0C", "ff_1p32V_70C", "sf_1p08V_0C",
                          "fs_1p08V_70C"])
        self.assertEqual(corners[2], {"name": "ff_1p32V_70C", "process": "ff", "vdd": 1.32,
                                      "temp": 70})

    def test_missing_limits(self):
        with self.assertRaises(window.RunError):
            window.signoff_corners(os.path.join(CASES, "no_such_limits.toml"))

    def test_retention_grid(self):
        grid = window.retention_voltages(1.08)
        self.assertEqual(grid[0], 0.2)
        self.assertEqual(grid[-1], 1.08)
        self.assertEqual(grid[-2], 1.075)
        self.assertTrue(all(later > earlier for earlier, later in zip(grid, grid[1:])))


if __name__ == "__main__":
    unittest.main()
