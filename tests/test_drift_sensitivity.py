import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sweeps"))

import drift_sensitivity as drift  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def line_of(text, instance):
    return next(line for line in text.splitlines() if line.split() and line.split()[0] == instance)


class Patches(unittest.TestCase):
    def setUp(self):
        self.block = case("drift_block.spice")

    def test_gate_offset_on_one_device(self):
        text = drift.offset_gate(self.block, "XMsource1", -0.001925)
        self.assertEqual(line_of(text, "XMsource1").split()[:3], ["XMsource1", "out", "vgp_xmsource1"])
        self.assertEqual(line_of(text, "Voffset_xmsource1").split(), ["Voffset_xmsource1", "vgp_xmsource1", "vgp", "dc", "-0.001925"])
        self.assertEqual(line_of(text, "XMsource0").split()[2], "vgp")
        self.assertEqual(line_of(text, "XMsource2").split()[2], "vgp")
        self.assertEqual(len(text.splitlines()), len(self.block.splitlines()) + 1)

    def test_gate_offset_refuses_other_lines(self):
        with self.assertRaises(drift.SensitivityError):
            drift.offset_gate(self.block, "XMnone", 0.001)
        with self.assertRaises(drift.SensitivityError):
            drift.offset_gate(self.block, "XQ1", 0.001)
        with self.assertRaises(drift.SensitivityError):
            drift.offset_gate(self.block, "XRchain0", 0.001)

    def test_pnp_model_at_one_sigma(self):
        model = drift.pnp_offset_model(case("drift_kit_models.spice"))
        self.assertIn("mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*1}", model)
        self.assertIn("AGAUSS", model.splitlines()[2])
        self.assertTrue(model.startswith(".subckt  pnp_is_sigma c b e"))
        text = drift.offset_pnp(self.block, "XQ1", model)
        self.assertEqual(line_of(text, "XQ1").split()[-1], "pnp_is_sigma")
        with self.assertRaises(drift.SensitivityError):
            drift.pnp_offset_model(case("drift_kit_models.spice").replace("AGAUSS(0,1.0,1)", "GAUSS(0,1.0,1)"))

    def test_width_count_and_chain(self):
        text = drift.scale_width(self.block, r"XMin\d+", 2.0)
        self.assertIn("w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58", line_of(text, "XMin0"))
        with self.assertRaises(drift.SensitivityError):
            drift.scale_width(self.block, r"XMpair", 2.0)
        text = drift.set_count(self.block, "XMsource", 5)
        self.assertEqual([line.split()[0] for line in text.splitlines() if line.startswith("XMsource")],
                         ["XMsource0", "XMsource1", "XMsource2", "XMsource3", "XMsource4", "XMsource_extra"])
        text = drift.resistor_chain(self.block, "XRchain", 1, 9.48)
        self.assertEqual(line_of(text, "XRchain0").split(), ["XRchain0", "a", "b", "vss", "sky130_fd_pr__res_high_po", "w=2", "l=9.48"])
        self.assertNotIn("XRchain1", text)


class Sigma(unittest.TestCase):
    def test_kit_constants_and_sigma(self):
        constants = drift.matching_constants(case("drift_kit_models.spice"))
        self.assertAlmostEqual(drift.vth_sigma(constants["pfet_01v8_lvt"], 2, 16), 1.925e-3, places=6)
        self.assertAlmostEqual(drift.vth_sigma(constants["nfet_01v8_lvt"], 320, 8), 0.1078e-3, places=7)
        self.assertAlmostEqual(drift.pnp_scale(case("drift_kit_models.spice")) * constants["pnp_is"], 0.0021606, places=6)

    def test_missing_constant_fails(self):
        with self.assertRaises(drift.SensitivityError):
            drift.matching_constants(case("drift_kit_models.spice").replace("pfet_01v8_lvt", "pfet_01v8_x"))
        with self.assertRaises(drift.SensitivityError):
            drift.vth_sigma(0.005, 0, 1)


class Output(unittest.TestCase):
    def test_figures_from_known_output(self):
        values = drift.check(0, case("drift_temperature.log"), 6)
        self.assertEqual(values, {"range_cold_db": 13.9747, "range_hot_db": 14.2935, "range_change_db": 0.31876})

    def test_missing_or_garbled_output_fails(self):
        text = case("drift_temperature.log")
        for broken in (text.replace("range_change_db = 0.31876", ""),
                       text.replace("range_hot_db = 14.2935", "range_hot_db = 14.29.35"),
                       text.replace("range_cold_db = 13.9747", "range_cold_db = nan"),
                       text.replace("range_change_db = 0.31876", "range_change_db = -0.31876"),
                       text.replace("No. of Data Rows : 1", "", 1),
                       text + "\nError: no such vector gain\n",
                       ""):
            with self.assertRaises(drift.SensitivityError):
                drift.check(0, broken, 6)
        with self.assertRaises(drift.SensitivityError):
            drift.check(1, text, 6)

    def test_bench_analyses_counted(self):
        with open(drift.BENCH) as handle:
            self.assertEqual(drift.analyses(handle.read()), 6)
        with self.assertRaises(drift.SensitivityError):
            drift.analyses("title\n.control\nop\n.endc\n")


class Sorting(unittest.TestCase):
    def test_largest_first_either_order(self):
        small = {"instance": "XMa", "change": 0.002}
        large = {"instance": "XMb", "change": -0.03}
        middle = {"instance": "XMc", "change": 0.01}
        for rows in ([small, large, middle], [middle, large, small]):
            self.assertEqual([row["instance"] for row in drift.sort_by_size(rows, "change")], ["XMb", "XMc", "XMa"])


if __name__ == "__main__":
    unittest.main()
