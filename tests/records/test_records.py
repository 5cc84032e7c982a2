#!/usr/bin/env python3
"""Tests of the campaign records written by sweeps/records.py."""

import csv
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "sweeps", "records.py")
CASES = os.path.join(ROOT, "tests", "cases", "records")
sys.path.insert(0, os.path.join(ROOT, "sweeps"))

import records  # noqa: E402

COMMIT = "0123456789abcdef0123456789abcdef01234567"
STAMP = f"command = make crossings\ndate = 2026-12-23 10:00 UTC\ncommit = {COMMIT}\nchanged = none\n"


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Campaign:
    """A campaign folder laid out as the make rules and signoff sim leave it."""

    def __init__(self, folder, stamp=STAMP):
        self.folder = folder
        if stamp is not None:
            self.write("stamp.txt", stamp)

    def write(self, relative, text):
        path = os.path.join(self.folder, relative)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)

    def call(self, name, output="", status=0, array="array.schematic.spice"):
        self.write(f"{name}.log", output)
        self.write(f"{name}.rc", f"{status}\n")
        if array:
            self.write(f"{name}/netlists/{array}", "")

    def run(self, call, bench, name, point=("ss", 1.32, 0), seed=1, log="", post=None):
        process, vdd, temp = point
        folder = f"{call}/spec/{bench}/{name}"
        self.write(f"{folder}/run.sp", f"* run at {process}, {vdd:g} V, {temp:g} C, res wcs, cap wcs\n"
                                       f".option seed={seed} method=gear\n.temp {temp:g}\n")
        if log is not None:
            self.write(f"{folder}/run.log", log)
        if post is not None:
            self.write(f"{folder}/post.log", post)

    def stamp_call(self, name, command, date="2026-12-24 09:00 UTC"):
        self.write(f"{name}.stamp", STAMP.replace("make crossings", command).replace("2026-12-23 10:00 UTC", date))

    def hold_point(self, call, margins, corner="ss_1p08V_0C_vdd_1.32"):
        """Nominal hold run with the first margin, then one sample for each of the others."""
        self.call(call, "row hold_snm, met on the schematic: 80 mV (at least 50)\n")
        for index, margin in enumerate(margins):
            name = corner if index == 0 else f"{corner}_sample_{index}"
            self.run(call, "hold", name, seed=index, log=case("hold_run.log"), post=f"snm_mv = {margin}\n")


def gather(folder, kind="crossings"):
    output = os.path.join(folder, "record.md")
    result = subprocess.run([sys.executable, SCRIPT, kind, folder, output], capture_output=True, text=True)
    document = None
    if os.path.exists(output):
        with open(output) as handle:
            document = handle.read()
    return result, document


def figures_of(folder):
    with open(os.path.join(folder, "record.csv")) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


