import os
import shutil
import subprocess
import sys
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "block_drc"
CASES = ROOT / "tests" / "cases" / "block_drc"
METAL1 = (8, 0)
RUN_LOG = "drc_run_2026_12_21_08_10_00.log"
DONE = {"gcd_gcd_metal1.log": "part_metal1.log", "gcd_gcd_sg13g2_maximal.log": "part_maximal.log"}
sys.path.insert(0, str(ROOT / "tests"))
from deck_crash import crashing_environment  # noqa: E402
from run_folders import fresh_folder  # noqa: E402


def fresh(name):
    return fresh_folder(RUNS / name)


def metal1_block(path, top, width_um):
    """one Metal1 rectangle width_um wide and 2 um long"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, width_um, 2.0))
    layout.write(str(path))


def report(path, top, markers):
    """a report database with the rules of markers, each with that many boxes"""
    database = rdb.ReportDatabase("block_drc")
    database.top_cell_name = top
    cell = database.create_cell(top)
    for rule, count in markers.items():
        category = database.create_category(rule)
        for index in range(count):
            item = database.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(db.DBox(index, 0, index + 0.1, 0.1))
    database.save(str(path))


def check(*arguments, env=None):
    command = [sys.executable, str(ROOT / "checks" / "block_drc.py"), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    return result.returncode, result.stdout + result.stderr


def run_folder(name, run_log, parts=DONE, reports=("gcd_gcd_full.lyrdb",)):
    """a finished run folder of the deck from the logs in tests/cases/block_drc, with clean reports"""
    folder = fresh(f"judge/{name}")
    if run_log is not None:
        shutil.copy(CASES / run_log, folder / RUN_LOG)
    for target, source in parts.items():
        shutil.copy(CASES / source, folder / target)
    for name in reports:
        report(folder / name, "gcd", {"M1.b": 0})
    return folder


class KitDeck(unittest.TestCase):
    """checks/block_drc.py with the kit's deck on two small blocks of Metal1"""

    @classmethod
    def setUpClass(cls):
        folder = fresh("deck")
        # M1.a asks for 0.16 um: 0.16 is clean and 0.155 one grid step narrower
        cases = {"wide": 0.16, "narrow": 0.155}
        for name, width in cases.items():
            metal1_block(folder / f"{name}.gds", f"block_{name}", width)
        with ThreadPoolExecutor(len(cases)) as pool:
            runs = {name: pool.submit(check, "--gds", folder / f"{name}.gds", "--top", f"block_{name}",
                                      "--run-dir", folder / name) for name in cases}
            cls.results = {name: run.result() for name, run in runs.items()}

    def test_rule_width_passes(self):
        code, out = self.results["wide"]
        self.assertEqual(code, 0, out)
        self.assertIn("block DRC: PASS", out)

    def test_one_step_narrower_fails_on_its_rule(self):
        code, out = self.results["narrow"]
        self.assertEqual(code, 1, out)
        self.assertRegex(out, r"(?m)^M1\.a: 1$")
        self.assertRegex(out, r"block DRC: FAIL: \d+ markers of \d+ rules")


class CrashedPart(unittest.TestCase):
    """the kit's deck with its extra rules crashed by a stand-in klayout, in parts at once and one
    at a time; the deck itself prints a pass after the first"""

    @classmethod
    def setUpClass(cls):
        folder = fresh("crashed")
        metal1_block(folder / "block.gds", "block_wide", 0.16)
        env = dict(os.environ, **crashing_environment("sg13g2_maximal.drc"))
        with ThreadPoolExecutor(2) as pool:
            runs = {jobs: pool.submit(check, "--gds", folder / "block.gds", "--top", "block_wide", "--run-dir",
                                      folder / f"jobs{jobs}", "--jobs", jobs, env=env) for jobs in (8, 1)}
            cls.results = {jobs: run.result() for jobs, run in runs.items()}

    def test_parts_at_once(self):
        code, out = self.results[8]
        self.assertEqual(code, 1, out)
        self.assertIn("block DRC: FAIL: the deck's part sg13g2_maximal crashed (exit status 11)", out)
        self.assertNotIn("PASS", out)

    def test_one_part_at_a_time(self):
        code, out = self.results[1]
        self.assertEqual(code, 1, out)
        self.assertIn("block DRC: FAIL: the deck's part sg13g2_maximal crashed (exit status 11)", out)
        self.assertIn("is cut short", out)


