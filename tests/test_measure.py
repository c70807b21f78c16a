import os
import unittest

from measure import ratio_post, trim
from measure.conversion import (BenchError, Schedule, error_lsb, ideal_output, midscale_dnl,
                                read_figures, worst)

CASES = os.path.join(os.path.dirname(__file__), "cases")
VREFH, VREFL = 0.9, 0.3
LSB = 0.6 / 256


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Arithmetic(unittest.TestCase):
    def test_ideal_full_scale(self):
        self.assertAlmostEqual(ideal_output(0xFF, VREFH, VREFL), 0.89765625, places=9)
        self.assertAlmostEqual(ideal_output(0x01, VREFH, VREFL), 0.30234375, places=9)

    def test_error_sign_and_scale(self):
        self.assertAlmostEqual(error_lsb(0.9, 0xFF, VREFH, VREFL), 1.0, places=6)
        self.assertAlmostEqual(error_lsb(0.3, 0x01, VREFH, VREFL), -1.0, places=6)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(BenchError):
            ideal_output(256, VREFH, VREFL)

    def test_midscale_dnl_known_and_swapped(self):
        v7f = ideal_output(0x7F, VREFH, VREFL)
        v80 = ideal_output(0x80, VREFH, VREFL) + 0.5 * LSB
        self.assertAlmostEqual(midscale_dnl(v7f, v80, VREFH, VREFL), 0.5, places=6)
        self.assertAlmostEqual(midscale_dnl(v80, v7f, VREFH, VREFL), -2.5, places=6)

    def test_worst_both_orders(self):
        self.assertEqual(worst([0.2, -0.7]), -0.7)
        self.assertEqual(worst([-0.7, 0.2]), -0.7)
        self.assertEqual(worst([0.7, -0.2]), 0.7)
        with self.assertRaises(BenchError):
            worst([])


class LogReading(unittest.TestCase):
    def test_reads_named_values(self):
        values = read_figures("junk line\nout0 = 6.0e-01\n  out1=0.45\n", ["out0", "out1"])
        self.assertEqual(values, {"out0": 0.6, "out1": 0.45})

    def test_missing_value_fails(self):
        with self.assertRaises(BenchError):
            read_figures("out0 = 0.6\n", ["out0", "out1"])

    def test_garbled_value_fails(self):
        with self.assertRaises(BenchError):
            read_figures("out0 = six\n", ["out0"])

    def test_repeated_value_fails(self):
        with self.assertRaises(BenchError):
            read_figures("out0 = 0.6\nout0 = 0.7\n", ["out0"])


class Sequence(unittest.TestCase):
    def setUp(self):
        self.period = 125e-9
        self.schedule = Schedule(self.period, start_cycles=2)
        self.first = self.schedule.convert(0x01)
        self.schedule.idle(3)

    def test_reset_cycle_and_track(self):
        self.assertEqual(self.first, 2)
        self.assertEqual(self.schedule.levels("rst_cyc")[2], 1)
        self.assertEqual(self.schedule.levels("rst_cyc")[3], 0)
        self.assertEqual(self.schedule.levels("track")[10], 1)
        self.assertEqual(sum(self.schedule.levels("track")), 1)

    def test_lsb_first(self):
        bits = self.schedule.levels("dbit")[3:11]
        self.assertEqual(bits, [1, 0, 0, 0, 0, 0, 0, 0])

    def test_bit_moves_on_falling_edge(self):
        points = self.schedule.pwl("dbit", 1.2)
        rise = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == 1.2][0]
        # bit of cycle 3 launched on the falling edge inside cycle 2
        self.assertAlmostEqual(rise, 2.5 * self.period + 0.3e-9, delta=1e-12)

    def test_swap_and_soft_after_cycle_eight(self):
        sel = self.schedule.levels("sel")
        soft = self.schedule.levels("soft")
        self.assertEqual(sel[10], 0)
        self.assertEqual(sel[11], 1)
        self.assertEqual([k for k, v in enumerate(soft) if v], [11])

    def test_read_times(self):
        self.assertAlmostEqual(self.schedule.out_read_time(self.first), 13 * self.period - 5e-9)
        self.assertAlmostEqual(self.schedule.dac_read_time(self.first, 1), 4 * self.period - 3e-9)


class TrimSearch(unittest.TestCase):
    def test_search_ends_within_one_step(self):
        code, tried = trim.search(lambda t: 1.0 - 0.26 * t)
        self.assertEqual(code, 3)
        self.assertEqual([t for t, _ in tried], [8, 4, 2, 3])

    def test_search_at_range_ends(self):
        self.assertEqual(trim.search(lambda t: 5.0 - 0.26 * t)[0], 15)
        self.assertEqual(trim.search(lambda t: -1.0 - 0.26 * t)[0], 0)

    def test_search_refuses_missing_figure(self):
        with self.assertRaises(BenchError):
            trim.search(lambda t: float("nan"))

    def test_cycle_solution_known_answer(self):
        a, b, c = trim.solve_cycle(0.3, 0.6, 0.45, 0.375, 0.6)
        self.assertAlmostEqual(a, 0.5, places=9)
        self.assertAlmostEqual(b, 0.5, places=9)
        self.assertAlmostEqual(c, 0.15, places=9)
        self.assertAlmostEqual(trim.dnl_from_cycle(a, b, 0.6, LSB), 0.0, places=9)

    def test_heavy_feedback_gives_negative_dnl(self):
        a, b = 1.01 / 2.01, 1 / 2.01
        self.assertAlmostEqual(trim.dnl_from_cycle(a, b, 0.6, LSB), -1.2331, places=3)
        self.assertAlmostEqual(trim.dnl_from_cycle(b, a, 0.6, LSB), 1.2345, places=3)


class RatioPost(unittest.TestCase):
    def test_known_case(self):
        values = read_figures(case("ratio_ideal.log"), ratio_post.NAMES)
        result = ratio_post.evaluate(values, VREFH, VREFL)
        self.assertAlmostEqual(result["a_t0"], 0.99 / 1.99, places=6)
        self.assertAlmostEqual(result["b_t15"], 1 / 2.01, places=6)
        self.assertAlmostEqual(result["dnl_trim0_lsb"], 1.2469, places=3)
        self.assertAlmostEqual(result["dnl_trim15_lsb"], -1.2331, places=3)
        self.assertEqual(result["trim_code"], 7)
        self.assertAlmostEqual(result["dnl_after_trim_lsb"], 0.0897, delta=0.002)
        self.assertEqual(result["trim_ok"], 1)

    def test_trims_swapped_is_out_of_range(self):
        values = read_figures(case("ratio_ideal.log"), ratio_post.NAMES)
        swapped = {k.replace("_t0", "_tX").replace("_t15", "_t0").replace("_tX", "_t15"): v
                   for k, v in values.items()}
        self.assertEqual(ratio_post.evaluate(swapped, VREFH, VREFL)["trim_ok"], 0)

    def test_garbled_log_fails(self):
        with self.assertRaises(BenchError):
            read_figures(case("ratio_garbled.log"), ratio_post.NAMES)


if __name__ == "__main__":
    unittest.main()
