import math
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def read_parameters(path):
    points = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            point, name, value = line.split()
            points.setdefault(int(point), {})[name] = float(value)
    return points


def point_gain(p, word):
    dac = sum(p[f"bit{k}_a"] for k in range(6) if word >> k & 1)
    units = dac / p["lsb_a"]
    tail = p["tail0_a"] * math.exp(p["exponent1"] * units + p["exponent2"] * units ** 2)
    x = math.log(tail / p["tail0_a"])
    core = sum(p[f"core{k}_db"] * x ** k for k in range(4))
    return p["input_db"] + core + p["buffer_db"]


class ModelTestbench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.build = os.path.join(cls.folder.name, "model.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.build, os.path.join(ROOT, "model/scalvo_model.sv"),
                        os.path.join(ROOT, "model/scalvo_model_tb.sv")], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, parameters, *options):
        gains = os.path.join(self.folder.name, "gains.txt")
        if os.path.exists(gains):
            os.remove(gains)
        result = subprocess.run(["vvp", "-n", self.build, f"+parameters={parameters}", f"+gains={gains}", *options],
                                capture_output=True, text=True)
        table = {}
        if os.path.exists(gains):
            with open(gains) as handle:
                for line in handle:
                    word, gain = line.split()
                    table[int(word)] = float(gain)
        return result, table

    def test_corner_gains(self):
        result, gains = self.run_model(os.path.join(CASES, "model_tt.params"))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("64 words, no errors", result.stdout)
        self.assertEqual(sorted(gains), list(range(64)))
        corner = read_parameters(os.path.join(CASES, "model_tt.params"))[0]
        for word in (0, 3, 4, 31, 32, 63):
            self.assertAlmostEqual(gains[word], point_gain(corner, word), places=4)
        self.assertAlmostEqual(gains[63] - gains[0], 13.719, places=2)
        self.assertTrue(all(gains[w + 1] > gains[w] for w in range(63)))

    def test_other_temperature_is_its_point(self):
        points = read_parameters(os.path.join(CASES, "model_tt.params"))
        hot = points[2]
        self.assertEqual(hot["temp_c"], 125.0)
        result, gains = self.run_model(os.path.join(CASES, "model_tt.params"), "+temp=125", "+vdd=1.8")
        self.assertEqual(result.returncode, 0, result.stdout)
        for word in (0, 63):
            self.assertAlmostEqual(gains[word], point_gain(hot, word), places=4)
        self.assertNotAlmostEqual(gains[63], point_gain(points[0], 63), places=1)

    def test_compression_of_the_limit(self):
        parameters = os.path.join(CASES, "model_tt.params")
        result, _ = self.run_model(parameters, "+compression=yes")
        self.assertEqual(result.returncode, 0, result.stdout)
        printed = [line for line in result.stdout.splitlines() if line.startswith("model_p1db_mvpp = ")]
        self.assertEqual(len(printed), 1)
        p1db = float(printed[0].split("=")[1])

        # a tanh limiter compresses its fundamental by 1 db at an output of 0.6355 of its limit
        limit = read_parameters(parameters)[0]["limit_v"]
        self.assertAlmostEqual(p1db / (2000 * limit), 0.6355, delta=0.006)

    def test_garbled_parameters_fail(self):
        result, _ = self.run_model(os.path.join(CASES, "model_garbled.params"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("garbled line", result.stdout + result.stderr)

    def test_missing_parameters_fail(self):
        result, gains = self.run_model(os.path.join(CASES, "no_such.params"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(gains, {})

    def test_missing_point_fails(self):
        short = os.path.join(self.folder.name, "short.params")
        with open(os.path.join(CASES, "model_tt.params")) as source, open(short, "w") as target:
            target.writelines(line for line in source if not line.startswith("4 "))
        result, _ = self.run_model(short)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("point 4 has 0 fields", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