class RunLog(unittest.TestCase):
    """finished run folders judged by --judge: the deck's run log, each part's log and the reports"""

    def judge(self, folder):
        return check("--judge", folder, "--top", "gcd")

    def test_clean_run_passes(self):
        code, out = self.judge(run_folder("clean", "run_clean.log"))
        self.assertEqual(code, 0, out)
        self.assertIn("deck run time: 83.8 s, 2 parts", out)
        self.assertIn("block DRC: PASS", out)

    def test_crashed_part_is_named(self):
        folder = run_folder("crashed", "run_crashed.log",
                            {"gcd_gcd_metal1.log": "part_metal1.log", "gcd_gcd_sg13g2_maximal.log": "part_maximal_cut.log"},
                            ("gcd_gcd_full.lyrdb", "gcd_gcd_sg13g2_maximal.lyrdb"))
        code, out = self.judge(folder)
        self.assertEqual(code, 1, out)
        self.assertIn("block DRC: FAIL: the deck's part sg13g2_maximal crashed (exit status 11) (see ", out)

    def test_crash_without_a_part_log_is_named(self):
        code, out = self.judge(run_folder("crashed_early", "run_crashed.log", {"gcd_gcd_metal1.log": "part_metal1.log"}))
        self.assertEqual(code, 1, out)
        self.assertIn("FAIL: the deck's part sg13g2_maximal crashed (exit status 11) (see ", out)

    def test_two_crashed_parts_in_either_order(self):
        lines = (CASES / "run_two_crashed.log").read_text().splitlines(keepends=True)
        crashes = [index for index, line in enumerate(lines) if "generated an exception" in line]
        self.assertEqual(len(crashes), 2)
        swapped = list(lines)
        swapped[crashes[0]], swapped[crashes[1]] = lines[crashes[1]], lines[crashes[0]]
        for name, text in (("first", "".join(lines)), ("second", "".join(swapped))):
            with self.subTest(order=name):
                folder = run_folder(f"two_crashed_{name}", None,
                                    {"gcd_gcd_metal1.log": "part_metal1_cut.log",
                                     "gcd_gcd_sg13g2_maximal.log": "part_maximal_cut.log"})
                (folder / RUN_LOG).write_text(text)
                code, out = self.judge(folder)
                self.assertEqual(code, 1, out)
                self.assertIn("the deck's part sg13g2_maximal crashed (exit status 11)", out)
                self.assertIn("the deck's part metal1 crashed (A process in the process pool", out)
                self.assertNotIn("did not finish", out)

    def test_unfinished_part_without_a_line_fails(self):
        folder = run_folder("silent", "run_clean.log",
                            {"gcd_gcd_metal1.log": "part_metal1.log", "gcd_gcd_sg13g2_maximal.log": "part_maximal_cut.log"})
        code, out = self.judge(folder)
        self.assertEqual(code, 1, out)
        self.assertIn("the deck's part sg13g2_maximal did not finish (gcd_gcd_sg13g2_maximal.log ends before its "
                      "completion line) and the run log holds no line for it", out)

    def test_run_without_the_extra_rules_fails(self):
        code, out = self.judge(run_folder("no_extra", "run_clean.log", {"gcd_gcd_metal1.log": "part_metal1.log"}))
        self.assertEqual(code, 1, out)
        self.assertIn("the deck ran no part sg13g2_maximal", out)

    def test_run_log_cut_short_fails(self):
        code, out = self.judge(run_folder("cut", "run_cut.log"))
        self.assertEqual(code, 1, out)
        self.assertIn("is cut short: it ends before the deck's total run time", out)

    def test_missing_run_log_fails(self):
        code, out = self.judge(run_folder("missing", None))
        self.assertEqual(code, 1, out)
        self.assertIn("the deck's run log (drc_run_*.log) is missing", out)

    def test_two_run_logs_fail(self):
        folder = run_folder("two_logs", "run_clean.log")
        shutil.copy(CASES / "run_clean.log", folder / "drc_run_2026_12_21_09_00_00.log")
        code, out = self.judge(folder)
        self.assertEqual(code, 1, out)
        self.assertIn("holds 2 run logs of the deck", out)

    def test_unparsed_line_fails(self):
        code, out = self.judge(run_folder("garbled", "run_garbled.log"))
        self.assertEqual(code, 1, out)
        self.assertRegex(out, r"drc_run_2026_12_21_08_10_00\.log line 3 does not parse: Traceback")

    def test_run_log_not_utf8_fails(self):
        folder = run_folder("not_utf8", None)
        (folder / RUN_LOG).write_bytes((CASES / "run_clean.log").read_bytes().replace(b"KLayout", b"KL\xffyout", 1))
        code, out = self.judge(folder)
        self.assertEqual(code, 1, out)
        self.assertIn("line 1: the deck's run log is not UTF-8 text", out)

    def test_crash_with_one_report_fails(self):
        # the deck's merge left one report, as when the crashed part wrote none
        code, out = self.judge(run_folder("one_report", "run_crashed.log"))
        self.assertEqual(code, 1, out)
        self.assertIn("sg13g2_maximal crashed", out)

    def test_clean_log_with_two_reports_fails(self):
        code, out = self.judge(run_folder("two_reports", "run_clean.log",
                                          reports=("gcd_gcd_full.lyrdb", "gcd_gcd_metal1.lyrdb")))
        self.assertEqual(code, 1, out)
        self.assertIn("the deck left 2 reports", out)

    def test_missing_run_folder_fails(self):
        code, out = check("--judge", RUNS / "judge" / "no_such_folder")
        self.assertEqual(code, 1, out)
        self.assertIn("run folder not found", out)


