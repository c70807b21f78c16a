import os
import unittest

from measure import codes, deck, ratio, ratio_post, trim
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


class MidscalePair(unittest.TestCase):
    CODES = (0x00, 0x7F, 0x80, 0xFF)

    def readings(self, out_step, dac_step):
        ideal = [ideal_output(c, VREFH, VREFL) for c in self.CODES]
        outs = ideal[:2] + [ideal[2] + out_step * LSB] + ideal[3:]
        dacs = ideal[:1] + [ideal[1] - dac_step * LSB] + ideal[2:]
        return outs, dacs

    def test_out_and_dac_out_kept_apart(self):
        outs, dacs = self.readings(-0.2, 0.15)
        dnl_out, dnl_dac = codes.midscale_pair(self.CODES, outs, dacs, VREFH, VREFL)
        self.assertAlmostEqual(dnl_out, -0.2, places=6)
        self.assertAlmostEqual(dnl_dac, 0.15, places=6)
        dnl_out, dnl_dac = codes.midscale_pair(self.CODES, dacs, outs, VREFH, VREFL)
        self.assertAlmostEqual(dnl_out, 0.15, places=6)
        self.assertAlmostEqual(dnl_dac, -0.2, places=6)

    def test_codes_in_any_order(self):
        outs, dacs = self.readings(0.3, -0.1)
        order = (3, 2, 0, 1)
        dnl_out, dnl_dac = codes.midscale_pair([self.CODES[i] for i in order], [outs[i] for i in order],
                                               [dacs[i] for i in order], VREFH, VREFL)
        self.assertAlmostEqual(dnl_out, 0.3, places=6)
        self.assertAlmostEqual(dnl_dac, -0.1, places=6)

    def test_missing_code_or_reading_fails(self):
        outs, dacs = self.readings(0.0, 0.0)
        with self.assertRaises(BenchError):
            codes.midscale_pair((0x00, 0x7E, 0x80, 0xFF), outs, dacs, VREFH, VREFL)
        with self.assertRaises(BenchError):
            codes.midscale_pair(self.CODES, outs, dacs[:3], VREFH, VREFL)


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
        self.schedule = Schedule(self.period)
        self.first = self.schedule.convert(0x01)
        self.schedule.idle(3)

    def test_reset_cycle_and_track(self):
        self.assertEqual(self.first, 0)
        self.assertEqual(self.schedule.level("rst_cyc", 0), 1)
        self.assertEqual(self.schedule.level("rst_cyc", 1), 0)
        self.assertEqual(self.schedule.level("track", 8), 1)
        self.assertEqual(sum(self.schedule.level("track", k) for k in range(12)), 1)

    def test_lsb_first(self):
        bits = [self.schedule.level("dbit", k) for k in range(1, 9)]
        self.assertEqual(bits, [1, 0, 0, 0, 0, 0, 0, 0])

    def test_swap_and_soft_after_cycle_eight(self):
        self.assertEqual(self.schedule.level("sel", 8), 0)
        self.assertEqual(self.schedule.level("sel", 9), 1)
        self.assertEqual([k for k in range(12) if self.schedule.level("soft", k)], [9])

    def test_run_starts_inside_phase_two_of_cycle_zero(self):
        self.assertTrue(self.schedule.edge(0) + self.period / 2 < 0 < self.schedule.edge(1))

    def test_read_times(self):
        edge = self.schedule.edge
        self.assertAlmostEqual(self.schedule.out_read_time(self.first), edge(11) - 5e-9)
        self.assertAlmostEqual(self.schedule.dac_read_time(self.first, 1), edge(2) - 3e-9)
        self.assertAlmostEqual(self.schedule.stop_time(), edge(12))


