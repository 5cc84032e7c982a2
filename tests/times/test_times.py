import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))

import times  # noqa: E402


def make_run(folder, start, ends):
    os.makedirs(folder)
    files = {"run.sp": start, "run.log": ends[0]}
    if len(ends) > 1:
        files["post.log"] = ends[1]
    for name, stamp in files.items():
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


class Times(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.spec = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def test_run_ends_at_its_last_file(self):
        make_run(os.path.join(self.spec, "sleep", "ff_1p32V_70C"), 1000, [1100, 1130])
        table = times.collect(self.spec)
        self.assertEqual(list(table), [("sleep", "ff_1p32V_70C")])
        self.assertAlmostEqual(table[("sleep", "ff_1p32V_70C")][0], 130, places=3)

    def test_link_to_a_newer_file_is_not_followed(self):
        folder = os.path.join(self.spec, "power", "tt_1p20V_25C")
        make_run(folder, 1000, [1450])
        target = os.path.join(self.spec, "host.vvp")
        open(target, "w").close()
        os.utime(target, (9000, 9000))
        os.symlink(target, os.path.join(folder, "cosim1"))
        os.utime(os.path.join(folder, "cosim1"), (1000, 1000), follow_symlinks=False)
        table = times.collect(self.spec)
        self.assertAlmostEqual(table[("power", "tt_1p20V_25C")][0], 450, places=3)

    def test_samples_join_their_corner(self):
        make_run(os.path.join(self.spec, "hold", "tt_1p20V_25C_sample_1"), 0, [50])
        make_run(os.path.join(self.spec, "hold", "tt_1p20V_25C_sample_2"), 0, [200])
        make_run(os.path.join(self.spec, "hold", "ss_1p08V_0C"), 0, [7])
        table = times.collect(self.spec)
        self.assertEqual(sorted(table[("hold", "tt_1p20V_25C")]), [50, 200])
        self.assertEqual(table[("hold", "ss_1p08V_0C")], [7])

    def test_longest_run_in_either_order(self):
        for first, second in ((50, 200), (200, 50)):
            with tempfile.TemporaryDirectory() as spec:
                make_run(os.path.join(spec, "read", "ss_1p08V_0C_sample_1"), 0, [first])
                make_run(os.path.join(spec, "read", "ss_1p08V_0C_sample_2"), 0, [second])
                row = [line for line in times.markdown(times.collect(spec), "x").splitlines()
                       if line.startswith("| read ")][0]
                self.assertEqual(row, "| read | ss_1p08V_0C | 2 | 250 | 200 |")

    def test_run_without_deck_fails(self):
        folder = os.path.join(self.spec, "wake", "ss_1p08V_0C")
        make_run(folder, 0, [10])
        os.remove(os.path.join(folder, "run.sp"))
        with self.assertRaises(times.TimesError):
            times.collect(self.spec)

    def test_run_without_log_fails(self):
        folder = os.path.join(self.spec, "wake", "ss_1p08V_0C")
        make_run(folder, 0, [10])
        os.remove(os.path.join(folder, "run.log"))
        with self.assertRaises(times.TimesError):
            times.collect(self.spec)

    def test_empty_or_missing_folder_fails(self):
        with self.assertRaises(times.TimesError):
            times.collect(self.spec)
        with self.assertRaises(times.TimesError):
            times.collect(os.path.join(self.spec, "none"))


if __name__ == "__main__":
    unittest.main()
