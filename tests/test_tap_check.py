import os
import subprocess
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "tap_check.py"

SITE = 0.48
WIDTH = 3 * SITE
HEIGHT = 3.78
STRIP_HEIGHT = 0.30
AREA = WIDTH * STRIP_HEIGHT
PERIMETER = 2 * (WIDTH + STRIP_HEIGHT)

CDL = f"""* av_tap trial
.SUBCKT av_tap VDD VSS
*.PININFO VDD:B VSS:B
R0 VDD well ntap1 A={AREA:.6g}p P={PERIMETER:.6g}u
R1 VSS sub! ptap1 A={AREA:.6g}p P={PERIMETER:.6g}u
.ENDS
"""


def write_trial_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("av_tap")

    def box(layer, datatype, x1, y1, x2, y2):
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))

    def text(layer, datatype, string, x, y):
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(string, x, y))

    box(189, 4, 0, 0, WIDTH, HEIGHT)

    # rails
    for name, bottom, top in (("VSS", -0.22, 0.22), ("VDD", 3.56, 4.00)):
        box(8, 0, 0, bottom, WIDTH, top)
        box(8, 2, 0, bottom, WIDTH, top)
        text(8, 25, name, WIDTH / 2, (bottom + top) / 2)

    # substrate tie
    box(1, 0, 0, -0.15, WIDTH, 0.15)
    box(14, 0, -0.07, -0.18, WIDTH + 0.07, 0.18)
    box(40, 0, 0, -0.15, WIDTH, 0.15)
    text(63, 0, "sub!", WIDTH / 2, 0)

    # well tie
    box(1, 0, 0, 3.63, WIDTH, 3.93)
    box(31, 0, -0.24, 1.75, WIDTH + 0.24, 4.17)
    text(63, 0, "well", WIDTH / 2, HEIGHT)

    # contacts
    for k in range(3):
        x = 0.16 + k * SITE
        for y in (0, HEIGHT):
            box(6, 0, x, y - 0.08, x + 0.16, y + 0.08)

    layout.write(str(path))


def remove_well_label(source, target):
    layout = db.Layout()
    layout.read(str(source))
    shapes = layout.top_cell().shapes(layout.layer(63, 0))
    labels = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "well"]
    if not labels:
        raise AssertionError(f"{source} has no well label to remove")
    for shape in labels:
        shapes.erase(shape)
    layout.write(str(target))


def run_check(tmp_path, gds, env=None):
    cdl = tmp_path / "av_tap.cdl"
    cdl.write_text(CDL)
    command = [sys.executable, str(CHECK), "--gds", str(gds), "--cdl", str(cdl),
               "--cell", "av_tap", "--run-dir", str(tmp_path / "runs")]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    if not lines:
        raise AssertionError(f"the tap check printed nothing: {result.stderr}")
    return result.returncode, lines


class TapCheck(unittest.TestCase):
    """The tap check on small trial layouts drawn here, each in a folder of its own."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-tapcheck-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)

    def test_trial_layout_passes(self):
        gds = self.tmp / "av_tap.gds"
        write_trial_gds(gds)
        code, lines = run_check(self.tmp, gds)
        self.assertEqual(lines[-1], "tap check: PASS", lines)
        self.assertEqual(code, 0)
        self.assertIn("ntap1: 1 extracted, 1 in schematic", lines)
        self.assertIn("ptap1: 1 extracted, 1 in schematic", lines)

    def test_missing_ntap1_fails(self):
        gds = self.tmp / "av_tap.gds"
        write_trial_gds(self.tmp / "full.gds")
        remove_well_label(self.tmp / "full.gds", gds)
        code, lines = run_check(self.tmp, gds)
        self.assertNotEqual(code, 0)
        self.assertTrue(lines[-1].startswith("tap check: FAIL:"), lines)
        self.assertIn("ntap1", lines[-1])
        self.assertNotIn("ptap1", lines[-1])
        self.assertIn("ntap1: 0 extracted, 1 in schematic", lines)

    def test_missing_gds_fails(self):
        code, lines = run_check(self.tmp, self.tmp / "absent.gds")
        self.assertNotEqual(code, 0)
        self.assertTrue(lines[-1].startswith("tap check: FAIL:"), lines)
        self.assertIn("absent.gds", lines[-1])

    def test_garbled_gds_fails(self):
        gds = self.tmp / "av_tap.gds"
        gds.write_bytes(b"this is not a stream file\n" * 40)
        code, lines = run_check(self.tmp, gds)
        self.assertNotEqual(code, 0)
        self.assertTrue(lines[-1].startswith("tap check: FAIL:"), lines)

    def test_missing_kit_fails(self):
        gds = self.tmp / "av_tap.gds"
        write_trial_gds(gds)
        env = dict(os.environ, PDK_ROOT=str(self.tmp / "nokit"))
        code, lines = run_check(self.tmp, gds, env=env)
        self.assertNotEqual(code, 0)
        self.assertTrue(lines[-1].startswith("tap check: FAIL:"), lines)


class NoTimeLimit(unittest.TestCase):
    """The deck's run is waited for to its end; only its own result decides."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-tapcheck-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)
        sys.path.insert(0, str(CHECK.parent))
        self.addCleanup(sys.path.remove, str(CHECK.parent))
        import tap_check
        self.module = tap_check

    def test_lvs_run_has_no_time_limit(self):
        finished = subprocess.CompletedProcess([], 0)
        with unittest.mock.patch.object(self.module.subprocess, "run", return_value=finished) as run:
            self.module.run_lvs(Path("run_lvs.py"), Path("a.gds"), Path("a.cdl"), "av_tap", self.tmp, "flat")
        run.assert_called_once()
        self.assertNotIn("timeout", run.call_args.kwargs)

    def test_log_without_the_match_line_fails(self):
        log = self.tmp / "av_tap.log"
        log.write_text("Extracting ntap1 device\nExtracting ptap1 device\n")
        with self.assertRaisesRegex(self.module.CheckError, "no comparison verdict"):
            self.module.read_verdict(log)

    def test_log_not_utf8_fails(self):
        log = self.tmp / "av_tap.log"
        log.write_bytes(b"Extracting ntap1 device\n\xff" + self.module.MATCH_LINE.encode() + b"\n")
        with self.assertRaisesRegex(self.module.CheckError, "av_tap.log line 2: LVS log is not UTF-8 text"):
            self.module.read_verdict(log)

    def test_cdl_not_utf8_fails(self):
        gds = self.tmp / "av_tap.gds"
        gds.write_bytes(b"")
        cdl = self.tmp / "av_tap.cdl"
        cdl.write_bytes(CDL.encode().replace(b".SUBCKT", b"\xff.SUBCKT"))
        with self.assertRaisesRegex(self.module.CheckError, "av_tap.cdl line 2: CDL is not UTF-8 text"):
            self.module.check_inputs(None, gds, cdl, "av_tap")

    def test_missing_deck_fails(self):
        with unittest.mock.patch.dict(os.environ, {"PDK_ROOT": str(self.tmp / "nokit")}):
            with self.assertRaisesRegex(self.module.CheckError, "LVS deck file run_lvs.py not found"):
                self.module.find_deck()


if __name__ == "__main__":
    unittest.main()
