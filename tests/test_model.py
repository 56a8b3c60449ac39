import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = [os.path.join(ROOT, "model", "scalvo_model.sv"), os.path.join(ROOT, "model", "scalvo_model_tb.sv")]
CORNER = os.path.join(CASES, "model_tt.params")
GAIN_TOLERANCE_DB = 1e-6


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


def line_cases():
    cases = []
    with open(os.path.join(CASES, "model_line_cases.txt")) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            name, old, new, printed = [field.strip() for field in line.split(" | ")]
            cases.append((name, old, new.replace("\\t", "\t").replace("\\r", "\r"), printed))
    return cases


def printed(text, name):
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} = ")]
    if len(values) != 1:
        raise AssertionError(f"{name} printed {len(values)} times")
    return values[0]


def build(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"{command[0]} failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")


class Simulator:
    def __init__(self, name, command, folder):
        self.name = name
        self.command = command
        self.folder = folder

    def run(self, parameters, *options):
        gains = os.path.join(self.folder, f"gains_{self.name}.txt")
        if os.path.exists(gains):
            os.remove(gains)
        result = subprocess.run([*self.command, f"+parameters={parameters}", f"+gains={gains}", *options],
                                capture_output=True, text=True, cwd=self.folder)
        table = {}
        if os.path.exists(gains):
            with open(gains) as handle:
                for line in handle:
                    word, gain = line.split()
                    table[int(word)] = float(gain)
        return result, table


def icarus_installs():
    """Each Icarus on the machine once, the one on the PATH first, as (version, iverilog, vvp)."""
    folders = os.environ.get("PATH", "").split(os.pathsep) + ["/usr/local/bin", "/usr/bin"]
    found, versions = [], set()
    for folder in folders:
        compiler, runtime = os.path.join(folder, "iverilog"), os.path.join(folder, "vvp")
        if not (os.access(compiler, os.X_OK) and os.access(runtime, os.X_OK)):
            continue
        banner = subprocess.run([compiler, "-V"], capture_output=True, text=True).stdout
        match = re.search(r"Icarus Verilog version (\S+)", banner)
        if not match:
            raise RuntimeError(f"{compiler} -V printed no version: {banner[:200]}")
        if match.group(1) not in versions:
            versions.add(match.group(1))
            found.append((match.group(1), compiler, runtime))
    if not found:
        raise RuntimeError("no Icarus Verilog (iverilog and vvp) is installed")
    return found


def icarus(folder, name, offset=None, install=None):
    _, compiler, runtime = install or icarus_installs()[0]
    target = os.path.join(folder, f"{name}.vvp")
    options = [] if offset is None else [f"-Pscalvo_model_tb.OFFSET_V={offset}"]
    build([compiler, "-g2012", *options, "-o", target, *SOURCES], folder)
    return Simulator(name, [runtime, "-n", target], folder)


def verilator(folder, name, offset=None):
    target = os.path.join(folder, name)
    options = [] if offset is None else [f"-GOFFSET_V={offset}"]
    build(["verilator", "--binary", "--timing", "-j", "2", "--Mdir", target, "--top-module", "scalvo_model_tb",
           *options, *SOURCES], folder)
    return Simulator(name, [os.path.join(target, "Vscalvo_model_tb")], folder)