class Stimulus(unittest.TestCase):
    DELAYS = dict(start=1e-9, lead=1e-9, gap=2e-9, latch=0.2e-9, full_lag=1.1e-9, bbm=0.9e-9,
                  soft_lag=1.2e-9, pre=0.05e-9)

    def setUp(self):
        self.period = 125e-9
        self.schedule = Schedule(self.period)
        self.schedule.convert(0x01)
        self.schedule.idle(2)
        self.waves = deck.gate_levels(self.schedule, self.DELAYS)

    def times(self, gate, level):
        return [t for t, new in self.waves[gate][1] if new == level]

    def test_start_in_reset_phase_two_with_cap_a_holding(self):
        on = {gate for gate, (start, _) in self.waves.items() if start}
        self.assertEqual(on, {"p2e", "p2", "rste", "top_a", "full_a"})

    def test_phase_order_at_rising_edge(self):
        edge = self.schedule.edge(1)
        self.assertAlmostEqual(self.times("p2e", 0)[0], edge + 1e-9)
        self.assertAlmostEqual(self.times("rste", 0)[0], edge + 1e-9)
        self.assertAlmostEqual(self.times("p2", 0)[0], edge + 2e-9)
        self.assertAlmostEqual(self.times("p1e", 1)[0], edge + 4e-9)
        self.assertAlmostEqual(self.times("one", 1)[0], edge + 5e-9)

    def test_phase_order_at_falling_edge(self):
        middle = self.schedule.edge(1) + self.period / 2
        self.assertAlmostEqual(self.times("p1e", 0)[0], middle + 1e-9)
        self.assertAlmostEqual(self.times("one", 0)[0], middle + 2e-9)
        self.assertAlmostEqual(self.times("p2e", 1)[0], middle + 4e-9)
        self.assertAlmostEqual(self.times("p2", 1)[0], middle + 5e-9)

    def test_bits_pick_one_or_zero(self):
        self.assertEqual(len(self.times("one", 1)), 1)
        self.assertEqual(len(self.times("rste", 1)), 0)
        self.assertEqual(len(self.times("zero", 1)), 9)  # cycles 2 to 10

    def test_cap_b_tracks_in_cycle_eight(self):
        middle = self.schedule.edge(8) + self.period / 2
        self.assertAlmostEqual(self.times("trke_b", 1)[0], middle + 4e-9)
        self.assertAlmostEqual(self.times("trk_b", 1)[0], middle + 5e-9)
        self.assertAlmostEqual(self.times("trk_b", 0)[0], self.schedule.edge(9) + 2e-9)
        self.assertEqual(self.waves["trk_a"], (0, []))

    def test_swap_order(self):
        edge = self.schedule.edge(9)
        top_out = self.times("top_a", 0)[0]
        full_out = self.times("full_a", 0)[0]
        top_in = self.times("top_b", 1)[0]
        soft_in = self.times("soft_b", 1)[0]
        self.assertAlmostEqual(top_out, edge + 2.2e-9)
        self.assertAlmostEqual(full_out - top_out, 1.1e-9)
        self.assertAlmostEqual(top_in - full_out, 0.9e-9)
        self.assertAlmostEqual(soft_in - top_in, 1.2e-9)
        soft_off = self.times("soft_b", 0)[0]
        self.assertAlmostEqual(soft_off, self.schedule.edge(10) + 3.3e-9)
        self.assertAlmostEqual(self.times("full_b", 1)[0] - soft_off, 0.05e-9)

    def test_driver_input_is_inverted(self):
        points = deck.driver_pwl(0, [(10e-9, 1), (20e-9, 0)], 1.2)
        self.assertEqual(points[0], (0.0, 1.2))
        self.assertEqual(points[1:3], [(10e-9, 1.2), (10.1e-9, 0)])
        self.assertEqual(points[4], (20.1e-9, 1.2))

    def test_unknown_condition_fails(self):
        with self.assertRaises(BenchError):
            deck.happens("bit2", self.schedule, 1)

    def test_failed_operating_point_fails(self):
        deck.check_log("Note: Dynamic gmin stepping completed\nout0 = 0.3\n", "run.log")
        with self.assertRaises(BenchError):
            deck.check_log("Warning: source stepping failed\nout0 = 0.3\n", "run.log")
        with self.assertRaises(BenchError):
            deck.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-7\n", "run.log")

    def test_unknown_corner_fails(self):
        environ = dict(SIGNOFF_CORNER="sf_hot", SIGNOFF_VDD="1.2", SIGNOFF_VREFH="0.9",
                       SIGNOFF_VREFL="0.3", SIGNOFF_VCM="0.3", SIGNOFF_FCLK="8e6",
                       SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_DIR="d")
        with self.assertRaises(BenchError):
            deck.Corner(environ)
        environ["SIGNOFF_CORNER"] = "tt"
        self.assertAlmostEqual(deck.Corner(environ).delays["gap"], 2.217e-9)
        del environ["SIGNOFF_VCM"]
        with self.assertRaises(BenchError):
            deck.Corner(environ)