class Statistics(unittest.TestCase):
    def test_known_spread(self):
        spread = records.statistics([100.0, 110.0, 120.0])
        self.assertAlmostEqual(spread["mean"], 110.0)
        self.assertAlmostEqual(spread["sigma"], 10.0)
        self.assertAlmostEqual(spread["low"], 80.0)
        self.assertAlmostEqual(spread["high"], 140.0)

    def test_least_and_greatest_in_either_order(self):
        for values in ([3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [3.0, 2.0, 1.0]):
            spread = records.statistics(values)
            self.assertEqual((spread["least"], spread["greatest"]), (1.0, 3.0))

    def test_negative_values_keep_their_sign(self):
        spread = records.statistics([-2.0, -4.0])
        self.assertAlmostEqual(spread["mean"], -3.0)
        self.assertLess(spread["low"], spread["high"])


class Gather(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name
        self.campaign = Campaign(self.folder)

    def tearDown(self):
        self.scratch.cleanup()

    def test_summary_of_a_sampled_point(self):
        self.campaign.hold_point("ss_1p08V_0C-vdd-1.32", [95.0, 100.0, 110.0, 120.0])
        result, document = gather(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        summary = [line for line in document.splitlines() if line.startswith("| ss, 1.32 V, 0 C | hold |")]
        self.assertEqual(len(summary), 1)
        cells = [cell.strip() for cell in summary[0].strip("|").split("|")]
        # nominal, samples, mean, mean - 3 sigma, mean + 3 sigma, range, failed runs
        self.assertEqual(cells[3:], ["95", "3", "110", "80", "140", "100 to 120", "0"])
        self.assertIn("at commit 0123456789", document)
        self.assertIn("with the array as schematic", document)
        self.assertIn("row hold_snm, met on the schematic", document)

    def test_every_figure_reaches_the_table(self):
        self.campaign.hold_point("ss_1p08V_0C-vdd-1.32", [95.0, 100.0])
        gather(self.folder)
        rows = figures_of(self.folder)
        sample = {row["figure"]: float(row["value"]) for row in rows
                  if row["run"] == "ss_1p08V_0C_vdd_1.32_sample_1"}
        self.assertEqual(sample["snm_mv"], 100.0)
        self.assertAlmostEqual(sample["sramvss_v"], 0.3112)
        self.assertAlmostEqual(sample["ref_na"], 0.499)
        self.assertEqual({row["vdd"] for row in rows}, {"1.32"})

    def test_samples_in_number_order(self):
        self.campaign.hold_point("point", [90.0] + [100.0 + index for index in range(1, 12)])
        _, document = gather(self.folder)
        runs = [line.split("|")[1].strip() for line in document.splitlines()
                if line.startswith("| ss_1p08V_0C_vdd_1.32")]
        self.assertEqual(runs[0], "ss_1p08V_0C_vdd_1.32")
        self.assertEqual(runs[1:], [f"ss_1p08V_0C_vdd_1.32_sample_{index}" for index in range(1, 12)])

    def test_extracted_array_is_named(self):
        self.campaign.call("point", array="array.c.spice")
        self.campaign.run("point", "hold", "ff_1p32V_70C", log=case("hold_run.log"), post="snm_mv = 150\n")
        _, document = gather(self.folder)
        self.assertIn("with the array as extracted (array.c.spice)", document)

    def test_call_without_the_array(self):
        self.campaign.call("point", array=None)
        self.campaign.write("point/netlists/biasgen.schematic.spice", "")
        self.campaign.run("point", "hold", "ff_1p32V_70C", log=case("hold_run.log"), post="snm_mv = 150\n")
        result, document = gather(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("with no run of the array", document)

    def test_host_lines_are_listed_and_bit_errors_kept(self):
        self.campaign.call("point")
        self.campaign.run("point", "function", "ff_1p32V_70C_vdd_1.08", point=("ff", 1.08, 70),
                          log=case("function_errors_run.log"))
        result, document = gather(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("host: word 5 read 5555, expected 5554", document)
        self.assertIn("| ff, 1.08 V, 70 C | function | bit_errors | 2 |", document)


class SeparateCalls(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def test_calls_of_two_make_runs(self):
        campaign = Campaign(self.folder, stamp=None)
        campaign.stamp_call("read-sf_1p08V_0C", "make mismatch MISMATCH_RUNS=read:sf_1p08V_0C")
        campaign.call("read-sf_1p08V_0C")
        campaign.run("read-sf_1p08V_0C", "read", "sf_1p08V_0C", point=("sf", 1.08, 0),
                     log="bit_errors = 0\naccess_ns = 2.7\nsramvss_peak_mv = 24\n")
        campaign.stamp_call("sleep-ff_1p32V_70C", "make mismatch MISMATCH_RUNS=sleep:ff_1p32V_70C",
                            date="2026-12-28 14:00 UTC")
        campaign.call("sleep-ff_1p32V_70C")
        campaign.run("sleep-ff_1p32V_70C", "sleep", "ff_1p32V_70C", point=("ff", 1.32, 70),
                     log="current_na = 31\nsramvss_v = 0.78\n")
        result, document = gather(self.folder, "mismatch")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("made by 2 make commands", document)
        self.assertIn("| `read-sf_1p08V_0C` | `make mismatch MISMATCH_RUNS=read:sf_1p08V_0C` | "
                      "2026-12-24 09:00 UTC |", document)
        self.assertIn("| `sleep-ff_1p32V_70C` | `make mismatch MISMATCH_RUNS=sleep:ff_1p32V_70C` | "
                      "2026-12-28 14:00 UTC |", document)
        self.assertIn("| sf, 1.08 V, 0 C | read | access_ns | 2.7 |", document)
        self.assertIn("| ff, 1.32 V, 70 C | sleep | current_na | 31 |", document)

    def test_call_stamp_before_campaign_stamp(self):
        campaign = Campaign(self.folder)
        campaign.hold_point("old", [95.0, 100.0])
        campaign.hold_point("new", [96.0, 101.0])
        campaign.stamp_call("new", "make crossings CROSSING_BENCHES=hold")
        _, document = gather(self.folder)
        self.assertIn("| `old` | `make crossings` | 2026-12-23 10:00 UTC |", document)
        self.assertIn("| `new` | `make crossings CROSSING_BENCHES=hold` | 2026-12-24 09:00 UTC |", document)

    def test_calls_of_one_make_command(self):
        campaign = Campaign(self.folder, stamp=None)
        for name, date in (("first", "2026-12-24 09:00 UTC"), ("second", "2026-12-24 09:04 UTC")):
            campaign.hold_point(name, [95.0, 100.0])
            campaign.stamp_call(name, "make crossings", date=date)
        _, document = gather(self.folder)
        self.assertIn("The runs were made by `make crossings` in 2 calls from 2026-12-24 09:00 UTC to "
                      "2026-12-24 09:04 UTC at commit 0123456789", document)
        self.assertNotIn("## Calls", document)

    def test_one_stamp_for_every_call_keeps_the_sentence(self):
        campaign = Campaign(self.folder, stamp=None)
        for name in ("first", "second"):
            campaign.hold_point(name, [95.0, 100.0])
            campaign.stamp_call(name, "make crossings")
        _, document = gather(self.folder)
        self.assertIn("The runs were made by `make crossings` on 2026-12-24 09:00 UTC", document)
        self.assertNotIn("## Calls", document)


class Failures(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name
        self.campaign = Campaign(self.folder)
        self.campaign.hold_point("point", [95.0, 100.0, 110.0])

    def tearDown(self):
        self.scratch.cleanup()

    def assertRecordedFailure(self, cause):
        result, document = gather(self.folder)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("## Failed runs", document)
        self.assertIn(cause, document)
        return document

    def test_stopped_run(self):
        self.campaign.run("point", "hold", "ss_1p08V_0C_vdd_1.32_sample_3", log=case("timestep_run.log"))
        self.assertRecordedFailure("Timestep too small")

    def test_garbled_figure(self):
        self.campaign.run("point", "hold", "ss_1p08V_0C_vdd_1.32_sample_3", log=case("hold_run.log"),
                          post=case("garbled_post.log"))
        self.assertRecordedFailure("garbled figure: snm_mv = 1.2.3")

    def test_figure_that_is_not_finite(self):
        self.campaign.run("point", "hold", "ss_1p08V_0C_vdd_1.32_sample_3", log=case("hold_run.log"),
                          post=case("nan_post.log"))
        self.assertRecordedFailure("snm_mv is not finite")

    def test_post_script_refusal(self):
        self.campaign.run("point", "hold", "ss_1p08V_0C_vdd_1.32_sample_3", log=case("hold_run.log"),
                          post=case("dead_reference_post.log"))
        self.assertRecordedFailure("not the live state")

    def test_missing_run_log(self):
        self.campaign.run("point", "hold", "ss_1p08V_0C_vdd_1.32_sample_3", log=None, post="snm_mv = 100\n")
        self.assertRecordedFailure("no run.log")

    def test_failed_sample_counts_in_no_statistic(self):
        self.campaign.run("point", "hold", "ss_1p08V_0C_vdd_1.32_sample_3", log=case("timestep_run.log"))
        document = self.assertRecordedFailure("no snm_mv")
        self.assertIn("| ss, 1.32 V, 0 C | hold | snm_mv | 95 | 2 | 105 |", document)

    def test_call_that_made_no_run(self):
        self.campaign.call("startup-ff_1p32V_70C", case("signoff_error.log"), status=2, array=None)
        result, document = gather(self.folder)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("## Calls that made no run", document)
        self.assertIn("SIGNOFF ERROR: --at takes NAME=VALUES", document)


class BadCampaigns(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def assertRefused(self):
        result, document = gather(self.folder)
        self.assertEqual(result.returncode, 2)
        self.assertIsNone(document)
        self.assertIn("records.py:", result.stderr)

    def test_no_stamp(self):
        Campaign(self.folder, stamp=None).hold_point("point", [95.0, 100.0])
        self.assertRefused()

    def test_one_call_without_stamp(self):
        campaign = Campaign(self.folder, stamp=None)
        campaign.hold_point("stamped", [95.0, 100.0])
        campaign.stamp_call("stamped", "make crossings")
        campaign.hold_point("bare", [95.0, 100.0])
        self.assertRefused()

    def test_garbled_commit(self):
        Campaign(self.folder, stamp=STAMP.replace(COMMIT, "5fa13b1")).hold_point("point", [95.0])
        self.assertRefused()

    def test_no_call(self):
        Campaign(self.folder)
        self.assertRefused()

    def test_missing_exit_status(self):
        campaign = Campaign(self.folder)
        campaign.hold_point("point", [95.0, 100.0])
        os.remove(os.path.join(self.folder, "point.log"))
        self.assertRefused()

    def test_garbled_exit_status(self):
        campaign = Campaign(self.folder)
        campaign.hold_point("point", [95.0, 100.0])
        campaign.write("point.rc", "done\n")
        self.assertRefused()

    def test_run_without_title(self):
        campaign = Campaign(self.folder)
        campaign.hold_point("point", [95.0, 100.0])
        campaign.write("point/spec/hold/ss_1p08V_0C_vdd_1.32/run.sp", ".temp 0\n")
        self.assertRefused()

    def test_unknown_bench(self):
        campaign = Campaign(self.folder)
        campaign.call("point")
        campaign.run("point", "wake", "ss_1p08V_0C", log="wake_ns = 7\n")
        self.assertRefused()

    def test_unknown_record(self):
        Campaign(self.folder).hold_point("point", [95.0, 100.0])
        result = subprocess.run([sys.executable, SCRIPT, "corners", self.folder,
                                 os.path.join(self.folder, "record.md")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertFalse(os.path.exists(os.path.join(self.folder, "record.md")))


class Stamp(unittest.TestCase):
    def test_stamp_reads_back(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "campaign")
            result = subprocess.run([sys.executable, SCRIPT, "stamp", target, "make mismatch"],
                                    capture_output=True, text=True, cwd=ROOT)
            self.assertEqual(result.returncode, 0, result.stderr)
            stamp = records.read_stamp(target)
            self.assertEqual(stamp["command"], "make mismatch")
            self.assertRegex(stamp["commit"], r"^[0-9a-f]{40}$")

    def test_call_stamp_reads_back(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, "stamp", folder, "make mismatch", "read-sf_1p08V_0C"],
                                    capture_output=True, text=True, cwd=ROOT)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertFalse(os.path.exists(os.path.join(folder, "stamp.txt")))
            stamp = records.read_stamp(folder, "read-sf_1p08V_0C.stamp")
            self.assertEqual(stamp["command"], "make mismatch")


if __name__ == "__main__":
    unittest.main()
