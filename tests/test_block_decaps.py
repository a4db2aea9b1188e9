import os
import re
import shutil
import subprocess
import sys
import unittest
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block_decaps"
RUNS = ROOT / "build" / "tests" / "block_decaps"
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests"))
from run_folders import fresh_folder  # noqa: E402

import block_decaps  # noqa: E402
from block_decaps import DecapError  # noqa: E402

# gate area (w times l of both devices) of each decap's extracted netlist, at the 12.5 fF per um2 of gate
# that both thin-oxide devices hold in the library's decap bench
HAND_FF = {"av_decap_6": (1.24 + 0.6) * 1.63 * 12.5, "sg13g2_decap_4": (1.0 + 0.42) * 1.0 * 12.5}
# the kit's own Liberty at typ_1p20V_25C: cell_leakage_power of sg13g2_decap_4 in pW, over 1.2 V
KIT_LEAK_NA = {"sg13g2_decap_4": 395.59 / 1.2 / 1000}


def database(name, case):
    """the case's DEF as a database in a fresh run folder"""
    folder = fresh_folder(RUNS / name)
    odb = folder / f"{case}.odb"
    lefs = " ".join(str(ROOT / "lef" / f"av_decap_{sites}.lef") for sites in (6, 12, 24))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(CASES / "to_odb.tcl")], cwd=folder,
                            env=dict(os.environ, AVROW_LEFS=lefs, AVROW_DEF=str(CASES / f"{case}.def"),
                                     AVROW_ODB=str(odb)), capture_output=True, text=True)
    (folder / "to_odb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not odb.is_file():
        raise AssertionError(f"openroad did not write {odb}; see {folder / 'to_odb.log'}")
    return folder, odb


def netlists(folder, names):
    """the masters' netlists, as signoff extract writes them from their layouts"""
    if shutil.which("signoff") is None:
        raise AssertionError("signoff is not on PATH")
    target = folder / "netlists"
    result = subprocess.run(["signoff", "extract", "signoff/avrow.toml", *names, "--to", str(target),
                             "--out", str(folder / "extract")], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"signoff extract failed: {result.stdout}{result.stderr}")
    return target


class Counts(unittest.TestCase):
    TEXT = ("block_decaps: instances 4\nblock_decaps: master av_decap_6 2\nblock_decaps: master sg13g2_inv_1 1\n"
            "block_decaps: master sg13g2_decap_4 1\nblock_decaps: done\n")

    def test_decaps_only(self):
        self.assertEqual(block_decaps.parse_counts(self.TEXT, "case"), {"av_decap_6": 2, "sg13g2_decap_4": 1})

    def test_garbled_or_unfinished(self):
        for old, new, message in (("av_decap_6 2", "av_decap_6 2x", "line 2: cannot read"),
                                  ("instances 4", "instances", "line 1: cannot read"),
                                  ("block_decaps: done\n", "", "did not finish"),
                                  ("instances 4", "instances 5", "5 instances, but the masters' counts sum to 4"),
                                  ("master sg13g2_inv_1 1", "master av_decap_6 1", "line 3: cannot read")):
            with self.subTest(old=old, new=new):
                with self.assertRaisesRegex(DecapError, re.escape(message)):
                    block_decaps.parse_counts(self.TEXT.replace(old, new), "case")

    def test_no_instance_or_no_decap(self):
        with self.assertRaisesRegex(DecapError, "holds no instance"):
            block_decaps.parse_counts("block_decaps: instances 0\nblock_decaps: done\n", "case")
        with self.assertRaisesRegex(DecapError, "holds no decap"):
            block_decaps.parse_counts("block_decaps: instances 1\nblock_decaps: master sg13g2_inv_1 1\n"
                                      "block_decaps: done\n", "case")


class Report(unittest.TestCase):
    def test_larger_decap_first_in_either_order(self):
        small = block_decaps.Master(2, Decimal("18.0"), Decimal("0.33"))
        large = block_decaps.Master(1, Decimal("203.6"), Decimal("3.73"))
        for masters in ({"sg13g2_decap_4": small, "av_decap_24": large}, {"av_decap_24": large, "sg13g2_decap_4": small}):
            with self.subTest(order=list(masters)):
                report = block_decaps.report(masters)
                self.assertLess(report.index("| av_decap_24 |"), report.index("| sg13g2_decap_4 |"))
                self.assertIn("| total | 3 | | 0.240 | | 4.4 |", report)


class Database(unittest.TestCase):
    """the script on databases written from the DEF cases"""

    def test_hand_sum(self):
        folder, odb = database("hand_sum", "five_decaps")
        masters = block_decaps.measure(odb, netlists(folder, sorted(HAND_FF)), folder / "run")
        self.assertEqual({name: master.count for name, master in masters.items()},
                         {"av_decap_6": 3, "sg13g2_decap_4": 2})
        hand = (3 * HAND_FF["av_decap_6"] + 2 * HAND_FF["sg13g2_decap_4"]) / 1000
        total = float(block_decaps.total_pf(masters))
        self.assertAlmostEqual(total / hand, 1.0, delta=0.03, msg=f"{total} pF by the script, {hand:.4f} pF by hand")
        leak = float(masters["sg13g2_decap_4"].leak_na)
        self.assertAlmostEqual(leak / KIT_LEAK_NA["sg13g2_decap_4"], 1.0, delta=0.03,
                               msg=f"{leak} nA by the bench, {KIT_LEAK_NA['sg13g2_decap_4']:.4f} nA in the kit's Liberty")
        self.assertEqual(block_decaps.total_leak_na(masters),
                         3 * masters["av_decap_6"].leak_na + 2 * masters["sg13g2_decap_4"].leak_na)
        report = block_decaps.report(masters)
        self.assertIn(f"| total | 5 | | {block_decaps.total_pf(masters):.3f} |", report)
        # the larger decap first, whichever order the masters came in
        self.assertLess(report.index("| av_decap_6 |"), report.index("| sg13g2_decap_4 |"))

    def test_missing_master(self):
        folder, odb = database("missing_master", "five_decaps")
        with self.assertRaisesRegex(DecapError, r"no extracted netlist of sg13g2_decap_4"):
            block_decaps.measure(odb, netlists(folder, ["av_decap_6"]), folder / "run")

    def test_empty_block(self):
        folder, odb = database("empty", "empty")
        with self.assertRaisesRegex(DecapError, "holds no instance"):
            block_decaps.count(odb, folder / "run")

    def test_block_without_decaps(self):
        folder, odb = database("no_decap", "inverter_only")
        with self.assertRaisesRegex(DecapError, "holds no decap"):
            block_decaps.count(odb, folder / "run")

    def test_garbled_or_missing_database(self):
        folder = fresh_folder(RUNS / "garbled")
        with self.assertRaisesRegex(DecapError, "openroad exited with"):
            block_decaps.count(CASES / "garbled.odb", folder / "run")
        with self.assertRaisesRegex(DecapError, "no such database"):
            block_decaps.count(folder / "none.odb", folder / "run")

    def test_command_line_fails_on_a_garbled_database(self):
        folder = fresh_folder(RUNS / "command_line")
        result = subprocess.run([sys.executable, str(ROOT / "checks" / "block_decaps.py"), "--odb",
                                 str(CASES / "garbled.odb"), "--netlists", str(folder), "--run-dir", str(folder / "run")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertTrue(result.stderr.startswith("block_decaps: openroad exited with"), result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
