import subprocess
import sys
import unittest
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block" / "dds" / "flow"))
sys.path.insert(0, str(ROOT / "tests"))
from run_folders import fresh_folder  # noqa: E402

import clock_target  # noqa: E402
from clock_target import TargetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "clock_target"
RUNS = ROOT / "build" / "tests" / "clock_target"
SCRIPT = ROOT / "block" / "dds" / "flow" / "clock_target.py"
GOOD = (CASES / "two_endpoints.txt").read_text()


def fresh(name):
    return fresh_folder(RUNS / name)


class Parse(unittest.TestCase):
    def test_worst_of_a_pair_in_either_order(self):
        for name in ("two_endpoints.txt", "two_endpoints_worst_last.txt"):
            timing = clock_target.parse((CASES / name).read_text())
            self.assertEqual(timing.worst("setup").slack, Decimal("0.8101"), name)
            self.assertEqual(timing.worst("setup").pin, "acc_low[3]$_DFF_PN0_/D", name)
            self.assertEqual(timing.worst("hold").slack, Decimal("0.1018"), name)
            self.assertEqual(timing.worst("hold").pin, "fcw_in[4]$_DFF_PN0_/D", name)
            self.assertEqual(timing.clocks, {"clk": Decimal("2.5")})

    def test_no_slack_line(self):
        with self.assertRaisesRegex(TargetError, "no timed endpoint in the setup report"):
            clock_target.parse((CASES / "no_slack.txt").read_text())

    def test_unreadable_line(self):
        text = GOOD.replace("msb (output)                            2.2000", "msb (output)                            2.2x00")
        with self.assertRaisesRegex(TargetError, r"line 12: cannot read 'msb \(output\)"):
            clock_target.parse(text)

    def test_unknown_session_line(self):
        with self.assertRaisesRegex(TargetError, "cannot read 'clock_target: worst recovery 1.0'"):
            clock_target.parse(GOOD.replace("clock_target: done", "clock_target: worst recovery 1.0\nclock_target: done"))

    def test_timer_disagrees(self):
        with self.assertRaisesRegex(TargetError, "not the timer's worst"):
            clock_target.parse(GOOD.replace("worst setup 0.810120", "worst setup 0.700000"))

    def test_missing_sections(self):
        cut = GOOD.split("clock_target: begin hold")[0] + "clock_target: done\n"
        with self.assertRaisesRegex(TargetError, "no hold report"):
            clock_target.parse(cut)
        with self.assertRaisesRegex(TargetError, "did not finish"):
            clock_target.parse(GOOD.replace("clock_target: done\n", ""))
        with self.assertRaisesRegex(TargetError, "setup report has no end"):
            clock_target.parse(GOOD.split("clock_target: end setup")[0])
        with self.assertRaisesRegex(TargetError, "no worst setup slack"):
            clock_target.parse(GOOD.replace("clock_target: worst setup 0.810120\n", ""))

    def test_parasitics(self):
        loaded = GOOD.replace("unannotated spare_0/X - 0", "unannotated spare_0/X spare_net 2")
        with self.assertRaisesRegex(TargetError, r"spare_0/X \(spare_net, 2 loads\)"):
            clock_target.parse(loaded)
        with self.assertRaisesRegex(TargetError, "3 drivers with partial parasitics, but 0 listed"):
            clock_target.parse(GOOD.replace("Found 0 partially", "Found 3 partially"))
        partial = GOOD.replace("Found 0 partially", "Found 1 partially").replace(
            "clock_target: begin setup", "clock_target: partial _52_/Y\nclock_target: begin setup")
        with self.assertRaisesRegex(TargetError, "drivers with partial parasitics: _52_/Y"):
            clock_target.parse(partial)
        with self.assertRaisesRegex(TargetError, "line 3: cannot read a driver without parasitics"):
            clock_target.parse(GOOD.replace("unannotated spare_0/X - 0", "unannotated spare_0/X -"))
        with self.assertRaisesRegex(TargetError, "2 drivers without parasitics, but 1 listed"):
            clock_target.parse(GOOD.replace("Found 1 unannotated", "Found 2 unannotated"))
        with self.assertRaisesRegex(TargetError, "no report of the parasitics"):
            clock_target.parse("\n".join(line for line in GOOD.splitlines() if "annotation" not in line))

    def test_one_clock(self):
        with self.assertRaisesRegex(TargetError, "2 clocks"):
            clock_target.parse(GOOD.replace("clock_target: clock clk 2.500000",
                                            "clock_target: clock clk 2.500000\nclock_target: clock slow 5.0"))

    def test_garbled_clock(self):
        for period in ("", "0", "-1.0", "nan", "2.5ns"):
            with self.subTest(period=period), self.assertRaisesRegex(TargetError, "line 2: cannot read a clock"):
                clock_target.parse(GOOD.replace("clock_target: clock clk 2.500000", f"clock_target: clock clk {period}"))

    def test_wrong_group_in_section(self):
        with self.assertRaisesRegex(TargetError, "min_delay/hold group in the setup report"):
            clock_target.parse(GOOD.replace("max_delay/setup group clk", "min_delay/hold group clk"))


