import unittest

from scripts.results_table import corner_of, worst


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
