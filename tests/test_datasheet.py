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
