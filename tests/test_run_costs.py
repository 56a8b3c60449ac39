import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sweeps"))

import run_costs  # noqa: E402


def write_run(folder, start, stop, names=("run.sp", "run.log")):
    """A run folder whose first file is stamped start and whose last is stamped stop."""
    os.makedirs(folder, exist_ok=True)
    stamps = [start] + [stop] * (len(names) - 1)
    for name, stamp in zip(names, stamps):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write("x\n")
        os.utime(path, (stamp, stamp))


class Costs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = os.path.join(self.folder.name, "scalvo")

    def tearDown(self):
        self.folder.cleanup()

    def test_known_spans(self):
        spec = os.path.join(self.root, "spec")
        write_run(os.path.join(spec, "ac", "tt"), 1000.0, 1007.5)
        write_run(os.path.join(spec, "ac", "tt_sample_1"), 2000.0, 2002.0)
        write_run(os.path.join(spec, "model", "ss_cold"), 3000.0, 3120.0, ("header.spice", "a.log", "command.log"))
        costs = run_costs.bench_costs(spec)
        self.assertEqual(costs["ac"]["runs"], 2)
        self.assertAlmostEqual(costs["ac"]["seconds"], 9.5, places=6)
        self.assertAlmostEqual(costs["ac"]["tt"], 7.5, places=6)
        self.assertAlmostEqual(costs["model"]["seconds"], 120.0, places=6)
        self.assertIsNone(costs["model"]["tt"])

    def test_span_is_first_to_last_in_either_order(self):
        for first, last in (("run.sp", "run.log"), ("run.log", "run.sp")):
            with self.subTest(first=first):
                folder = os.path.join(self.folder.name, first)
                write_run(folder, 500.0, 530.0, (first, last))
                self.assertAlmostEqual(run_costs.run_seconds(folder), 30.0, places=6)

    def test_faults_are_their_own_parts(self):
        write_run(os.path.join(self.root, "spec", "linearity", "tt"), 0.0, 10.0)
        write_run(os.path.join(self.root, "faults", "swap", "run", "spec", "linearity", "tt"), 0.0, 4.0)
        parts = dict(run_costs.configuration_costs(self.root))
        self.assertAlmostEqual(parts["spec"]["linearity"]["seconds"], 10.0, places=6)
        self.assertAlmostEqual(parts["fault swap"]["linearity"]["seconds"], 4.0, places=6)
        lines, total = run_costs.table("scalvo", list(parts.items()))
        self.assertAlmostEqual(total, 14.0, places=6)
        self.assertIn("| fault swap | linearity | 4.0 | 1 | 4 |", lines)

    def test_missing_or_empty_fails(self):
        with self.assertRaises(run_costs.CostError):
            run_costs.bench_costs(os.path.join(self.root, "spec"))
        os.makedirs(os.path.join(self.root, "spec", "ac", "tt"))
        with self.assertRaises(run_costs.CostError):
            run_costs.bench_costs(os.path.join(self.root, "spec"))
        with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
            self.assertEqual(run_costs.main([self.root]), 1)


if __name__ == "__main__":
    unittest.main()
