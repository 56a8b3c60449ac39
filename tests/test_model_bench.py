import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
from measure import LINEARITY_CODES, MeasureError  # noqa: E402

GAIN = 10.0
KNEE = 0.05


def compressor(amplitude):
    return GAIN * amplitude / math.sqrt(1 + (amplitude / KNEE) ** 2)


# its output where the gain is 1 db under the gain at the reference drive, in mvpp
P1DB_INPUT = KNEE * math.sqrt(10 ** 0.1 * (1 + (model.REFERENCE_EMF / KNEE) ** 2) - 1)
P1DB_MVPP = 2000 * compressor(P1DB_INPUT)


def write_tone(path, source, output, stop_ns=model.TRANSIENT_NS, offset=0.0, third=0.0):
    """A wrdata file of emf and out, each a 10 MHz tone, the output with a dc offset and a third harmonic."""
    with open(path, "w") as handle:
        for k in range(int(stop_ns * 4) + 1):
            t = k * 0.25e-9
            phase = 2 * math.pi * 10e6 * t
            out = offset + output * math.sin(phase) + third * math.sin(3 * phase)
            handle.write(f"{t:.6e} {source * math.sin(phase):.9e} {t:.6e} {out:.9e}\n")


def fake_spice(law):
    """Stands in for ngspice: writes the files that a compression deck names, through law."""
    decks = []

    def run(folder, name, deck):
        decks.append(deck)
        amplitude = None
        for line in deck.splitlines():
            if line.startswith("alter @vsrc_p[sin] = ["):
                amplitude = 2 * float(line.split()[5])
            if line.startswith("wrdata transistor_compression_"):
                write_tone(os.path.join(folder, line.split()[1]), amplitude, law(amplitude))
        return ""
    return run, decks


