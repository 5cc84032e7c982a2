#!/usr/bin/env python3
"""Tests of the sleep-choice and headroom sweep (sweeps/sleep_choice.py)."""

import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "sleep_choice")
sys.path.insert(0, os.path.join(ROOT, "sweeps"))

import margins  # noqa: E402
import sleep_choice  # noqa: E402


class CaseFolder(unittest.TestCase):
    target = None

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def use(self, case):
        shutil.copy(os.path.join(CASES, case), os.path.join(self.folder, self.target))


class Leakage(CaseFolder):
    target = "leakage.txt"
    voltages = [0.2, 0.4]

    def read(self):
        return sleep_choice.read_leakage(self.folder, self.voltages)

    def test_paths_and_signs(self):
        # source currents flow into the + terminal, so supplies read negative
        self.use("leakage.txt")
        rows = self.read()
        n_sleep, p_sleep = rows[("n", 0.2)], rows[("p", 0.2)]
        self.assertAlmostEqual(n_sleep["pullup"], 60e-12)
        self.assertAlmostEqual(n_sleep["pulldown"], 2e-12)
        self.assertAlmostEqual(n_sleep["bitline"], 4e-12)
        self.assertAlmostEqual(n_sleep["supply"], 66e-12)
        self.assertAlmostEqual(n_sleep["total"], 70e-12)
        self.assertAlmostEqual(p_sleep["pulldown"], 120e-12)
        self.assertAlmostEqual(p_sleep["bitline"], 281e-12)
        self.assertAlmostEqual(p_sleep["supply"], 19e-12)
        self.assertAlmostEqual(p_sleep["ground"], 300e-12)
        self.assertAlmostEqual(p_sleep["total"], 300e-12)
        self.assertAlmostEqual(rows[("p", 0.4)]["total"], 350e-12)
        self.assertTrue(all(row["holds"] for row in rows.values()))

    def test_lost_state_is_recorded(self):
        self.use("leakage_lost_state.txt")
        rows = self.read()
        self.assertFalse(rows[("p", 0.4)]["holds"])
        self.assertTrue(rows[("p", 0.2)]["holds"])

    def test_bad_files(self):
        for case in ("leakage_garbled.txt", "leakage_short.txt", "leakage_missing_point.txt",
                     "leakage_unknown_scheme.txt"):
            with self.subTest(case=case):
                self.use(case)
                with self.assertRaises(sleep_choice.RunError):
                    self.read()

    def test_other_voltages(self):
        self.use("leakage.txt")
        with self.assertRaises(sleep_choice.RunError):
            sleep_choice.read_leakage(self.folder, [0.2, 0.5])

    def test_missing(self):
        with self.assertRaises(sleep_choice.RunError):
            self.read()


class Advantage(unittest.TestCase):
    def comparisons(self):
        return [{"corner": "ff", "n_total": 85e-12, "p_total": 540e-12},
                {"corner": "ss", "n_total": 0.36e-12, "p_total": 0.38e-12},
                {"corner": "fs", "n_total": 21e-12, "p_total": 170e-12}]

    def test_least_in_both_orders(self):
        forward = sleep_choice.least_advantage(self.comparisons())
        backward = sleep_choice.least_advantage(self.comparisons()[::-1])
        self.assertEqual(forward["corner"], "ss")
        self.assertEqual(backward["corner"], "ss")
        self.assertAlmostEqual(forward["ratio"], 0.38 / 0.36)

    def test_ratio_is_p_over_n(self):
        item = sleep_choice.least_advantage(self.comparisons()[:1])
        self.assertAlmostEqual(item["ratio"], 540 / 85)

    def test_bad_input(self):
        with self.assertRaises(margins.SweepError):
            sleep_choice.least_advantage([])
        with self.assertRaises(margins.SweepError):
            sleep_choice.least_advantage([{"corner": "ff", "n_total": -1e-12, "p_total": 1e-12}])


