#!/usr/bin/env python3
"""Tests of the access, wake, power and SramVSS measurements in benches/macro.py."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "benches", "macro.py")
CASES = os.path.join(ROOT, "tests", "cases", "macro")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import macro  # noqa: E402

SUPPLY = 1.2
PERIOD = 10e-9
EDGE = 100e-12
STEP = 20e-12
TOLERANCE_NS = 0.02


class Bench:
    """Piecewise-linear waveforms of a macro bench on a common time grid.

    Clock edges are centred on the cycle boundaries k * PERIOD. Each signal is a list
    of (time, level) corners, with levels 0 or 1 scaled to the supply.
    """

    def __init__(self, cycles):
        self.stop = (cycles + 1) * PERIOD
        self.time = np.arange(0.0, self.stop + STEP / 2, STEP)
        self.signals = {"vdd": [(0.0, 1.0)], "done": [(0.0, 0.0), (self.stop - PERIOD, 0.0),
                                                      (self.stop - PERIOD + EDGE, 1.0)]}
        clock = [(0.0, 0.0)]
        for cycle in range(1, cycles + 1):
            rise = cycle * PERIOD
            clock += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0),
                      (rise + PERIOD / 2 - EDGE / 2, 1.0), (rise + PERIOD / 2 + EDGE / 2, 0.0)]
        self.signals["clk"] = clock
        self.levels = {}

    def step(self, name, when, level):
        """Move a 0/1 signal to level with an edge centred at when."""
        corners = self.signals.setdefault(name, [(0.0, self.levels.get(name, 0.0))])
        previous = corners[-1][1]
        corners += [(when - EDGE / 2, previous), (when + EDGE / 2, float(level))]
        self.levels[name] = float(level)

    def access(self, cycle, write, mark=True):
        """ce and we from 1.2 ns after the edge of cycle until 1.2 ns after the next."""
        start = cycle * PERIOD + 1.2e-9
        self.step("ce", start, 1)
        self.step("we", start, 1 if write else 0)
        self.step("ce", start + PERIOD, 0)
        if mark:
            self.step("mark", cycle * PERIOD - 1e-9, 1)
            self.step("mark", cycle * PERIOD + 1e-9, 0)

    def word(self, when, value, slow_bit=None, slow_when=None):
        for bit in range(macro.BITS):
            at = slow_when if bit == slow_bit else when
            self.step(f"q{bit}", at, (value >> bit) & 1)

    def analog(self, name, corners):
        self.signals[name] = corners

    def write(self, folder, columns=None, scale=None):
        scale = scale or {}
        names = columns or list(self.signals)
        path = os.path.join(folder, "waves.txt")
        data = [self.time]
        for name in names:
            corners = sorted(self.signals[name]) + [(self.stop + 1.0, self.signals[name][-1][1])]
            times, values = zip(*corners)
            factor = scale.get(name, SUPPLY)
            data.append(np.interp(self.time, times, values) * factor)
        with open(path, "w") as handle:
            handle.write(" time " + " ".join(f"v({name})" for name in names) + "\n")
            for row in zip(*data):
                handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
        return path


def reads_bench(first_access, second_access, first_marked=True, slow_bit=7, write_marked=False):
    """Two reads, at the edges of cycles 3 and 5, each toggling every bit.

    All bits but slow_bit settle 1.5 ns after the edge; slow_bit takes the given time.
    write_marked marks the write between them too, as the read deck does.
    """
    bench = Bench(8)
    bench.word(1.0e-9, 0x5A3C)
    bench.access(2, write=True, mark=False)
    bench.access(3, write=False, mark=first_marked)
    bench.word(3 * PERIOD + 1.5e-9, 0xA5C3, slow_bit, 3 * PERIOD + first_access)
    bench.access(4, write=True, mark=write_marked)
    bench.access(5, write=False)
    bench.word(5 * PERIOD + 1.5e-9, 0x5A3C, slow_bit, 5 * PERIOD + second_access)
    return bench


def run_script(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = folder
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                          text=True, env=environment)


def figures(result):
    pairs = [line.split(" = ") for line in result.stdout.strip().splitlines()]
    return {name: float(value) for name, value in pairs}


class Access(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def access(self, bench):
        return macro.access_ns(macro.read_waves(bench.write(self.folder), ["time"]))

    def test_slowest_bit_sets_the_access(self):
        self.assertAlmostEqual(self.access(reads_bench(2.6e-9, 2.6e-9)), 2.6, delta=TOLERANCE_NS)

    def test_worst_read_in_either_order(self):
        self.assertAlmostEqual(self.access(reads_bench(2.2e-9, 3.1e-9)), 3.1, delta=TOLERANCE_NS)
        self.assertAlmostEqual(self.access(reads_bench(3.1e-9, 2.2e-9)), 3.1, delta=TOLERANCE_NS)

    def test_slow_bit_anywhere_in_the_word(self):
        for bit in (0, 15):
            bench = reads_bench(2.9e-9, 2.9e-9, slow_bit=bit)
            self.assertAlmostEqual(self.access(bench), 2.9, delta=TOLERANCE_NS)

    def test_unmarked_read_is_left_out(self):
        bench = reads_bench(4.0e-9, 2.4e-9, first_marked=False)
        self.assertAlmostEqual(self.access(bench), 2.4, delta=TOLERANCE_NS)

    def test_falling_and_rising_bits(self):
        # 0xA5C3 to 0x5A3C: the slow bit 7 rises on the first read and falls on the second
        bench = reads_bench(1.5e-9, 2.8e-9)
        self.assertAlmostEqual(self.access(bench), 2.8, delta=TOLERANCE_NS)

    def test_bit_that_keeps_its_value_fails(self):
        # q4 falls on the first read and then stays low
        bench = reads_bench(2.6e-9, 2.6e-9)
        bench.signals["q4"] = [(0.0, 1.0), (3 * PERIOD + 1.5e-9, 1.0), (3 * PERIOD + 1.6e-9, 0.0)]
        with self.assertRaises(macro.WaveError):
            self.access(bench)

    def test_script_prints_nanoseconds(self):
        bench = reads_bench(2.6e-9, 3.3e-9, write_marked=True)
        bench.analog(macro.SRAMVSS, sramvss_pulses({3: 0.021, 5: 0.027}))
        bench.write(self.folder, scale={macro.SRAMVSS: 1.0})
        result = run_script("read", folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result)
        self.assertAlmostEqual(found["access_ns"], 3.3, delta=TOLERANCE_NS)
        self.assertAlmostEqual(found["sramvss_peak_mv"], 27, delta=0.1)

    def test_script_without_sramvss_fails(self):
        reads_bench(2.6e-9, 3.3e-9, write_marked=True).write(self.folder)
        result = run_script("read", folder=self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")


def wake_bench(release_at, first_valid, dip, second=None):
    """Asleep until release_at (cycle 4 is the next edge), the first read at cycle 4.

    The cells hold 0.8 of the supply while asleep, dip to dip during the read and fall
    to 0.3 after the window. second, if given, is (release, valid) of a second wake at
    cycle 9.
    """
    bench = Bench(12)
    bench.step("sleep", 1.0e-9, 1)
    bench.step("sleep", release_at, 0)
    bench.word(1.0e-9, 0x0000)
    bench.access(4, write=False)
    bench.word(4 * PERIOD + first_valid, 0xFFFF)
    cell = [(0.0, 0.8), (release_at, 0.8), (4 * PERIOD + 1.0e-9, dip),
            (4 * PERIOD + 2.0e-9, 1.0), (11 * PERIOD, 1.0), (11 * PERIOD + 1e-9, 0.3)]
    if second:
        release, valid = second
        bench.step("sleep", 6 * PERIOD, 1)
        bench.step("sleep", release, 0)
        bench.access(9, write=False)
        bench.word(9 * PERIOD + valid, 0x0000)
    bench.analog("cell", cell)
    return bench


class Wake(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def wake(self, bench):
        return macro.wake(macro.read_waves(bench.write(self.folder), ["time"]))

    def test_release_to_first_read(self):
        # released 4 ns before the edge, data 2.5 ns after it: 6.5 ns
        wake_ns, cell_mv = self.wake(wake_bench(36e-9, 2.5e-9, 0.7))
        self.assertAlmostEqual(wake_ns, 6.5, delta=TOLERANCE_NS)
        self.assertAlmostEqual(cell_mv, 0.7 * SUPPLY * 1e3, delta=2)

    def test_sleep_level_is_the_least(self):
        _, cell_mv = self.wake(wake_bench(36e-9, 2.5e-9, 0.9))
        self.assertAlmostEqual(cell_mv, 0.8 * SUPPLY * 1e3, delta=2)

    def test_worst_wake_in_either_order(self):
        slow_second = wake_bench(36e-9, 2.5e-9, 0.9, second=(85e-9, 3.0e-9))
        self.assertAlmostEqual(self.wake(slow_second)[0], 8.0, delta=TOLERANCE_NS)
        slow_first = wake_bench(32e-9, 2.5e-9, 0.9, second=(87e-9, 2.0e-9))
        self.assertAlmostEqual(self.wake(slow_first)[0], 10.5, delta=TOLERANCE_NS)

    def test_never_released_fails(self):
        bench = wake_bench(36e-9, 2.5e-9, 0.7)
        bench.signals["sleep"] = [(0.0, 1.0)]
        with self.assertRaises(macro.WaveError):
            self.wake(bench)

    def test_script_prints_both_figures(self):
        wake_bench(36e-9, 2.5e-9, 0.7).write(self.folder, scale={"cell": SUPPLY})
        result = run_script("wake", folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result)
        self.assertAlmostEqual(found["wake_ns"], 6.5, delta=TOLERANCE_NS)
        self.assertAlmostEqual(found["cell_min_mv"], 840, delta=2)


def power_bench(marked, inside, outside):
    """Power of inside (W) over the cycles whose edges find mark high, outside elsewhere."""
    bench = Bench(10)
    first, last = marked[0], marked[-1] + 1
    power = [(0.0, outside), (first * PERIOD - 1e-12, outside), (first * PERIOD, inside),
             (last * PERIOD, inside), (last * PERIOD + 1e-12, outside)]
    for cycle in marked:
        bench.step("mark", cycle * PERIOD - 1e-9, 1)
        bench.step("mark", cycle * PERIOD + 1e-9, 0)
    bench.analog("power", power)
    return bench


class Power(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def power(self, bench):
        path = bench.write(self.folder, scale={"power": 1.0})
        return macro.active_uw(macro.read_waves(path, ["time"]))

    def test_average_over_marked_cycles(self):
        self.assertAlmostEqual(self.power(power_bench([3, 4, 5, 6], 150e-6, 1e-3)), 150, delta=1)

    def test_sawtooth_averages_to_its_middle(self):
        bench = power_bench([2, 3, 4, 5, 6, 7], 0.0, 0.0)
        corners = []
        for cycle in range(2, 8):
            corners += [(cycle * PERIOD, 0.0), ((cycle + 1) * PERIOD - 1e-12, 400e-6)]
        bench.analog("power", [(0.0, 0.0)] + corners + [(8 * PERIOD, 0.0)])
        self.assertAlmostEqual(self.power(bench), 200, delta=1)

    def test_too_few_cycles_fail(self):
        with self.assertRaises(macro.WaveError):
            self.power(power_bench([3, 4], 150e-6, 1e-3))

    def test_gap_in_the_marks_fails(self):
        with self.assertRaises(macro.WaveError):
            self.power(power_bench([2, 3, 5, 6, 7], 150e-6, 1e-3))

    def test_script_prints_microwatts(self):
        bench = power_bench([3, 4, 5, 6], 180e-6, 1e-3)
        bench.analog(macro.SRAMVSS, sramvss_pulses({4: 0.035, 9: 0.080}))
        bench.write(self.folder, scale={"power": 1.0, macro.SRAMVSS: 1.0})
        result = run_script("power", folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result)
        self.assertAlmostEqual(found["active_uw"], 180, delta=1)
        self.assertAlmostEqual(found["sramvss_peak_mv"], 35, delta=0.1)


def sramvss_pulses(peaks, base=0.002):
    """SramVSS at base, with a triangle of the given height (V) 2 ns into each cycle."""
    corners = [(0.0, base)]
    for cycle in sorted(peaks):
        rise = cycle * PERIOD + 1.5e-9
        corners += [(rise, base), (rise + 0.5e-9, peaks[cycle]), (rise + 1.5e-9, base)]
    return corners


class SramvssPeak(unittest.TestCase):
    """Marked cycles 3, 4 and 5 of a read bench, as the read deck marks them."""

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def peak(self, peaks, marked=(3, 4, 5)):
        bench = Bench(8)
        bench.analog("mark", [(0.0, 0.0)])
        for cycle in marked:
            bench.step("mark", cycle * PERIOD - 1e-9, 1)
            bench.step("mark", cycle * PERIOD + 1e-9, 0)
        bench.analog(macro.SRAMVSS, sramvss_pulses(peaks))
        path = bench.write(self.folder, scale={macro.SRAMVSS: 1.0})
        return macro.sramvss_peak_mv(macro.read_waves(path, ["time"]))

    def test_peak_in_millivolts(self):
        self.assertAlmostEqual(self.peak({3: 0.012, 4: 0.031, 5: 0.018}), 31, delta=0.1)

    def test_greatest_in_either_order(self):
        self.assertAlmostEqual(self.peak({3: 0.040, 5: 0.020}), 40, delta=0.1)
        self.assertAlmostEqual(self.peak({3: 0.020, 5: 0.040}), 40, delta=0.1)

    def test_cycles_outside_the_marks_are_left_out(self):
        self.assertAlmostEqual(self.peak({2: 0.090, 4: 0.026, 6: 0.070}), 26, delta=0.1)

    def test_quiet_rail_gives_its_level(self):
        self.assertAlmostEqual(self.peak({}), 2, delta=0.01)

    def test_no_marked_cycle_fails(self):
        with self.assertRaises(macro.WaveError):
            self.peak({4: 0.026}, marked=())


class BadInputs(unittest.TestCase):
    def assertFails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")

    def test_missing_file(self):
        self.assertFails(run_script("read", os.path.join(CASES, "no_such_file.txt")))

    def test_missing_signoff_folder_file(self):
        with tempfile.TemporaryDirectory() as empty_folder:
            self.assertFails(run_script("power", folder=empty_folder))

    def test_empty_file(self):
        self.assertFails(run_script("wake", os.path.join(CASES, "empty.txt")))

    def test_garbled_number(self):
        self.assertFails(run_script("power", os.path.join(CASES, "garbled_power.txt")))

    def test_short_row(self):
        self.assertFails(run_script("power", os.path.join(CASES, "short_row_power.txt")))

    def test_missing_column(self):
        self.assertFails(run_script("wake", os.path.join(CASES, "no_cell_column.txt")))

    def test_unfinished_host(self):
        self.assertFails(run_script("power", os.path.join(CASES, "unfinished_power.txt")))

    def test_garbled_sramvss(self):
        self.assertFails(run_script("power", os.path.join(CASES, "garbled_sramvss_power.txt")))

    def test_unknown_mode(self):
        self.assertFails(run_script("hold", os.path.join(CASES, "garbled_power.txt")))


if __name__ == "__main__":
    unittest.main()