def characterisation_text(exponent, core, with_corner_figures=True, lsb=0.5e-6, tail0=3.5e-6):
    """A deck's printout from a known converter and core law."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"model dac 0 {1e-11}"]
    lines += [f"model dac {1 << k} {(1 << k) * lsb + 1e-11}" for k in range(6)]
    lines.append(f"model dac 63 {63 * lsb + 1e-11}")
    lines.append("model supply 1.8")
    for step in range(model.SWEEP_STEPS + 1):
        inject = 63 * lsb * step / model.SWEEP_STEPS
        units = inject / lsb
        tail = tail0 * math.exp(exponent[0] * units + exponent[1] * units ** 2)
        x = math.log(tail / tail0)
        gain_core = sum(c * x ** k for k, c in enumerate(core))
        lines.append(f"model sweep {step} {inject} {tail} 11.0 {gain_core} -1.6 {9.4 + gain_core}")
    if with_corner_figures:
        lines.append("model pole 2.1e8")
        for emf in model.COMPRESSION_EMF:
            lines.append(f"model dc {emf} {0.7 * math.tanh(16 * emf / 0.7)}")
    return "\n".join(lines)


class ProbedTop(unittest.TestCase):
    def test_top_is_opened_at_three_lines(self):
        with open(os.path.join(ROOT, "spice", "scalvo.spice")) as handle:
            text = model.probed_top(handle.read())
        lines = text.splitlines()
        conv = next(line for line in lines if line.startswith("xconv "))
        core = next(line for line in lines if line.startswith("xcore "))
        self.assertEqual(conv.split()[6:8], ["conv_dac_out", "conv_dac_dump"])
        self.assertEqual(core.split()[6], "core_itail")
        for probe in ("Vprobe_dac_out dac_out conv_dac_out 0", "Vprobe_itail itail core_itail 0",
                      "Iinject conv_dac_dump conv_dac_out dc 0"):
            self.assertIn(probe, lines)
        self.assertLess(lines.index("Vprobe_itail itail core_itail 0"), lines.index(".ends scalvo"))

    def test_top_without_core_fails(self):
        text = ".subckt scalvo a b\nxconv 1 2 3 4 5 dac_out dac_dump 8 9 10 exponential_converter\n.ends\n"
        with self.assertRaises(MeasureError):
            model.probed_top(text)

    def test_moved_port_fails(self):
        text = (".subckt scalvo a b\nxconv 1 2 3 4 5 dac_dump dac_out 8 9 10 exponential_converter\n"
                "xcore 1 2 3 4 5 6 itail 8 gain_core\n.ends\n")
        with self.assertRaises(MeasureError):
            model.probed_top(text)


class Points(unittest.TestCase):
    def test_corner_first_then_its_axes(self):
        self.assertEqual(model.points(-40.0, 1.62), [(-40.0, 1.62), (27.0, 1.62), (125.0, 1.62), (-40.0, 1.8), (-40.0, 1.98)])

    def test_off_grid_corner_fails(self):
        with self.assertRaises(MeasureError):
            model.points(85.0, 1.8)


class Fits(unittest.TestCase):
    def test_polyfit_recovers_a_cubic(self):
        x = [0.0, 0.5, 1.2, 2.0, 3.1, 4.0]
        y = [1.0 - 2.0 * v + 0.25 * v ** 2 - 0.05 * v ** 3 for v in x]
        for found, expected in zip(model.polyfit(x, y, 3), [1.0, -2.0, 0.25, -0.05]):
            self.assertAlmostEqual(found, expected, places=9)

    def test_polyfit_needs_points(self):
        with self.assertRaises(MeasureError):
            model.polyfit([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], 3)

    def test_tanh_limit(self):
        emf = list(model.COMPRESSION_EMF)
        core = [0.45 * math.tanh(12 * e / 0.45) for e in emf]
        self.assertAlmostEqual(model.tanh_limit(emf, core), 0.45, delta=0.45 * 0.01)

    def test_parameters_from_known_laws(self):
        exponent, core = (0.04, -3e-6), (-0.3, 4.8, 0.6, -0.14)
        data = model.parse_characterisation(characterisation_text(exponent, core), True, 27.0, 1.8)
        parameters = model.point_parameters(data, 27.0, 1.8, True)
        self.assertAlmostEqual(parameters["exponent1"], 0.04, places=6)
        self.assertAlmostEqual(parameters["exponent2"], -3e-6, places=9)
        self.assertAlmostEqual(parameters["tail0_a"], 3.5e-6, delta=1e-12)
        for k, c in enumerate(core):
            self.assertAlmostEqual(parameters[f"core{k}_db"], c, places=5)
        self.assertAlmostEqual(parameters["bit2_a"], 2.0e-6, delta=1e-15)
        self.assertAlmostEqual(parameters["input_db"], 11.0)
        self.assertAlmostEqual(parameters["buffer_db"], -1.6)
        self.assertAlmostEqual(parameters["limit_v"], 0.7 * 10 ** (-1.6 / 20), delta=0.007)
        self.assertEqual(parameters["pole_hz"], 2.1e8)
        self.assertNotIn("offset_v", parameters)

    def test_off_corner_point_has_no_pole(self):
        data = model.parse_characterisation(characterisation_text((0.04, 0.0), (0, 5, 0, 0), False), False, 27.0, 1.8)
        self.assertNotIn("pole_hz", model.point_parameters(data, -40.0, 1.8, False))


class Parsing(unittest.TestCase):
    def test_garbled_number_fails(self):
        text = characterisation_text((0.04, 0.0), (0, 5, 0, 0)).replace("model dac 4 ", "model dac 4 2.0e-6x ")
        with self.assertRaises(MeasureError):
            model.parse_characterisation(text, True, 27.0, 1.8)

    def test_missing_sweep_point_fails(self):
        lines = characterisation_text((0.04, 0.0), (0, 5, 0, 0)).splitlines()
        text = "\n".join(line for line in lines if not line.startswith("model sweep 2 "))
        with self.assertRaises(MeasureError):
            model.parse_characterisation(text, True, 27.0, 1.8)

    def test_missing_pole_fails_at_the_corner(self):
        lines = characterisation_text((0.04, 0.0), (0, 5, 0, 0)).splitlines()
        text = "\n".join(line for line in lines if not line.startswith("model pole"))
        with self.assertRaises(MeasureError):
            model.parse_characterisation(text, True, 27.0, 1.8)

    def test_wrong_temperature_or_supply_fails(self):
        text = characterisation_text((0.04, 0.0), (0, 5, 0, 0))
        self.assertIn("dac", model.parse_characterisation(text, True, 27.0, 1.8))
        with self.assertRaises(MeasureError):
            model.parse_characterisation(text, True, 125.0, 1.8)
        with self.assertRaises(MeasureError):
            model.parse_characterisation(text, True, 27.0, 1.98)
        with self.assertRaises(MeasureError):
            model.parse_characterisation(text.replace("TEMP = 27.000000", "TEMP = 26.000000", 1)
                                         + "\nDoing analysis at TEMP = 27.000000", True, 27.0, 1.8)

    def test_old_dc_line_fails(self):
        text = characterisation_text((0.04, 0.0), (0, 5, 0, 0)).replace("model dc 0.02 ", "model dc 0.02 1e-4 ")
        with self.assertRaises(MeasureError):
            model.parse_characterisation(text, True, 27.0, 1.8)

    def test_chain_lines_in_the_characterisation(self):
        # the corner's deck prints the chain's gains beside the dac currents: each parser reads its own
        chain = "\n".join(f"model chain {code} {9 + 0.2 * code}" for code in LINEARITY_CODES)
        text = chain + "\n" + characterisation_text((0.04, 0.0), (0, 5, 0, 0))
        self.assertEqual(model.parse_characterisation(text, True, 27.0, 1.8)["dac"][4], 4 * 0.5e-6 + 1e-11)
        gains = model.parse_chain(text)
        self.assertEqual(gains[63], 9 + 0.2 * 63)
        self.assertEqual(gains[0], 9.0)
        with self.assertRaises(MeasureError):
            model.parse_characterisation(text.replace("model chain 8 ", "model chain 8 1 "), True, 27.0, 1.8)

    def test_deck_with_the_chain_reads_the_dac_from_its_ac_analyses(self):
        plain = model.characterise_deck("h", "n", "t", 27.0, 1.8, True).splitlines()
        chain = model.characterise_deck("h", "n", "t", 27.0, 1.8, True, with_chain=True).splitlines()
        # the plain deck solves an operating point for each dac code, the chain deck none
        self.assertEqual(plain.count("op"), len(model.DAC_CODES) + len(model.COMPRESSION_EMF))
        self.assertEqual(chain.count("op"), len(model.COMPRESSION_EMF))
        sweeps = model.SWEEP_STEPS + 1
        self.assertEqual(chain.count("ac lin 1 10e6 10e6"), len(LINEARITY_CODES) + sweeps)
        self.assertEqual(plain.count("ac lin 1 10e6 10e6"), sweeps)
        for deck in (plain, chain):
            dac = [line for line in deck if line.startswith('echo "model dac ')]
            self.assertEqual([int(line.split()[3]) for line in dac], sorted(model.DAC_CODES))
            self.assertEqual(sum(line == 'echo "model supply $&supply"' for line in deck), 1)
            # the sweep injects the current at code 63, read before it
            full = deck.index('set full = "$&idac"')
            self.assertLess(full, deck.index("alter @i.xdut.iinject[dc] = $inject"))
            self.assertGreater(full, max(deck.index(line) for line in dac))
        # in the chain deck the dac current and supply come from the operating point's plot
        last = chain.index('echo "model dac 63 $&idac"')
        self.assertEqual(chain[last - 2], "setplot previous")
        self.assertEqual(chain[chain.index('set full = "$&idac"') + 1], "setplot next")

    def test_chain_needs_every_code(self):
        text = "\n".join(f"model chain {code} {9 + 0.2 * code}" for code in LINEARITY_CODES if code != 48)
        with self.assertRaises(MeasureError):
            model.parse_chain(text)

    def test_model_gains_garbled_or_short(self):
        good = "\n".join(f"{code} {9 + 0.2 * code}" for code in range(64))
        self.assertEqual(len(model.parse_model_gains(good)), 64)
        with self.assertRaises(MeasureError):
            model.parse_model_gains(good.replace("17 12.4", "17 12.4.0"))
        with self.assertRaises(MeasureError):
            model.parse_model_gains("\n".join(good.splitlines()[:-1]))
        with self.assertRaises(MeasureError):
            model.parse_model_gains(good.replace("5 10", "5 nan"))


class Environment(unittest.TestCase):
    def test_outside_signoff_fails(self):
        saved = dict(os.environ)
        try:
            for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
                del os.environ[name]
            self.assertEqual(model.main([]), 2)
            self.assertEqual(model.main(["corner"]), 2)
            self.assertEqual(model.main(["grid"]), 2)
            os.environ.update({"SIGNOFF_DIR": "/nonexistent", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                               "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
                               "SPICE_USERINIT_DIR": "/nonexistent"})
            self.assertEqual(model.main([]), 2)
            self.assertEqual(model.main(["corner"]), 2)
            self.assertEqual(model.main(["grid"]), 2)
        finally:
            os.environ.clear()
            os.environ.update(saved)

    def test_unknown_mode_fails(self):
        for argv in (["words"], ["corner", "corner"], ["grid", "corner"]):
            with self.subTest(argv=argv):
                self.assertEqual(model.main(argv), 2)


class ModelRun(unittest.TestCase):
    def test_garbled_parameters_stop_the_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            build = model.compile_model(folder)
            gains, _ = model.model_gains(folder, build, os.path.join(ROOT, "tests", "cases", "model_tt.params"))
            self.assertEqual(len(gains), 64)
            with self.assertRaises(MeasureError):
                model.model_gains(folder, build, os.path.join(ROOT, "tests", "cases", "model_garbled.params"))


class TransistorCompression(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.saved = model.spice

    def tearDown(self):
        model.spice = self.saved
        self.folder.cleanup()

    def test_deck_numbers_its_files_from_first(self):
        deck = model.compression_deck("h.spice", "n.spice", [0.004, 0.02, 0.03], 4)
        lines = deck.splitlines()
        self.assertEqual([line for line in lines if line.startswith("alter @vsrc_")],
                         ["alter @vsrc_p[sin] = [ 0 0.002 10e6 ]", "alter @vsrc_n[sin] = [ 0 -0.002 10e6 ]",
                          "alter @vsrc_p[sin] = [ 0 0.01 10e6 ]", "alter @vsrc_n[sin] = [ 0 -0.01 10e6 ]",
                          "alter @vsrc_p[sin] = [ 0 0.015 10e6 ]", "alter @vsrc_n[sin] = [ 0 -0.015 10e6 ]"])
        self.assertNotIn("reset", lines)
        self.assertEqual([line.split()[1] for line in lines if line.startswith("wrdata")],
                         ["transistor_compression_4", "transistor_compression_5", "transistor_compression_6"])
        self.assertIn("Vsrc_p src_p cm dc 0 sin(0 {amp/2} 10e6)", lines)
        self.assertIn("Vsrc_n src_n cm dc 0 sin(0 {-amp/2} 10e6)", lines)
        self.assertIn(f"tran 2n {model.TRANSIENT_NS}n 0 2n", lines)
        self.assertLess(lines.index(".include h.spice"), lines.index(".include n.spice"))

    def test_tone_amplitudes(self):
        path = os.path.join(self.folder.name, "tone")
        write_tone(path, 0.02, 0.25, offset=0.03, third=0.01)
        source, out = model.tone_amplitudes(path)
        self.assertAlmostEqual(source, 0.02, delta=0.02 * 1e-4)
        self.assertAlmostEqual(out, 0.25, delta=0.25 * 1e-4)

    def test_short_missing_or_garbled_tone_fails(self):
        path = os.path.join(self.folder.name, "tone")
        write_tone(path, 0.02, 0.25, stop_ns=model.TRANSIENT_NS - 50)
        with self.assertRaises(MeasureError):
            model.tone_amplitudes(path)
        with self.assertRaises(MeasureError):
            model.tone_amplitudes(os.path.join(self.folder.name, "no_such_tone"))
        write_tone(path, 0.02, 0.25)
        with open(path) as handle:
            lines = handle.read().splitlines()
        lines[600] = lines[600].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with self.assertRaises(MeasureError):
            model.tone_amplitudes(path)

    def test_next_amplitudes(self):
        inputs = [0.004, 0.02, 0.03, 0.04]
        drops = {"straddled": [0.0, 0.4, 0.9, 1.6], "below": [0.0, 0.1, 0.25, 0.64], "above": [0.0, 1.44, 3.0, 5.0]}
        for order in (1, -1):
            with self.subTest(order=order):
                def look(name):
                    outputs = [GAIN * a * 10 ** (-d / 20) for a, d in zip(inputs, drops[name])]
                    return model.next_amplitudes(inputs[::order], outputs[::order])
                self.assertIsNone(look("straddled"))
                for found, expected in zip(look("below"), [0.05 * f for f in model.REFINE]):
                    self.assertAlmostEqual(found, expected, places=9)
                for found, expected in zip(look("above"), [0.02 / 1.2 * f for f in model.REFINE]):
                    self.assertAlmostEqual(found, expected, places=9)

    def test_next_amplitudes_without_compression_fails(self):
        with self.assertRaises(MeasureError):
            model.next_amplitudes([0.004, 0.02, 0.03], [0.04, 0.2, 0.31])
        with self.assertRaises(MeasureError):
            model.next_amplitudes([0.004, 0.02], [0.04, 0.1])

    def test_known_compression(self):
        for error, steps in ((1.0, 4), (0.7, 6), (1.4, 6)):
            with self.subTest(error=error):
                model.spice, decks = fake_spice(compressor)
                p1db, found_steps = model.transistor_compression(self.folder.name, "h", "n", error * P1DB_MVPP, 20.0)
                self.assertAlmostEqual(p1db / P1DB_MVPP, 1, delta=0.005)
                self.assertEqual(found_steps, steps)
                self.assertEqual(len(decks), 1 if steps == 4 else 2)

    def test_far_estimate_fails(self):
        model.spice, _ = fake_spice(compressor)
        with self.assertRaises(MeasureError):
            model.transistor_compression(self.folder.name, "h", "n", 0.2 * P1DB_MVPP, 20.0)

    def test_difference_in_both_orders(self):
        for model_p1db, transistor_p1db in ((758.0, 788.0), (788.0, 758.0)):
            figures = model.compression_figures(model_p1db, transistor_p1db, 4)
            self.assertEqual(figures["p1db_difference_mvpp"], model_p1db - transistor_p1db)
            self.assertEqual(figures["transistor_p1db_mvpp"], transistor_p1db)


class Compare(unittest.TestCase):
    def setUp(self):
        self.model = {code: 9.0 + 0.22 * code for code in range(64)}
        self.chain = {code: self.model[code] for code in LINEARITY_CODES}

    def test_worst_difference_either_sign(self):
        for high, low in ((0.12, -0.2), (0.2, -0.12)):
            chain = dict(self.chain)
            chain[8] -= high
            chain[40] -= low
            figures = model.compare(self.model, chain)
            self.assertAlmostEqual(figures["agreement_db"], 0.2)
            self.assertEqual(figures["agreement_code"], 8 if high > abs(low) else 40)

    def test_straight_line(self):
        figures = model.compare(self.model, self.chain)
        self.assertAlmostEqual(figures["deviation_db"], 0.0)
        self.assertAlmostEqual(figures["min_step_db"], 0.22)
        self.assertAlmostEqual(figures["model_range_db"], 63 * 0.22)

    def test_negative_step_between_sampled_codes(self):
        gains = dict(self.model)
        gains[4] = gains[3] - 0.1
        figures = model.compare(gains, self.chain)
        self.assertAlmostEqual(figures["min_step_db"], -0.1)


if __name__ == "__main__":
    unittest.main()
