import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_figures  # noqa: E402
from datasheet_figures import FigureError, read_values, summary  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "datasheet_values.csv")


class Values(unittest.TestCase):
    def test_least_typical_greatest(self):
        values = read_values(CASE)
        self.assertEqual(summary(values["gain_range"]), (13.2, "ff_hot", [13.7], 14.3, "ss_hot"))

    def test_band_in_either_order(self):
        low, least, typical, high, greatest = summary(read_values(CASE)["output_offset"])
        self.assertEqual((low, least, high, greatest), (-3.8, "ff_cold", 4.1, "ff_cold"))
        self.assertEqual(sorted(typical), [-3.6, 4.0])

    def test_swept_corner_name(self):
        self.assertEqual(summary(read_values(CASE)["powerdown_current"])[3:], (7.7, "ff_hot"))

    def test_missing_file_fails(self):
        with self.assertRaises(FigureError):
            read_values(os.path.join(ROOT, "tests", "cases", "no_such_values.csv"))

    def assert_edit_fails(self, old, new):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "values.csv")
            with open(CASE) as source, open(path, "w") as target:
                target.write(source.read().replace(old, new))
            with self.assertRaises(FigureError):
                read_values(path)

    def test_garbled_value_fails(self):
        self.assert_edit_fails("13.9", "13.9x")

    def test_unknown_corner_fails(self):
        self.assert_edit_fails("ss_hot", "typical_warm")

    def test_row_without_a_value(self):
        row = {"min": 24, "unit": "dB", "about": "wide range"}
        values = read_values(CASE)
        line = datasheet_figures.row_line("wide_gain_range", row, values, {"scalvo:spec:wide_gain_range"})
        self.assertEqual(line[-1], "not measured, pending")
        with self.assertRaises(FigureError):
            datasheet_figures.row_line("wide_gain_range", row, values, set())

    def test_missed_row_is_pending(self):
        row = {"max": 13.5, "unit": "dB"}
        values = read_values(CASE)
        line = datasheet_figures.row_line("gain_range", row, values, {"scalvo:spec:gain_range"})
        self.assertEqual(line[-1], "not met, pending")
        with self.assertRaises(FigureError):
            datasheet_figures.row_line("gain_range", {"min": 12}, values, {"scalvo:spec:gain_range"})

    def test_run_without_a_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "spec"))
            shutil.copy(CASE, os.path.join(folder, "spec", "values.csv"))
            self.assertEqual(datasheet_figures.main(["datasheet_figures.py", folder, "a test run"]), 1)


if __name__ == "__main__":
    unittest.main()
