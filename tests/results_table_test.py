"""Tests of scripts/results_table.py on tables of known margin."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402

HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]


class MarginTest(unittest.TestCase):
    def test_at_most(self):
        self.assertAlmostEqual(results_table.margin("at most 5", "1.25"), 3.75)

    def test_at_least(self):
        self.assertAlmostEqual(results_table.margin("at least 60", "71.5"), 11.5)

    def test_sign_of_a_miss(self):
        self.assertAlmostEqual(results_table.margin("at most 0.6", "0.73"), -0.13)
        self.assertAlmostEqual(results_table.margin("at least 40", "38"), -2)

    def test_both_sides(self):
        self.assertAlmostEqual(results_table.margin("at least 1, at most 5", "4.5"), 0.5)
        self.assertAlmostEqual(results_table.margin("at least 1, at most 5", "1.5"), 0.5)
        self.assertAlmostEqual(results_table.margin("at least 1, at most 5", "0.5"), -0.5)
        self.assertAlmostEqual(results_table.margin("at least 1, at most 5", "2.9", "2.9", "4.8"), 0.2)
        self.assertAlmostEqual(results_table.margin("at least 1, at most 5", "4.8", "1.3", "4.8"), 0.2)

    def test_table(self):
        lines = HEADER + ["| Noise | at most 1 | 0.47 | fC | fast | 0.37 | 0.47 | met |",
                          "| Trim | at most 0.5 |  | % |  |  |  | not measured |"]
        out = results_table.convert(lines)
        self.assertEqual(out[2], "| Noise | at most 1 | 0.47 | 0.53 | fC | fast | 0.37 | 0.47 | met |")
        self.assertEqual(out[3], "| Trim | at most 0.5 |  |  | % |  |  |  | not measured |")

    def test_garbled_limit(self):
        with self.assertRaises(ValueError):
            results_table.convert(HEADER + ["| Noise | below 1 | 0.47 | fC | fast | 0.37 | 0.47 | met |"])

    def test_garbled_value(self):
        with self.assertRaises(ValueError):
            results_table.convert(HEADER + ["| Noise | at most 1 | n/a | fC | fast | 0.37 | 0.47 | met |"])

    def test_missing_cell(self):
        with self.assertRaises(ValueError):
            results_table.convert(HEADER + ["| Noise | at most 1 | 0.47 | fC | fast | 0.37 | met |"])

    def test_wrong_header(self):
        with self.assertRaises(ValueError):
            results_table.convert(["| Row | Limit |", "|---|---|"])


if __name__ == "__main__":
    unittest.main()
