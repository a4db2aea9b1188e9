import re
import subprocess
import sys
import tempfile
import unittest
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "block_access.py"
CASES = ROOT / "tests" / "cases" / "block_access"


class BlockAccess(unittest.TestCase):
    """The block pin-access check judging probe reports from tests/cases/block_access."""

    def run_check(self, raw, pending="pending_none.txt", masters="", odb="build/dds/6_final.odb"):
        arguments = [sys.executable, str(CHECK), "--odb", odb, "--pending", str(CASES / pending), "--masters", masters]
        if raw is not None:
            arguments += ["--raw", str(CASES / raw)]
        with tempfile.TemporaryDirectory() as run_dir:
            arguments += ["--run-dir", run_dir]
            result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
        return result.returncode, result.stdout.splitlines(), result.stderr

    def summary_row(self, lines, master, pin):
        start = lines.index("## on-grid points by master and pin")
        for line in lines[start:]:
            fields = line.split()
            if fields[:2] == [master, pin]:
                return fields[2:]
        self.fail(f"no summary row for {master} {pin}")

    # the limit of two on-grid points
    def test_one_point_off_metal2_track_misses(self):
        code, lines, _ = self.run_check("one_point_x.raw")
        self.assertEqual((code, lines[-1]), (1, "ACCESS FAIL: 1 problems"), lines)
        self.assertIn("FAIL t0 (av_tielo) L_LO: 1 on-grid points, 2 needed, and signoff/pending has no row access:av_tielo/L_LO", lines)

    def test_one_point_off_metal1_track_misses(self):
        code, lines, _ = self.run_check("one_point_y.raw")
        self.assertEqual(code, 1, lines)
        self.assertEqual(self.summary_row(lines, "av_tielo", "L_LO"), ["1", "1", "1", "1", "t0"])

    def test_two_points_pass(self):
        code, lines, _ = self.run_check("two_points.raw")
        self.assertEqual((code, lines[-1]), (0, "ACCESS PASS: 1 avrow signal pins, the least with 2 on-grid points"), lines)

    def test_listed_miss_passes_and_is_printed(self):
        code, lines, _ = self.run_check("one_point_x.raw", pending="pending_tielo.txt")
        self.assertEqual(code, 0, lines)
        self.assertIn("listed miss: t0 (av_tielo) L_LO: 1 on-grid points, 2 needed", lines)

    def test_row_without_a_miss_fails(self):
        code, lines, _ = self.run_check("two_points.raw", pending="pending_tielo.txt")
        self.assertEqual(code, 1, lines)
        self.assertIn("FAIL signoff/pending row access:av_tielo/L_LO: every such pin has 2 or more on-grid points", lines)

    def test_row_for_a_pin_not_in_the_block_fails(self):
        code, lines, _ = self.run_check("kit_beside.raw", pending="pending_spare.txt")
        self.assertEqual(code, 1, lines)
        self.assertIn("FAIL signoff/pending row access:av_spare_x2n2/A: the block has no such pin", lines)

    def test_access_row_without_a_pin_fails(self):
        code, lines, error = self.run_check("two_points.raw", pending="pending_garbled.txt")
        self.assertEqual((code, lines[-1]), (1, "ACCESS FAIL"), lines)
        self.assertIn("access:<master>/<pin>", error)

    # the worst pin in either order
    def test_worst_named_when_it_comes_second(self):
        code, lines, _ = self.run_check("worst_second.raw")
        self.assertEqual((code, lines[-1]), (0, "ACCESS PASS: 2 avrow signal pins, the least with 2 on-grid points"), lines)
        self.assertEqual(self.summary_row(lines, "av_spare_x2n2", "A"), ["2", "2", "2.5", "3", "spare_1"])

    def test_worst_named_when_it_comes_first(self):
        code, lines, _ = self.run_check("worst_first.raw")
        self.assertEqual((code, lines[-1]), (0, "ACCESS PASS: 2 avrow signal pins, the least with 2 on-grid points"), lines)
        self.assertEqual(self.summary_row(lines, "av_spare_x2n2", "A"), ["2", "2", "2.5", "3", "spare_1"])

    # cells in the block
    def test_drawn_master_without_instance_fails(self):
        code, lines, _ = self.run_check("two_points.raw", masters="av_tielo av_tap")
        self.assertEqual(code, 1, lines)
        self.assertIn("FAIL av_tap: no instance in the block", lines)
        self.assertNotIn("FAIL av_tielo: no instance in the block", lines)

    def test_spare_input_without_net_fails(self):
        code, lines, _ = self.run_check("input_without_net.raw")
        self.assertEqual(code, 1, lines)
        self.assertIn("FAIL spare_0/A: an input of av_spare_x2n2 without a net", lines)

    def test_block_without_avrow_pins_fails(self):
        code, lines, _ = self.run_check("kit_only.raw")
        self.assertEqual(code, 1, lines)
        self.assertIn("FAIL no avrow instance has a signal pin in the block", lines)

    def test_kit_pin_with_one_point_is_shown_not_judged(self):
        code, lines, _ = self.run_check("kit_beside.raw")
        self.assertEqual(code, 0, lines)
        self.assertEqual(self.summary_row(lines, "sg13g2_nand2_1", "A"), ["1", "1", "1", "1", "n0"])

    # inputs that must fail
    def test_missing_database_fails(self):
        code, lines, error = self.run_check(None, odb="build/nothing_here.odb")
        self.assertEqual((code, lines), (1, ["ACCESS FAIL"]))
        self.assertIn("build/nothing_here.odb: no such database", error)

    def test_empty_database_fails(self):
        with tempfile.NamedTemporaryFile(suffix=".odb") as empty:
            code, lines, error = self.run_check(None, odb=empty.name)
        self.assertEqual((code, lines), (1, ["ACCESS FAIL"]))
        self.assertIn("the database is empty", error)

    def test_line_that_does_not_parse_fails(self):
        code, lines, error = self.run_check("garbled.raw")
        self.assertEqual((code, lines), (1, ["ACCESS FAIL"]))
        self.assertIn("line 11: does not parse", error)

    def test_report_without_end_fails(self):
        code, lines, error = self.run_check("no_end.raw")
        self.assertEqual(code, 1)
        self.assertIn("t0/L_LO has 1 of its 2 points", error)

    def test_report_cut_after_a_whole_pin_fails(self):
        code, _, error = self.run_check("truncated_after_pin.raw")
        self.assertEqual(code, 1)
        self.assertIn("the report ends before its END line", error)

    def test_types_against_tracks_fail(self):
        code, _, error = self.run_check("types_disagree.raw")
        self.assertEqual(code, 1)
        self.assertIn("the point at (960, 1260) is on the tracks, but OpenROAD's types are 0 and 2", error)

    def test_point_outside_its_pin_fails(self):
        code, _, error = self.run_check("outside_pin.raw")
        self.assertEqual(code, 1)
        self.assertIn("a point at (1440, 1260) lies outside the pin", error)


