import unittest

import io

from scripts.results_table import corner_of, source_of, worst


class ResultsTable(unittest.TestCase):
    def test_worst_against_a_floor_both_orders(self):
        self.assertEqual(worst([66.9, 107.2], 60, None), 66.9)
        self.assertEqual(worst([107.2, 66.9], 60, None), 66.9)

    def test_worst_of_a_band_both_orders(self):
        self.assertEqual(worst([-0.32, 0.30], -1.0, 1.0), -0.32)
        self.assertEqual(worst([0.30, -0.32], -1.0, 1.0), -0.32)
        self.assertEqual(worst([2.3, -1.8], -1.0, 1.0), 2.3)

    def test_corner_of_places(self):
        self.assertEqual(corner_of("ss_cold"), "ss_cold")
        self.assertEqual(corner_of("tt temp=-40"), "tt")
        self.assertEqual(corner_of("tt_sample_7"), "tt")
        self.assertEqual(corner_of("ss_cold, mean of 100 samples"), "ss_cold")

    def test_empty_place_fails(self):
        with self.assertRaises(ValueError):
            corner_of("")


class Source(unittest.TestCase):
    def deck(self, text):
        return lambda path: io.StringIO(text)

    def test_command_bench_with_the_core(self):
        bench = {"name": "codes", "cell": ["gcdac_bias", "gcdac_core"]}
        self.assertEqual(source_of(bench, "schematic"), "extracted core, other blocks schematic")

    def test_command_bench_without_the_core(self):
        bench = {"name": "th", "cell": ["gcdac_opamp", "gcdac_holdarray"]}
        self.assertEqual(source_of(bench, "schematic"), "schematic")

    def test_deck_through_the_macro(self):
        bench = {"name": "macro", "deck": "x.sp"}
        read = self.deck("xdut clk rst_n gcdac_top\n")
        self.assertEqual(source_of(bench, "schematic", read), "extracted core, other blocks schematic")

    def test_deck_of_a_leaf(self):
        bench = {"name": "tgate", "deck": "x.sp"}
        read = self.deck("xsw a b en enb vdd 0 gcdac_tgate\nxcore_like gcdac_cores\n")
        self.assertEqual(source_of(bench, "schematic", read), "schematic")

    def test_layout_alone(self):
        self.assertEqual(source_of({"name": "core_offset", "deck": "x.sp"}, "layout"), "extracted layout")

    def test_unknown_netlist_fails(self):
        with self.assertRaises(ValueError):
            source_of({"name": "codes", "cell": ["gcdac_core"]}, "model")

    def test_bench_without_cells_or_deck_fails(self):
        with self.assertRaises(ValueError):
            source_of({"name": "odd"}, "schematic")

    def test_model_rows_and_benches_without_netlist(self):
        self.assertEqual(source_of({"name": "model", "cell": ["gcdac_core"]}, "schematic", row="inl_model"),
                         "model fitted to the extracted core")
        self.assertEqual(source_of({"name": "codes", "cell": ["gcdac_core"]}, "schematic", row="model_agreement"),
                         "model minus extracted core")
        self.assertEqual(source_of({"name": "flow", "command": "x"}, "configured"), "routed sequencer, OpenROAD flow")
        with self.assertRaises(ValueError):
            source_of({"name": "odd", "command": "x"}, "configured")

