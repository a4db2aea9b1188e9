import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "tie_level.py"
CASES = ROOT / "tests" / "cases" / "tie_level"


class TieLevel(unittest.TestCase):
    """The constant-output check run through ngspice on small stand-in subcircuits."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-tie-level-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)

    def run_check(self, netlist, corner="typ_1p20V_25C", inputs="A B", level="0"):
        result = subprocess.run(
            [sys.executable, str(CHECK), "--netlist", str(netlist), "--cell", "av_probe", "--ports", "A B L_LO VDD VSS",
             "--inputs", inputs, "--pin", "L_LO", "--level", level, "--corner", corner, "--run-dir", str(self.tmp)],
            cwd=ROOT, capture_output=True, text=True)
        return result.returncode, result.stdout.splitlines()

    def test_just_inside_the_limit_passes_at_the_hand_figure(self):
        code, lines = self.run_check(CASES / "divider_9pct.spice")
        self.assertEqual((code, lines[-1]), (0, "LEVEL PASS"), lines)
        # 1.2 V x 9k / (91k + 9k) = 108 mV
        farthest = float(lines[-2].split("farthest ")[1].split(" mV")[0])
        self.assertAlmostEqual(farthest, 108.0, delta=0.5)

    def test_a_1p5V_corner_takes_its_own_supply(self):
        # 1.65 V x 9k / (91k + 9k) = 148.5 mV, within the 165 mV of fast_1p65V_m40C
        code, lines = self.run_check(CASES / "divider_9pct.spice", corner="fast_1p65V_m40C")
        self.assertEqual((code, lines[-1]), (0, "LEVEL PASS"), lines)
        farthest = float(lines[-2].split("farthest ")[1].split(" mV")[0])
        self.assertAlmostEqual(farthest, 148.5, delta=0.5)

    def test_just_past_the_limit_fails(self):
        code, lines = self.run_check(CASES / "divider_11pct.spice", corner="slow_1p08V_125C")
        self.assertEqual((code, lines[-1]), (1, "LEVEL FAIL"), lines)
        # 1.08 V x 11% = 118.8 mV against a limit of 108 mV
        self.assertIn("L_LO is 118.8 mV at inputs 00, more than 108 mV from 0.00 V", lines)

    def test_the_farthest_state_is_named_in_either_order(self):
        for case, state in (("a_high.spice", "10"), ("b_high.spice", "01")):
            with self.subTest(case=case):
                code, lines = self.run_check(CASES / case)
                self.assertEqual(code, 0, lines)
                self.assertTrue(lines[-2].endswith(f"farthest 36.000 mV at inputs {state}"), lines)

    def test_an_output_that_follows_an_input_fails(self):
        code, lines = self.run_check(CASES / "follows_a.spice", corner="fast_1p32V_m40C")
        self.assertEqual(code, 1, lines)
        self.assertIn("L_LO is 1320.0 mV at inputs 10, more than 132 mV from 0.00 V", lines)

    def test_a_tie_high_is_judged_against_the_supply(self):
        code, lines = self.run_check(CASES / "divider_9pct.spice", level="1")
        self.assertEqual((code, lines[-1]), (1, "LEVEL FAIL"), lines)

    def test_garbled_and_missing_netlists_fail(self):
        for netlist in (CASES / "garbled.spice", CASES / "no_such.spice"):
            with self.subTest(netlist=netlist.name):
                code, lines = self.run_check(netlist)
                self.assertEqual((code, lines[-1]), (1, "LEVEL FAIL"), lines)

    def test_netlist_not_utf8_fails(self):
        lines = (CASES / "divider_9pct.spice").read_bytes().split(b"\n")
        lines[1] = b"\xff" + lines[1]
        netlist = self.tmp / "not_utf8.spice"
        netlist.write_bytes(b"\n".join(lines))
        code, out = self.run_check(netlist)
        self.assertEqual(out, [f"tie level: {netlist} line 2: netlist is not UTF-8 text (byte 0xff at column 1)",
                               "LEVEL FAIL"])
        self.assertEqual(code, 1)

    def test_netlist_that_ngspice_cannot_read_is_named(self):
        code, out = self.run_check(CASES / "garbled.spice")
        self.assertEqual(code, 1)
        self.assertIn(f"on {CASES / 'garbled.spice'} (Error: Mismatch of .subckt ... .ends statements!)", out[0])

    def test_an_input_that_is_no_port_fails(self):
        code, lines = self.run_check(CASES / "divider_9pct.spice", inputs="A C")
        self.assertEqual((code, lines[-1]), (1, "LEVEL FAIL"), lines)


if __name__ == "__main__":
    unittest.main()
