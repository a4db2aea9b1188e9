import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "checks"
CHECK = CHECKS / "decap_freq.py"
CASES = ROOT / "tests" / "cases" / "decap_freq"
sys.path.insert(0, str(CHECKS))

import decap_freq  # noqa: E402


class DecapFrequency(unittest.TestCase):
    """The frequency bench through ngspice on stand-in decaps, and its judgement on set figures."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-decap-freq-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)
        (self.tmp / "netlists").mkdir()

    def run_bench(self, case, check=CHECK, pending=None, environment=None, cell="av_probe"):
        if case is not None:
            shutil.copy(CASES / f"{case}.spice", self.tmp / "netlists" / f"{cell}.spice")
        command = [sys.executable, str(check), "--netlists", str(self.tmp / "netlists"), "--cells", cell,
                   "--run-dir", str(self.tmp / "run"), "-j", "3"]
        if pending is not None:
            (self.tmp / "pending").write_text(pending)
            command += ["--pending", str(self.tmp / "pending")]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
        return result.returncode, result.stdout.splitlines()

    def planted(self, patch):
        copy = self.tmp / "planted"
        copy.mkdir()
        for name in ("decap_freq.py", "kit_spice.py", "text_input.py"):
            shutil.copy(CHECKS / name, copy / name)
        subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / f"{patch}.patch")], cwd=copy, check=True)
        return copy / "decap_freq.py"

    def figure(self, lines, form):
        row = next(line for line in lines if line.startswith(f"av_probe {form} "))
        return float(row.split()[-1])

    # the 90% limit on two lengths of one p-channel gate, the worse form being RF mode

    def test_just_inside_the_share_passes(self):
        code, lines = self.run_bench("p_only_l165")
        self.assertEqual((code, lines[-1]), (0, "DECAPFREQ PASS"), lines)
        self.assertGreaterEqual(self.figure(lines, "rf"), 90.0)
        self.assertLess(self.figure(lines, "rf"), 91.0)

    def test_just_past_the_share_fails(self):
        code, lines = self.run_bench("p_only_l170")
        self.assertEqual((code, lines[-1]), (1, "DECAPFREQ FAIL"), lines)
        self.assertIn("av_probe keeps 89.8% of its 1 MHz capacitance at 1 GHz, less than 90%, "
                      "and signoff/pending has no row decapfreq:av_probe", lines)

    def test_a_pending_row_holds_a_short_share_and_must_go_once_met(self):
        code, lines = self.run_bench("p_only_l170", pending="decapfreq:av_probe  not met: too long\n")
        self.assertEqual((code, lines[-1]), (0, "DECAPFREQ PASS"), lines)
        self.assertIn("av_probe keeps 89.8% at 1 GHz, open on signoff/pending", lines)
        code, lines = self.run_bench("p_only_l165", pending="decapfreq:av_probe  not met: too long\n")
        self.assertEqual((code, lines[-1]), (1, "DECAPFREQ FAIL"), lines)
        self.assertIn("av_probe keeps 90.8% at 1 GHz, so the row decapfreq:av_probe must leave signoff/pending", lines)

    def test_the_kit_cell_is_shown_but_never_judged(self):
        shutil.copy(CASES / "long.spice", self.tmp / "netlists" / "av_probe.spice")
        result = subprocess.run([sys.executable, str(CHECK), "--netlists", str(self.tmp / "netlists"), "--cells", "av_probe",
                                 "--kit", "av_probe", "--run-dir", str(self.tmp / "run")],
                                cwd=ROOT, capture_output=True, text=True)
        lines = result.stdout.splitlines()
        self.assertEqual((result.returncode, lines[-1]), (0, "DECAPFREQ PASS"), lines)
        self.assertAlmostEqual(self.figure(lines, "segmented"), 57.3, delta=0.5)

    # the hand estimate at one point: each device an RC line of R_ds / 12 and its 1 MHz capacitance

    def test_the_segmented_loss_follows_the_hand_estimate(self):
        code, lines = self.run_bench("equal")
        self.assertEqual((code, lines[-1]), (0, "DECAPFREQ PASS"), lines)
        hand = next(line for line in lines if line.startswith("hand av_probe"))
        by_hand, segmented = (float(value) for value in re.findall(r"([\d.]+)% ", hand))
        self.assertTrue(0.5 <= segmented / by_hand <= 2.0, hand)
        # p-channel: 12.8 kohm per square x 1.63 / 1.24 = 16.9 kohm, and about 20 fF
        device = next(line.split() for line in lines if line.startswith("av_probe/X0 "))
        self.assertAlmostEqual(float(device[4]), 12_800 * 1.63 / 1.24, delta=800)
        self.assertAlmostEqual(float(device[6]), 1 / (2 * 3.14159 * float(device[4]) / 12 * float(device[5]) * 1e-15) / 1e9,
                               delta=0.05)

    def test_a_factor_of_two_in_r_or_c_or_swapped_devices_fails(self):
        for patch in ("hand_r_doubled", "hand_r_halved", "hand_c_doubled", "hand_devices_swapped",
                      "segments_models_swapped"):
            with self.subTest(patch=patch):
                shutil.rmtree(self.tmp / "planted", ignore_errors=True)
                code, lines = self.run_bench("equal", check=self.planted(patch))
                self.assertEqual((code, lines[-1]), (1, "DECAPFREQ FAIL"), lines)
                self.assertTrue(any("the hand estimate" in line for line in lines), lines)

    # a netlist or a run that cannot be read

    def test_unreadable_netlists_fail(self):
        for case, said in (("garbled_value", "line 5: cannot read the number '2.4x3e-15'"),
                           ("garbled_device", "line 4: 'X1 VSS VDD VSS VSS w=0.6u l=4.51u' is no sg13_lv_nmos"),
                           ("unknown_parameter", "line 3: device X0 has the unknown parameter rfmode"),
                           ("inner_net", "X1 is not a gate between VDD and VSS")):
            with self.subTest(case=case):
                code, lines = self.run_bench(case)
                self.assertEqual((code, lines[-1]), (1, "DECAPFREQ FAIL"), lines)
                self.assertIn(said, lines[0])

    def test_missing_and_non_utf8_netlists_fail(self):
        code, lines = self.run_bench(None)
        self.assertEqual((code, lines[-1]), (1, "DECAPFREQ FAIL"), lines)
        self.assertIn("av_probe.spice not found", lines[0])
        (self.tmp / "netlists" / "av_probe.spice").write_bytes(b"* av_probe\n.subckt av_probe VDD VSS \xb5\n")
        code, lines = self.run_bench(None)
        self.assertEqual((code, lines[-1]), (1, "DECAPFREQ FAIL"), lines)
        self.assertIn("line 2: the extracted netlist is not UTF-8", lines[0])

    def test_a_run_that_fails_fails_the_bench(self):
        kit = self.tmp / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
        kit.mkdir(parents=True)
        (kit / ".spiceinit").write_text("* no models here\n")
        code, lines = self.run_bench("short", environment=dict(os.environ, PDK_ROOT=str(self.tmp / "pdk")))
        self.assertEqual((code, lines[-1]), (1, "DECAPFREQ FAIL"), lines)
        self.assertIn("Could not find library file cornerMOSlv.lib", lines[0])

    def stub_ngspice(self, text):
        folder = self.tmp / "bin"
        folder.mkdir(exist_ok=True)
        stub = folder / "ngspice"
        stub.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "EOF\n")
        stub.chmod(0o755)
        return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")

    def test_a_missing_or_garbled_figure_fails(self):
        whole = "".join(f"ac {label} {group} 10.0\n" for label in ("low", "high") for group in ("X0", "X1", "wiring"))
        whole += "dc X0 1000\ndc X1 1000\n"
        for text, said in ((whole.replace("ac high X1 10.0\n", ""), "no figure for ac high X1"),
                           (whole.replace("ac high X1 10.0", "ac high X1 1O.0"), "cannot read the figure in 'ac high X1 1O.0'"),
                           (whole.replace("dc X1 1000", "dc X1"), "cannot read 'dc X1'"),
                           (whole.replace("ac low X0 10.0", "ac low X0 -10.0"), "'ac low X0 -10.0' is no positive figure"),
                           (whole + "ac low X0 10.0\n", "'ac low X0 10.0' repeats a figure")):
            with self.subTest(said=said):
                code, lines = self.run_bench("long", environment=self.stub_ngspice(text))
                self.assertEqual((code, lines[-1]), (1, "DECAPFREQ FAIL"), lines)
                self.assertIn(said, lines[0])

    def test_ngspice_missing_fails(self):
        code, lines = self.run_bench("long", environment=dict(os.environ, PATH=str(self.tmp)))
        self.assertEqual((code, lines[-1]), (1, "DECAPFREQ FAIL"), lines)
        self.assertIn("ngspice not found on PATH", lines[0])


class Judgement(unittest.TestCase):
    """judge() on set figures, each device of the stand-in at 20 fF and 15 kohm."""

    def cell(self, name, segmented, rf, resistance=15_000.0):
        netlist = decap_freq.parse(CASES / "p_only_l165.spice", "av_probe")
        netlist.cell = name
        forms = {}
        for form, share in (("segmented", segmented), ("rf", rf)):
            figures = {("ac", "low", "X0"): 20.0, ("ac", "high", "X0"): 20.0 * share}
            forms[form] = {"figures": figures, "groups": ["X0"]}
        return decap_freq.Cell(netlist, forms, {"X0": resistance})

    def hand(self):
        return decap_freq.hand_loss(self.cell("av_probe", 0.95, 0.95))

    def test_the_spread_between_forms_just_past_15_points_fails_either_way(self):
        hand = 1 - self.hand()
        for segmented, rf in ((hand, hand - 0.1501), (hand - 0.1501, hand), (hand, hand - 0.1499), (hand - 0.1499, hand)):
            with self.subTest(segmented=segmented, rf=rf):
                faults, _, _ = decap_freq.judge([self.cell("av_probe", segmented, rf)], {"decapfreq:av_probe"}, set())
                spread = [fault for fault in faults if "differ by" in fault]
                self.assertEqual(bool(spread), abs(segmented - rf) > 0.15, faults)

    def test_the_hand_ratio_just_past_two_fails_either_way(self):
        hand = self.hand()
        for factor, fails in ((2.01, True), (1.99, False), (1 / 2.01, True), (1 / 1.99, False)):
            with self.subTest(factor=factor):
                share = 1 - hand * factor
                faults, _, _ = decap_freq.judge([self.cell("av_probe", share, share)], {"decapfreq:av_probe"}, set())
                self.assertEqual(any("the hand estimate" in fault for fault in faults), fails, faults)

    def test_the_least_share_is_found_in_either_order(self):
        hand = 1 - self.hand()
        low, high = self.cell("av_low", hand, hand - 0.02), self.cell("av_high", hand, hand - 0.01)
        for cells in ([low, high], [high, low]):
            _, _, least = decap_freq.judge(cells, {"decapfreq:av_low", "decapfreq:av_high"}, set())
            self.assertEqual(least[:2], ("av_low", "rf"))
        _, _, least = decap_freq.judge([self.cell("av_low", hand - 0.02, hand)], {"decapfreq:av_low"}, set())
        self.assertEqual(least[:2], ("av_low", "segmented"))

    def test_the_least_share_of_a_kit_cell_is_not_taken(self):
        hand = 1 - self.hand()
        ours, kit = self.cell("av_ours", hand, hand - 0.01), self.cell("kit_decap", hand, hand - 0.03)
        for cells in ([ours, kit], [kit, ours]):
            _, _, least = decap_freq.judge(cells, set(), {"kit_decap"})
            self.assertEqual(least[0], "av_ours")


class FingerSweep(unittest.TestCase):
    """The generator's half-share lengths are those of the bench's own sweep."""

    def test_the_generator_uses_the_swept_lengths(self):
        with tempfile.TemporaryDirectory(prefix="avrow-decap-sweep-") as folder:
            result = subprocess.run([sys.executable, str(CHECK), "--sweep", "--run-dir", folder, "-j", "4"],
                                    cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout)
        swept = dict(re.findall(r"^half ([np]) ([\d.]+)$", result.stdout, re.M))
        source = (ROOT / "crates" / "avrow-geom" / "src" / "decap.rs").read_text()
        for kind in ("n", "p"):
            drawn = int(re.search(rf"HALF_SHARE_LENGTH_{kind.upper()}: i64 = (\d+);", source).group(1))
            self.assertEqual(drawn, round(float(swept[kind]) * 1000), kind)


if __name__ == "__main__":
    unittest.main()
