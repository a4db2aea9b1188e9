import subprocess
import sys
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "block_drc"
METAL1 = (8, 0)
sys.path.insert(0, str(ROOT / "tests"))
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


def check(*arguments):
    command = [sys.executable, str(ROOT / "checks" / "block_drc.py"), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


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


class Inputs(unittest.TestCase):
    def test_missing_gds_fails(self):
        folder = fresh("missing")
        code, out = check("--gds", folder / "none.gds", "--top", "block", "--run-dir", folder / "run")
        self.assertEqual(code, 1)
        self.assertIn("block DRC: FAIL: GDS not found", out)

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
