import os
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
STUB = CASES / "openroad_stub"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/nokit"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef")


def with_bad_byte(source, target, line):
    """a copy of source with a byte that is not UTF-8 at the start of the given line"""
    lines = Path(source).read_bytes().split(b"\n")
    lines[line - 1] = b"\xff" + lines[line - 1]
    Path(target).write_bytes(b"\n".join(lines))
    return target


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
        self.assertIn(f"{CASES / 'garbled.raw'} line 11: does not parse", error)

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


class Inputs(unittest.TestCase):
    """Inputs that are not UTF-8, and a database that OpenROAD cannot read told from a crash of the
    probe, with tests/cases/block_access/openroad_stub standing in for openroad where it can."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-block-access-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)
        self.odb = self.tmp / "6_final.odb"
        self.odb.write_bytes(b"stand-in database\n")
        self.out = self.tmp / "access.txt"
        self.out.write_text("ACCESS PASS: 1 avrow signal pins, the least with 2 on-grid points\n")

    def run_check(self, read="ok", probe="ok", pending=CASES / "pending_none.txt", raw=None, openroad=STUB):
        env = dict(os.environ, AVROW_STUB_READ=read, AVROW_STUB_PROBE=probe, AVROW_STUB_RAW=str(CASES / "two_points.raw"))
        arguments = [sys.executable, str(CHECK), "--odb", str(self.odb), "--pending", str(pending),
                     "--run-dir", str(self.tmp / "run"), "--out", str(self.out), "--openroad", str(openroad)]
        if raw is not None:
            arguments += ["--raw", str(raw)]
        result = subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertNotIn("Traceback", result.stderr)
        return result.returncode, result.stdout.splitlines(), result.stderr

    def assert_fails(self, says, **arguments):
        code, lines, error = self.run_check(**arguments)
        self.assertEqual((code, lines), (1, ["ACCESS FAIL"]), error)
        self.assertIn(says, error)
        self.assertEqual(len(error.splitlines()), 1, error)
        self.assertFalse(self.out.exists(), "the earlier report is still there")
        return error

    def test_stand_in_passes_and_writes_the_report(self):
        code, lines, _ = self.run_check()
        self.assertEqual(code, 0, lines)
        self.assertEqual(self.out.read_text().splitlines()[-1], lines[-1])

    def test_database_that_does_not_read_is_named(self):
        for read, ending in (("crash", "killed by SIGSEGV"), ("error", "exit 1")):
            with self.subTest(read=read):
                self.out.write_text("ACCESS PASS\n")
                error = self.assert_fails("OpenROAD cannot read the database, which is damaged or cut short", read=read)
                self.assertIn(ending, error)

    def test_crash_of_the_probe_is_its_own(self):
        error = self.assert_fails("the OpenROAD probe crashed (killed by SIGSEGV) on a database that OpenROAD reads "
                                  "alone without error", probe="crash")
        self.assertNotIn("damaged", error)

    def test_probe_that_cannot_read_the_database_says_so(self):
        self.assert_fails("the probe cannot read the database, which OpenROAD read alone without error",
                          probe="unreadable")

    def test_missing_openroad_fails(self):
        self.assert_fails("not found on PATH", openroad=self.tmp / "noopenroad")

    def test_half_length_database_is_named(self):
        # a small block of the kit's inverters, written by OpenROAD and cut to half its length
        definition = self.tmp / "small.def"
        definition.write_text("\n".join(
            ["VERSION 5.8 ;", "DESIGN dds ;", "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 20000 20000 ) ;",
             "COMPONENTS 40 ;", *(f"- i{n} sg13g2_inv_1 ;" for n in range(40)), "END COMPONENTS", "END DESIGN", ""]))
        script = self.tmp / "write.tcl"
        whole = self.tmp / "whole.odb"
        script.write_text(f"read_lef {KIT_LEF / 'sg13g2_tech.lef'}\nread_lef {KIT_LEF / 'sg13g2_stdcell.lef'}\n"
                          f"read_def {definition}\nwrite_db {whole}\n")
        written = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)
        self.assertEqual(written.returncode, 0, written.stdout + written.stderr)
        data = whole.read_bytes()
        self.odb.write_bytes(data[:len(data) // 2])
        error = self.assert_fails("OpenROAD cannot read the database, which is damaged or cut short", openroad="openroad")
        self.assertIn("ORD-0054", error)

    def test_pending_list_not_utf8_fails(self):
        pending = with_bad_byte(CASES / "pending_tielo.txt", self.tmp / "pending", 1)
        self.assert_fails(f"{pending} line 1: pending list is not UTF-8 text (byte 0xff at column 1)", pending=pending)

    def test_probe_report_not_utf8_fails(self):
        raw = with_bad_byte(CASES / "two_points.raw", self.tmp / "bad.raw", 10)
        self.assert_fails(f"{raw} line 10: probe report is not UTF-8 text", raw=raw)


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