class Inputs(unittest.TestCase):
    def test_missing_gds_fails(self):
        folder = fresh("missing")
        code, out = check("--gds", folder / "none.gds", "--top", "block", "--run-dir", folder / "run")
        self.assertEqual(code, 1)
        self.assertIn("block DRC: FAIL: GDS not found", out)

    def test_threads_below_one_fail(self):
        folder = fresh("threads")
        metal1_block(folder / "block.gds", "block_wide", 0.16)
        code, out = check("--gds", folder / "block.gds", "--top", "block_wide", "--run-dir", folder / "run",
                          "--threads", 0)
        self.assertEqual(code, 2, out)
        self.assertIn("--threads must be at least 1", out)
        self.assertFalse((folder / "run").exists())

    def test_wrong_top_cell_fails(self):
        folder = fresh("wrong_top")
        metal1_block(folder / "block.gds", "block_wide", 0.16)
        code, out = check("--gds", folder / "block.gds", "--top", "nokit_top", "--run-dir", folder / "run")
        self.assertEqual(code, 1)
        self.assertIn("block DRC: FAIL:", out)
        self.assertNotIn("PASS", out)

    def test_markers_of_two_rules_in_either_order(self):
        folder = fresh("raw")
        for name, markers in (("first", {"M1.b": 1, "M2.a": 3}), ("second", {"M2.a": 1, "M1.b": 3})):
            with self.subTest(case=name):
                report(folder / f"{name}.lyrdb", "block", markers)
                code, out = check("--raw", folder / f"{name}.lyrdb")
                self.assertEqual(code, 1, out)
                for rule, count in markers.items():
                    self.assertRegex(out, rf"(?m)^{rule}: {count}$")
                self.assertIn("block DRC: FAIL: 4 markers of 2 rules", out)

    def test_report_without_markers_passes(self):
        folder = fresh("raw_clean")
        report(folder / "clean.lyrdb", "block", {"M1.b": 0})
        code, out = check("--raw", folder / "clean.lyrdb")
        self.assertEqual(code, 0, out)

    def test_report_without_rules_fails(self):
        folder = fresh("raw_empty")
        report(folder / "empty.lyrdb", "block", {})
        code, out = check("--raw", folder / "empty.lyrdb")
        self.assertEqual(code, 1, out)
        self.assertIn("holds no rule", out)

    def test_garbled_and_missing_reports_fail(self):
        folder = fresh("raw_bad")
        (folder / "cut.lyrdb").write_text("<?xml version=\"1.0\"?>\n<report-database>\n <categories>\n")
        for name, says in (("cut.lyrdb", "is not a report database"), ("none.lyrdb", "report not found")):
            with self.subTest(case=name):
                code, out = check("--raw", folder / name)
                self.assertEqual(code, 1, out)
                self.assertIn(says, out)


if __name__ == "__main__":
    unittest.main()
