import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sweeps"))

import core_currents  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "core_fingers.spice")


def printed(values):
    return "\n".join(f"code{code} {branch} = {value}" for (code, branch), value in values.items())


def full(value=1.0):
    return {(code, branch): value for code in core_currents.CODES for branch in core_currents.BRANCHES}


class Grouping(unittest.TestCase):
    def test_fingers_found_by_their_nets(self):
        groups = core_currents.group(core_currents.read_subckt(CASE, "gain_core"))
        self.assertEqual([name for name, _ in groups["tail"]], ["x0", "x1"])
        self.assertEqual([name for name, _ in groups["pedestal"]], ["x2", "x3"])
        self.assertEqual([name for name, _ in groups["pair_p"]], ["x4"])
        self.assertEqual([name for name, _ in groups["pedestal_bleed_p"]], ["x10"])
        self.assertEqual([name for name, _ in groups["trim_n"]], ["x13"])
        every = [name for members in groups.values() for name, _ in members]
        self.assertNotIn("x14", every)

    def test_missing_branch_fails(self):
        devices = [d for d in core_currents.read_subckt(CASE, "gain_core") if d[0] != "x12"]
        with self.assertRaisesRegex(core_currents.CurrentsError, "trim_p"):
            core_currents.group(devices)

    def test_missing_or_wrong_file_fails(self):
        with self.assertRaises(core_currents.CurrentsError):
            core_currents.read_subckt(os.path.join(os.path.dirname(CASE), "none.spice"), "gain_core")
        with self.assertRaisesRegex(core_currents.CurrentsError, "no subcircuit"):
            core_currents.read_subckt(CASE, "input_stage")

    def test_probe_names(self):
        self.assertEqual(core_currents.probe("x0", "sky130_fd_pr__nfet_01v8_lvt"),
                         "abs(@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[id])")
        self.assertEqual(core_currents.probe("m3", "sky130_fd_pr__nfet_01v8_lvt"), "abs(@m.xdut.xcore.m3[id])")


class Figures(unittest.TestCase):
    def test_trim_share(self):
        values = full()
        values[(63, "bleed_p")] = 60.0
        values[(63, "pedestal_bleed_p")] = 20.0
        values[(63, "trim_p")] = 20.0
        values[(63, "trim_n")] = 40.0
        rows = core_currents.figures(core_currents.parse(printed(values)))
        self.assertAlmostEqual(rows[63]["trim_share_p_pct"], 20.0)
        self.assertAlmostEqual(rows[63]["trim_share_n_pct"], 100 * 40 / 42)
        self.assertAlmostEqual(rows[0]["trim_share_p_pct"], 100 / 3)

    def test_missing_value_fails(self):
        values = full()
        del values[(0, "trim_n")]
        with self.assertRaisesRegex(core_currents.CurrentsError, "trim_n"):
            core_currents.parse(printed(values))

    def test_garbled_value_fails(self):
        text = printed(full()).replace("code0 tail = 1.0", "code0 tail = 1.0e")
        with self.assertRaises(core_currents.CurrentsError):
            core_currents.parse(text)
        with self.assertRaises(core_currents.CurrentsError):
            core_currents.parse(printed(full()).replace("code0 tail = 1.0", "code0 tail = nan"))

    def test_no_source_current_fails(self):
        values = full(0.0)
        with self.assertRaises(core_currents.CurrentsError):
            core_currents.figures(values)

    def test_deck_sums_every_finger(self):
        groups = core_currents.group(core_currents.read_subckt(CASE, "gain_core"))
        with tempfile.TemporaryDirectory() as folder:
            text = core_currents.deck(os.path.join(folder, "h.spice"), CASE, groups)
        self.assertIn("let tail = tail + abs(@m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt[id])", text)
        self.assertEqual(text.count("alterparam code="), 2)


if __name__ == "__main__":
    unittest.main()