class Headroom(CaseFolder):
    target = "headroom.txt"

    def points(self, vdd=1.08, temperature=0):
        return sleep_choice.read_headroom(self.folder, vdd, temperature)

    def test_settled_points(self):
        # only the last row of each temperature sweep is kept
        self.use("headroom.txt")
        points = self.points()
        self.assertEqual([point["supply"] for point in points], [1.08, 1.28, 1.48])
        self.assertEqual([point["temperature"] for point in points], [0, 0, 0])
        self.assertEqual([point["sramvss"] for point in points], [0.40, 0.36, 0.42])

    def test_drops_at_the_rail(self):
        self.use("headroom.txt")
        nfet = sleep_choice.branch_drops(self.points()[0], "nfet")
        self.assertAlmostEqual(nfet["upper"], 0.38)
        self.assertAlmostEqual(nfet["lower"], 0.35)
        self.assertAlmostEqual(nfet["diode"], 0.34)
        self.assertAlmostEqual(nfet["sink"], 0.01)
        self.assertAlmostEqual(nfet["share"], 0.1)
        pfet = sleep_choice.branch_drops(self.points()[0], "pfet")
        self.assertAlmostEqual(pfet["upper"], 0.32)
        self.assertAlmostEqual(pfet["diode"], 0.20)
        self.assertAlmostEqual(pfet["share"], 0.95)

    def test_fitting_supply(self):
        # share 0.5 at 1.28 V and 1.0 at 1.48 V: 0.9 is reached at 1.44 V
        self.use("headroom.txt")
        fit = sleep_choice.fitting_supply(self.points(), "nfet")
        self.assertAlmostEqual(fit["supply"], 1.44)
        self.assertAlmostEqual(fit["upper"], 0.47)
        self.assertAlmostEqual(fit["lower"], 0.44)
        self.assertAlmostEqual(fit["diode"], 0.40)
        self.assertAlmostEqual(fit["sink"], 0.13)
        self.assertAlmostEqual(fit["upper"] + fit["lower"] + fit["diode"] + fit["sink"], 1.44)

    def test_fits_at_the_rail(self):
        self.use("headroom.txt")
        self.assertAlmostEqual(sleep_choice.fitting_supply(self.points(), "pfet")["supply"], 1.08)

    def test_never_fits(self):
        self.use("headroom_starved.txt")
        self.assertIsNone(sleep_choice.fitting_supply(self.points(), "nfet"))

    def test_bad_files(self):
        for case in ("headroom_partial.txt", "headroom_garbled.txt", "headroom_stopped_warm.txt",
                     "headroom_reversed.txt"):
            with self.subTest(case=case):
                self.use(case)
                with self.assertRaises(sleep_choice.RunError):
                    self.points()

    def test_other_temperature(self):
        # rows at 0 C serve a 0 C corner only, and a sweep run from the corner up
        # to 80 C serves none
        self.use("headroom.txt")
        with self.assertRaises(sleep_choice.RunError):
            self.points(temperature=25)
        self.use("headroom_reversed.txt")
        for temperature in (0, 80):
            with self.subTest(temperature=temperature):
                with self.assertRaises(sleep_choice.RunError):
                    self.points(temperature=temperature)

    def test_other_supply(self):
        self.use("headroom.txt")
        with self.assertRaises(sleep_choice.RunError):
            self.points(1.2)

    def test_missing(self):
        with self.assertRaises(sleep_choice.RunError):
            self.points()


class Grid(unittest.TestCase):
    def test_generator_point_and_rail(self):
        grid = sleep_choice.retention_voltages(1.32, [0.541])
        self.assertEqual(grid[0], 0.2)
        self.assertIn(0.541, grid)
        self.assertEqual(grid[-1], 1.32)
        self.assertTrue(all(later > earlier for earlier, later in zip(grid, grid[1:])))


if __name__ == "__main__":
    unittest.main()