class Target(unittest.TestCase):
    def test_rounded_up_to_10_ps(self):
        self.assertEqual(clock_target.target(Decimal("2.5"), Decimal("0.8101")), (Decimal("1.6899"), Decimal("1.74")))
        self.assertEqual(clock_target.target(Decimal("2.5"), Decimal("0.8000"))[1], Decimal("1.75"))
        self.assertEqual(clock_target.target(Decimal("2.5"), Decimal("0.7999"))[1], Decimal("1.76"))

    def test_negative_slack_moves_out(self):
        self.assertEqual(clock_target.target(Decimal("1.7"), Decimal("-0.0200")), (Decimal("1.72"), Decimal("1.77")))

    def test_least_margin(self):
        self.assertEqual(clock_target.target(Decimal("2.5"), Decimal("0.81"), 50)[1], Decimal("1.74"))
        with self.assertRaisesRegex(TargetError, "under the least of 50 ps"):
            clock_target.target(Decimal("2.5"), Decimal("0.81"), Decimal("49.9"))

    def test_no_period_left(self):
        with self.assertRaisesRegex(TargetError, "leaves no period"):
            clock_target.target(Decimal("1.0"), Decimal("1.0"))


class Summary(unittest.TestCase):
    def test_closed(self):
        lines, missed = clock_target.summary(clock_target.parse(GOOD), "slow_1p08V_125C", Decimal(50))
        self.assertEqual(missed, [])
        self.assertIn("clock_target: shortest closing period 1.6899 ns", lines)
        self.assertIn("clock_target: target 1.74 ns, with a margin of 50 ps, rounded up to 10 ps", lines)

    def test_negative_slack_fails(self):
        text = GOOD.replace("1.8043    0.8101 (MET)", "2.6245    -0.0100 (VIOLATED)").replace("0.810120", "-0.010000")
        lines, missed = clock_target.summary(clock_target.parse(text), "slow_1p08V_125C", Decimal(50))
        self.assertIn("clock_target: target 2.56 ns, with a margin of 50 ps, rounded up to 10 ps", lines)
        self.assertEqual(missed, ["the block does not close at 2.5 ns at slow_1p08V_125C: setup slack -0.0100 ns"])
        text = GOOD.replace("0.5918    0.1018 (MET)", "0.4800    -0.0100 (VIOLATED)").replace("0.101795", "-0.010000")
        _, missed = clock_target.summary(clock_target.parse(text), "fast_1p32V_m40C")
        self.assertEqual(missed, ["the block does not close at 2.5 ns at fast_1p32V_m40C: hold slack -0.0100 ns"])


class Command(unittest.TestCase):
    def run_script(self, folder, odb, spef, *extra):
        return subprocess.run([sys.executable, str(SCRIPT), "--odb", str(odb), "--spef", str(spef),
                               "--sdc", str(ROOT / "block" / "dds" / "flow" / "dds.sdc"),
                               "--corner", "slow_1p08V_125C", "--run-dir", str(folder), "--target", *extra],
                              capture_output=True, text=True, cwd=ROOT)

    def test_missing_database_and_parasitics(self):
        folder = fresh("missing")
        spef = folder / "6_final.spef"
        spef.write_text("*SPEF \"IEEE 1481-1998\"\n")
        result = self.run_script(folder, folder / "6_final.odb", spef)
        self.assertEqual(result.returncode, 1)
        self.assertIn("6_final.odb: no such routed database file", result.stderr)
        odb = folder / "6_final.odb"
        odb.write_bytes(b"")
        result = self.run_script(folder, odb, folder / "none.spef")
        self.assertEqual(result.returncode, 1)
        self.assertIn("none.spef: no such parasitics file", result.stderr)

    def test_margin_under_the_least(self):
        folder = fresh("margin")
        result = self.run_script(folder, folder / "6_final.odb", folder / "6_final.spef", "--margin-ps", "40")
        self.assertEqual(result.returncode, 1)
        self.assertIn("a margin of 40 ps is under the least of 50 ps", result.stderr)


if __name__ == "__main__":
    unittest.main()