class TrimSearch(unittest.TestCase):
    def test_search_ends_within_half_a_step(self):
        code, tried = trim.search(lambda t: 1.0 - 0.26 * t)
        self.assertEqual(code, 4)
        self.assertEqual([t for t, _ in tried], [8, 4, 6, 5])
        for offset in range(-210, 195, 7):  # zero crossing inside the trim range
            dnl = lambda t: offset / 100 - 0.26 * (t - 8)
            code, _ = trim.search(dnl)
            self.assertLessEqual(abs(dnl(code)), 0.13 + 1e-9, offset)

    def test_search_takes_the_code_past_zero_when_closer(self):
        # ss_cold without mismatch: trim 7 at +0.262 LSB, trim 8 at -0.008 LSB
        table = {8: -0.008, 4: 1.05, 6: 0.53, 7: 0.262, 12: -1.05, 10: -0.53, 9: -0.27}
        self.assertEqual(trim.search(table.__getitem__)[0], 8)

    def test_threshold_sign(self):
        # -0.1 LSB at code 8 is closer than +0.16 at code 7; a threshold on the wrong side keeps 7
        self.assertEqual(trim.search(lambda t: -0.1 - 0.26 * (t - 8))[0], 8)
        self.assertEqual(trim.search(lambda t: 0.12 - 0.26 * (t - 8))[0], 8)
        self.assertEqual(trim.search(lambda t: 0.16 - 0.26 * (t - 8))[0], 9)
        self.assertTrue(trim.keep(-0.12))
        self.assertFalse(trim.keep(-0.14))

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


class RatioStimulus(unittest.TestCase):
    def test_reset_and_bits_at_both_trims(self):
        schedule, reads = ratio.schedule_and_reads(125e-9)
        self.assertEqual([schedule.level("rst_cyc", k) for k in range(8)], [1, 0, 0, 0, 1, 0, 0, 0])
        self.assertEqual([schedule.level("dbit", k) for k in range(8)], [0, 1, 0, 0, 0, 1, 0, 0])
        times = dict((name, t) for name, _, t in reads)
        self.assertEqual(sorted(times), sorted(ratio_post.NAMES))
        self.assertAlmostEqual(times["y0_t0"], schedule.edge(1) - 3e-9)
        self.assertAlmostEqual(times["y3_t15"], schedule.edge(8) - 3e-9)
        self.assertTrue(0 < times["y0_t0"] < times["y1_t0"])


class RatioPost(unittest.TestCase):
    def test_known_case(self):
        values = read_figures(case("ratio_ideal.log"), ratio_post.NAMES)
        result = ratio_post.evaluate(values, VREFH, VREFL)
        self.assertAlmostEqual(result["a_t0"], 0.99 / 1.99, places=6)
        self.assertAlmostEqual(result["b_t15"], 1 / 2.01, places=6)
        self.assertAlmostEqual(result["dnl_trim0_lsb"], 1.2469, places=3)
        self.assertAlmostEqual(result["dnl_trim15_lsb"], -1.2331, places=3)
        self.assertEqual(result["trim_code"], 8)
        self.assertAlmostEqual(result["dnl_after_trim_lsb"], -0.0757, delta=0.002)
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
