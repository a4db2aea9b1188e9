import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "access_check.py"
TECH = ROOT / "tech" / "sg13g2.toml"
CASES = ROOT / "tests" / "cases" / "access"


def point(pin, x, y, metal1, metal2):
    return f"point av_probe {pin} {x} {y} m1={metal1} m2={metal2}"


def pin(name, count):
    return f"pin av_probe {name} {count}"


def probe(*lines):
    return "\n".join(["cell av_probe width=2.880 height=3.780", *lines]) + "\n"


PIN_A = [point("A", "0.960", "2.520", 6, 2), point("A", "0.960", "2.940", 7, 2)]


def with_bad_byte(text, path, line):
    """text written to path with a byte that is not UTF-8 at the start of the given line"""
    lines = text.encode().split(b"\n")
    lines[line - 1] = b"\xff" + lines[line - 1]
    path.write_bytes(b"\n".join(lines))
    return path


class AccessCheck(unittest.TestCase):
    """The access check run as a program on small reports."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-access-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)

    def write(self, text, name="av_probe.access"):
        path = self.tmp / name
        path.write_text(text)
        return path

    def run_check(self, *arguments):
        result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                                cwd=ROOT, capture_output=True, text=True)
        return result.returncode, result.stdout.splitlines(), result.stderr

    def check(self, *reports):
        code, lines, _ = self.run_check("--tech", TECH, *reports)
        return code, lines

    def assert_passes(self, *reports):
        code, lines = self.check(*reports)
        self.assertEqual((code, lines[-1:]), (0, ["ACCESS PASS"]), lines)
        return lines

    def assert_fails(self, start, *reports):
        code, lines = self.check(*reports)
        self.assertEqual((code, lines[-1:]), (1, ["ACCESS FAIL"]), lines)
        self.assertTrue(any(line.startswith(start) for line in lines), lines)
        return lines

    def test_two_cells_pass(self):
        lines = self.assert_passes(CASES / "av_tiehi.access", CASES / "av_tielo.access")
        self.assertEqual(lines, ["access: 2 cells, 2 pins, least 2 points (av_tiehi L_HI)", "ACCESS PASS"])

    def test_cell_without_pins_passes(self):
        lines = self.assert_passes(CASES / "av_tap.access")
        self.assertEqual(lines[0], "access: 1 cell, 0 pins")

    def test_points_on_track_pass(self):
        self.assert_passes(self.write(probe(
            point("A", "1.440", "2.940", 7, 3), point("A", "2.400", "0.840", 2, 5), pin("A", 2))))

    def test_off_metal2_track_fails(self):
        report = self.write(probe(point("A", "0.965", "2.520", 6, 2), PIN_A[1], pin("A", 2)))
        self.assert_fails("off track: av_probe A 0.965 2.520", report)

    def test_off_metal1_track_fails(self):
        report = self.write(probe(PIN_A[0], point("A", "0.960", "2.945", 7, 2), pin("A", 2)))
        self.assert_fails("off track: av_probe A 0.960 2.945", report)

    def test_one_point_fails_and_two_pass(self):
        lines = self.assert_fails("few points: av_probe A", self.write(probe(PIN_A[0], pin("A", 1))))
        self.assertIn("access: 1 cell, 1 pin, least 1 point (av_probe A)", lines)
        self.assert_passes(self.write(probe(*PIN_A, pin("A", 2))))

    def test_least_pin_in_either_order(self):
        three = [point("B", "1.920", f"{0.42 * row:.3f}", row, 4) for row in (2, 3, 4)] + [pin("B", 3)]
        two = PIN_A + [pin("A", 2)]
        for blocks in ((three, two), (two, three)):
            with self.subTest(first=blocks[0][-1]):
                lines = self.assert_passes(self.write(probe(*blocks[0], *blocks[1])))
                self.assertEqual(lines[0], "access: 1 cell, 2 pins, least 2 points (av_probe A)")

        # a tie goes to the pin given first
        other = [point("C", "2.400", "1.680", 4, 5), point("C", "2.400", "2.100", 5, 5), pin("C", 2)]
        for blocks, least in (((two, other), "A"), ((other, two), "C")):
            with self.subTest(least=least):
                lines = self.assert_passes(self.write(probe(*blocks[0], *blocks[1])))
                self.assertEqual(lines[0], f"access: 1 cell, 2 pins, least 2 points (av_probe {least})")

    def test_edge_tracks_fail(self):
        for x, metal2 in (("0.000", 0), ("2.880", 6)):
            with self.subTest(x=x):
                report = self.write(probe(PIN_A[0], point("A", x, "2.940", 7, metal2), pin("A", 2)))
                self.assert_fails(f"edge track: av_probe A {x} 2.940", report)

    def test_rail_tracks_fail(self):
        for y, metal1 in (("0.420", 1), ("3.360", 8)):
            with self.subTest(y=y):
                report = self.write(probe(PIN_A[0], point("A", "0.960", y, metal1, 2), pin("A", 2)))
                self.assert_fails(f"rail track: av_probe A 0.960 {y}, Metal1 track {metal1}", report)

    def test_unreadable_reports_fail(self):
        empty = self.write("", "empty.access")
        short = self.write(probe(*PIN_A, pin("A", 2), "pin av_probe B"), "short.access")
        missing = self.tmp / "absent.access"
        for report, start in (
            (empty, f"{empty}: empty report"),
            (CASES / "garbled.access", f"{CASES / 'garbled.access'} line 4: unknown keyword"),
            (short, f"{short} line 5: pin line has 3 fields"),
            (missing, f"{missing}: cannot read report"),
        ):
            with self.subTest(report.name):
                self.assert_fails(start, report)

    def test_report_not_utf8_fails(self):
        report = with_bad_byte(probe(*PIN_A, pin("A", 2)), self.tmp / "av_probe.access", 3)
        self.assert_fails(f"{report} line 3: report is not UTF-8 text (byte 0xff at column 1)", report)

    def test_tech_file_not_utf8_or_not_toml_fails(self):
        report = CASES / "av_tiehi.access"
        text = TECH.read_text()
        for name, says, write in (
            ("not_utf8.toml", "line 2: tech file is not UTF-8 text", lambda path: with_bad_byte(text, path, 2)),
            ("garbled.toml", "is not valid TOML", lambda path: path.write_text("[metal1\npitch = 0.42\n")),
        ):
            with self.subTest(name):
                tech = self.tmp / name
                write(tech)
                code, lines, message = self.run_check("--tech", tech, report)
                self.assertEqual((code, lines), (2, []))
                self.assertIn(str(tech), message)
                self.assertIn(says, message)
                self.assertIn("line 1" if name == "garbled.toml" else "line 2", message)
                self.assertNotIn("Traceback", message)

    def test_metal1_index_disagrees(self):
        report = self.write(probe(point("A", "0.960", "2.520", 5, 2), PIN_A[1], pin("A", 2)))
        self.assert_fails("track index: av_probe A 0.960 2.520, m1=5", report)

    def test_pin_count_disagrees(self):
        self.assert_fails("pin count: av_probe A", self.write(probe(*PIN_A, pin("A", 3))))

    def test_cell_line_missing(self):
        report = self.write("\n".join(PIN_A + [pin("A", 2)]) + "\n")
        self.assert_fails(f"{report}: no cell line", report)

    def test_command_line_errors(self):
        report = CASES / "av_tiehi.access"
        no_pitch = self.write('[site]\nheight = 3.78\n', "no_pitch.toml")
        for name, arguments in (
            ("no tech", [report]),
            ("no reports", ["--tech", TECH]),
            ("missing tech", ["--tech", self.tmp / "nokit" / "sg13g2.toml", report]),
            ("no pitches", ["--tech", no_pitch, report]),
        ):
            with self.subTest(name):
                code, lines, message = self.run_check(*arguments)
                self.assertEqual((code, lines), (2, []))
                self.assertTrue(message.strip(), name)


if __name__ == "__main__":
    unittest.main()


class AccessAgainstLef(unittest.TestCase):
    """The report read beside the cell's LEF."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-access-lef-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)

    def run_check(self, report, lef_folder):
        result = subprocess.run([sys.executable, str(CHECK), "--tech", str(TECH), "--lef", str(lef_folder), str(report)],
                                cwd=ROOT, capture_output=True, text=True)
        return result.returncode, result.stdout.splitlines()

    def report(self, text):
        path = self.tmp / "av_tiehi.access"
        path.write_text(text)
        return path

    def test_landings_inside_the_pin_pass(self):
        code, lines = self.run_check(CASES / "av_tiehi.access", CASES / "lef")
        self.assertEqual((code, lines[-1]), (0, "ACCESS PASS"), lines)

    def test_landing_outside_the_pin_fails(self):
        text = (CASES / "av_tiehi.access").read_text().replace("0.960 2.520 m1=6 m2=2", "0.480 2.520 m1=6 m2=1")
        code, lines = self.run_check(self.report(text), CASES / "lef")
        self.assertEqual(code, 1, lines)
        self.assertTrue(any(line.startswith("landing outside the pin: av_tiehi L_HI 0.480 2.520") for line in lines), lines)

    def test_signal_pin_without_pin_line_fails(self):
        text = "cell av_tiehi width=1.440 height=3.780\n"
        code, lines = self.run_check(self.report(text), CASES / "lef")
        self.assertEqual(code, 1, lines)
        self.assertTrue(any(line.startswith("no pin line: av_tiehi L_HI is a signal pin") for line in lines), lines)

    def test_missing_lef_fails(self):
        code, lines = self.run_check(CASES / "av_tiehi.access", self.tmp)
        self.assertEqual(code, 1, lines)
        self.assertTrue(any("cannot read LEF" in line for line in lines), lines)

    def test_lef_not_utf8_or_cut_short_fails(self):
        text = (CASES / "lef" / "av_tiehi.lef").read_text()
        lef = self.tmp / "av_tiehi.lef"
        for name, says, write in (
            ("not UTF-8", f"{lef} line 17: LEF is not UTF-8 text (byte 0xff at column 1)", lambda: with_bad_byte(text, lef, 17)),
            ("ends after PIN", f"{lef} line 12: the LEF ends after PIN", lambda: lef.write_text(text.split(" L_HI\n")[0])),
            ("short RECT", f"{lef} line 18: a RECT of pin L_HI does not parse",
             lambda: lef.write_text(text.replace("RECT 0.815 2.835 1.105 3.045 ;", "RECT 0.815 2.835 ;"))),
        ):
            with self.subTest(name):
                write()
                code, lines = self.run_check(CASES / "av_tiehi.access", self.tmp)
                self.assertEqual((code, lines[-1]), (1, "ACCESS FAIL"), lines)
                self.assertIn(says, lines)

    def test_lef_of_another_cell_fails(self):
        (self.tmp / "av_tiehi.lef").write_text((CASES / "lef" / "av_tiehi.lef").read_text().replace("av_tiehi", "av_other"))
        code, lines = self.run_check(CASES / "av_tiehi.access", self.tmp)
        self.assertEqual(code, 1, lines)
        self.assertTrue(any("no macro av_tiehi" in line for line in lines), lines)