class ModelTestbench(unittest.TestCase):
    """The testbench built in every Icarus on the machine and in Verilator 5, which must agree."""

    @classmethod
    def setUpClass(cls):
        if shutil.which("verilator") is None:
            raise RuntimeError("verilator is not installed")
        version = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout
        match = re.match(r"Verilator (\d+)\.", version)
        if not match or int(match.group(1)) < 5:
            raise RuntimeError(f"Verilator 5 or later is needed, found: {version.strip()}")
        cls.folder = tempfile.TemporaryDirectory()
        installs = icarus_installs()
        cls.icaruses = [icarus(cls.folder.name, f"icarus_{install[0]}", install=install) for install in installs]
        cls.icarus = cls.icaruses[0]
        cls.verilator = verilator(cls.folder.name, "verilator")
        cls.simulators = (*cls.icaruses, cls.verilator)
        print(f"model testbench simulators: {', '.join(simulator.name for simulator in cls.simulators)}")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_corner_gains(self):
        corner = read_parameters(CORNER)[0]
        for simulator in self.simulators:
            with self.subTest(simulator.name):
                result, gains = simulator.run(CORNER)
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                self.assertIn("64 words, no errors", result.stdout)
                self.assertEqual(sorted(gains), list(range(64)))
                for word in (0, 3, 4, 31, 32, 63):
                    self.assertAlmostEqual(gains[word], point_gain(corner, word), places=4)
                self.assertAlmostEqual(gains[63] - gains[0], 13.719, places=2)
                self.assertTrue(all(gains[w + 1] > gains[w] for w in range(63)))

    def test_other_temperature_is_its_point(self):
        points = read_parameters(CORNER)
        hot = points[2]
        self.assertEqual(hot["temp_c"], 125.0)
        for simulator in self.simulators:
            with self.subTest(simulator.name):
                result, gains = simulator.run(CORNER, "+temp=125", "+vdd=1.8")
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                for word in (0, 63):
                    self.assertAlmostEqual(gains[word], point_gain(hot, word), places=4)
                self.assertNotAlmostEqual(gains[63], point_gain(points[0], 63), places=1)

    def test_simulators_agree(self):
        for options in ((), ("+temp=60", "+vdd=1.7")):
            with self.subTest(options=options):
                runs = [simulator.run(CORNER, *options, "+compression=yes") for simulator in self.simulators]
                for result, _ in runs:
                    self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                (first_result, first_gains), others = runs[0], runs[1:]
                for simulator, (result, gains) in zip(self.simulators[1:], others):
                    self.assertEqual(sorted(gains), list(range(64)), simulator.name)
                    for word in range(64):
                        self.assertAlmostEqual(first_gains[word], gains[word], delta=GAIN_TOLERANCE_DB)
                    self.assertAlmostEqual(printed(first_result.stdout, "model_p1db_mvpp"),
                                           printed(result.stdout, "model_p1db_mvpp"), delta=0.01)

    def test_compression_of_the_limit(self):
        result, _ = self.icarus.run(CORNER, "+compression=yes")
        self.assertEqual(result.returncode, 0, result.stdout)
        p1db = printed(result.stdout, "model_p1db_mvpp")

        # a tanh limiter compresses its fundamental by 1 db at an output of 0.6355 of its limit
        limit = read_parameters(CORNER)[0]["limit_v"]
        self.assertAlmostEqual(p1db / (2000 * limit), 0.6355, delta=0.006)

    def test_garbled_parameters_fail(self):
        for simulator in self.simulators:
            with self.subTest(simulator.name):
                result, _ = simulator.run(os.path.join(CASES, "model_garbled.params"))
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("garbled line", result.stdout + result.stderr)

    def test_each_kind_of_bad_line(self):
        with open(CORNER) as handle:
            lines = handle.read().splitlines()
        _, reference = self.icarus.run(CORNER)
        for name, old, new, message in line_cases():
            self.assertEqual(lines.count(old), 1, name)
            path = os.path.join(self.folder.name, f"{name}.params")
            with open(path, "w") as handle:
                handle.write("\n".join(new if line == old else line for line in lines) + "\n")
            for simulator in self.simulators:
                with self.subTest(name, simulator=simulator.name):
                    result, gains = simulator.run(path)
                    self.assertIn(message, result.stdout + result.stderr)
                    if message == "64 words, no errors":
                        self.assertEqual(result.returncode, 0)
                        self.assertEqual(gains, reference)
                    else:
                        self.assertNotEqual(result.returncode, 0)
                        self.assertEqual(gains, {})

    def test_missing_parameters_fail(self):
        for simulator in self.simulators:
            with self.subTest(simulator.name):
                result, gains = simulator.run(os.path.join(CASES, "no_such.params"))
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("cannot open", result.stdout + result.stderr)
                self.assertEqual(gains, {})

    def test_corner_alone(self):
        corner_only = os.path.join(self.folder.name, "corner_only.params")
        with open(CORNER) as source, open(corner_only, "w") as target:
            target.writelines(line for line in source if line.startswith(("#", "0 ")))
        _, reference = self.icarus.run(CORNER)
        for simulator in self.simulators:
            with self.subTest(simulator.name):
                result, gains = simulator.run(corner_only)
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                self.assertEqual(gains, reference)
                result, gains = simulator.run(corner_only, "+temp=125")
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("holds its corner alone", result.stdout + result.stderr)

    def test_some_axis_points_fail(self):
        short = os.path.join(self.folder.name, "axes_short.params")
        with open(CORNER) as source, open(short, "w") as target:
            target.writelines(line for line in source if not line.startswith(("3 ", "4 ")))
        for simulator in self.simulators:
            with self.subTest(simulator.name):
                result, gains = simulator.run(short)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("point 3 has 0 fields", result.stdout + result.stderr)
                self.assertEqual(gains, {})

    def test_missing_point_fails(self):
        short = os.path.join(self.folder.name, "short.params")
        with open(CORNER) as source, open(short, "w") as target:
            target.writelines(line for line in source if not line.startswith("4 "))
        for simulator in self.simulators:
            with self.subTest(simulator.name):
                result, _ = simulator.run(short)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("point 4 has 0 fields", result.stdout + result.stderr)


class Offset(unittest.TestCase):
    """OFFSET_V is set by the user, 0 unless given, and bounded by the datasheet's 15 mV."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def offset_run(self, simulator):
        result, gains = simulator.run(CORNER)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return printed(result.stdout, "model_offset_mv"), gains

    def test_default_is_zero(self):
        offset, _ = self.offset_run(icarus(self.folder.name, "default"))
        self.assertEqual(offset, 0.0)

    def test_offset_reaches_the_output_in_both_simulators(self):
        _, reference = self.offset_run(icarus(self.folder.name, "default"))
        for simulator, volts in ((icarus(self.folder.name, "icarus_offset", 0.012), 0.012),
                                 (verilator(self.folder.name, "verilator_offset", -0.004), -0.004)):
            with self.subTest(simulator.name):
                offset, gains = self.offset_run(simulator)
                self.assertAlmostEqual(offset, 1000 * volts, places=4)
                self.assertEqual(gains, reference)

    def test_offset_outside_the_bound_fails(self):
        for volts in (0.0151, -0.0151):
            with self.subTest(volts):
                result, gains = icarus(self.folder.name, "outside", volts).run(CORNER)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("is outside", result.stdout + result.stderr)
                self.assertEqual(gains, {})


if __name__ == "__main__":
    unittest.main()
