import os
import tempfile
import unittest

from scripts import datasheet


class Spread(unittest.TestCase):
    def test_two_sided_row(self):
        spec = {"min": -0.5, "max": 0.5}
        values = {"tt": [-0.08, 0.02], "ss_cold": [0.01], "ff_hot": [-0.06]}
        self.assertEqual(datasheet.spread(spec, values), (-0.08, -0.08, 0.02))

    def test_one_sided_rows_take_the_side_of_their_bound(self):
        values = {"tt": [64.6, 97.0], "ss_cold": [91.4]}
        self.assertEqual(datasheet.spread({"min": 60}, values), (64.6, 64.6, 97.0))
        self.assertEqual(datasheet.spread({"max": 700}, {"tt": [476.9, 480.0]}), (476.9, 480.0, 480.0))

    def test_mismatch_row_gives_its_range(self):
        spec = {"min": -8, "max": 8, "statistic": "3sigma"}
        self.assertEqual(datasheet.spread(spec, {"tt": [4.0, -3.1]}), (-3.1, None, 4.0))

    def test_unmeasured_row(self):
        self.assertIsNone(datasheet.spread({"max": 0}, {}))


class Printed(unittest.TestCase):
    def test_reads_every_value_of_a_name(self):
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "command.log")
            with open(log, "w") as handle:
                handle.write("dnl_after_trim_lsb = -0.0123\ntrim_code = 9\ndnl_after_trim_lsb = 0.2\n")
            self.assertEqual(datasheet.printed(log, "dnl_after_trim_lsb"), [-0.0123, 0.2])


class Trials(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "search.csv")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_reads_trials_in_search_order(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "trim,dnl_mid_lsb\n12,-1.2001\n10,-0.5\n9,-0.1432\n")
            self.assertEqual(datasheet.read_trials(path), [(12, -1.2001), (10, -0.5), (9, -0.1432)])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                datasheet.read_trials(os.path.join(folder, "search.csv"))

    def test_garbled_or_empty_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("trim,dnl_mid_lsb\n9,abc\n", "trim,dnl_mid_lsb\n", "trim,dnl\n9,0.1\n",
                         "trim,dnl_mid_lsb\n16,0.1\n"):
                with self.assertRaises(SystemExit):
                    datasheet.read_trials(self.write(folder, text))
