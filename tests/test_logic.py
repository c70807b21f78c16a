import os
import unittest

from measure.conversion import BenchError
from measure.logic import read_summary

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Summary(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(read_summary(case("logic_bench_clean.log"), "logic bench", "failures"), 0)
        self.assertEqual(read_summary(case("logic_bench_failures.log"), "logic bench", "failures"), 13565)
        self.assertEqual(read_summary(case("reset_test_unknown.log"), "reset test", "unknown outputs"), 75)

    def test_other_bench_line_fails(self):
        with self.assertRaises(BenchError):
            read_summary(case("reset_test_unknown.log"), "logic bench", "failures")
        with self.assertRaises(BenchError):
            read_summary("logic bench: 713 checks, 75 unknown outputs\n", "logic bench", "failures")

    def test_missing_summary_fails(self):
        with self.assertRaises(BenchError):
            read_summary(case("reset_test_timeout.log"), "reset test", "unknown outputs")
        with self.assertRaises(BenchError):
            read_summary("", "reset test", "unknown outputs")

    def test_summary_followed_by_more_fails(self):
        text = case("logic_bench_clean.log") + "FATAL: rtl/gcdac_model_tb.sv:37: time-out\n"
        with self.assertRaises(BenchError):
            read_summary(text, "logic bench", "failures")

    def test_garbled_summary_fails(self):
        with self.assertRaises(BenchError):
            read_summary(case("logic_bench_garbled.log"), "logic bench", "failures")
        with self.assertRaises(BenchError):
            read_summary("logic bench: 83373 checks, -3 failures\n", "logic bench", "failures")

    def test_nothing_checked_fails(self):
        with self.assertRaises(BenchError):
            read_summary("reset test: 0 observations, 0 unknown outputs\n", "reset test", "unknown outputs")


if __name__ == "__main__":
    unittest.main()
