import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sweeps"))

import datasheet_plots  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


class Run(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.table = os.path.join(self.folder, "curves.txt")
        for label, _ in datasheet_plots.TEMPERATURES:
            for code in datasheet_plots.CODES:
                write(self.gain_path(label, code), [[10e6, 9 + 0.22 * code]])
        for code in datasheet_plots.SWEEP_CODES:
            freq = [1e5 * 10 ** (k / 40) for k in range(180)]
            write(os.path.join(self.folder, f"sweep_{code}"), [[f, 9 + 0.22 * code] for f in freq])

    def tearDown(self):
        shutil.rmtree(self.folder)

    def gain_path(self, label, code):
        return os.path.join(self.folder, f"gain_{label}_{code}")

    def assert_fails(self):
        with self.assertRaises(MeasureError):
            datasheet_plots.collect(self.folder)
        with contextlib.redirect_stderr(io.StringIO()):
            status = datasheet_plots.main(["--dir", self.folder, "--table", self.table])
        self.assertEqual(status, 1)
        self.assertFalse(os.path.exists(self.table))

    def test_bump_is_largest_deviation(self):
        # the fitted line takes a share of the bump back: 1/64 for the mean, 8.5^2/21840 for the slope
        write(self.gain_path("room", 40), [[10e6, 9 + 0.22 * 40 - 0.3]])
        data = datasheet_plots.collect(self.folder)
        deviations = data["deviations"]["room"]
        worst = max(datasheet_plots.CODES, key=lambda code: abs(deviations[code]))
        self.assertEqual(worst, 40)
        self.assertAlmostEqual(deviations[40], -0.3 * (1 - 1 / 64 - 8.5 ** 2 / 21840), places=9)
        self.assertAlmostEqual(max(abs(value) for value in data["deviations"]["cold"]), 0, places=9)
        self.assertAlmostEqual(data["slopes"]["hot"], 0.22, places=9)
        self.assertTrue(datasheet_plots.table(data).startswith("Made by make plots"))

    def test_missing_file_fails(self):
        os.remove(self.gain_path("hot", 17))
        self.assert_fails()

    def test_garbled_file_fails(self):
        shutil.copy(os.path.join(CASES, "datasheet_garbled"), self.gain_path("room", 17))
        self.assert_fails()


if __name__ == "__main__":
    unittest.main()