class CommittedReport(unittest.TestCase):
    """The committed block report against a count by hand from the cell's LEF."""

    def test_tie_low_matches_track_crossings_in_its_lef(self):
        # Metal1 tracks at y = j * 0.42 um and Metal2 tracks at x = k * 0.48 um that cross inside
        # one of L_LO's Metal1 rectangles, in the cell's own frame (R0)
        lef = (ROOT / "lef" / "av_tielo.lef").read_text()
        pin = re.search(r"PIN L_LO(.*?)END L_LO", lef, re.S).group(1)
        rects = [[Decimal(v) for v in m.groups()] for m in re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;", pin)]
        crossings = set()
        for x0, y0, x1, y1 in rects:
            for k in range(0, 4):
                for j in range(0, 10):
                    x, y = Decimal("0.48") * k, Decimal("0.42") * j
                    if x0 <= x <= x1 and y0 <= y <= y1:
                        crossings.add((x, y))
        self.assertEqual(crossings, {(Decimal("0.96"), Decimal("0.84")), (Decimal("0.96"), Decimal("1.26"))})

        report = (ROOT / "block" / "dds" / "access.txt").read_text().splitlines()
        rows = [line.split() for line in report if line.startswith("av_tielo ") and " L_LO " in line]
        self.assertTrue(rows, "no av_tielo L_LO row in block/dds/access.txt")
        instances, least, median, most = rows[-1][2:6]
        self.assertEqual((least, median, most), (str(len(crossings)),) * 3)


if __name__ == "__main__":
    unittest.main()
