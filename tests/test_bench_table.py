import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
from run_folders import fresh_folder  # noqa: E402

import bench_table  # noqa: E402
from bench_table import TableError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bench_table"
RUNS = ROOT / "build" / "tests" / "bench_table"
CORNERS = ["typ_1p20V_25C", "typ_1p50V_25C"]


def copy_of_spec(name):
    """the case's spec folder in a run folder of its own, for a test that changes it"""
    folder = fresh_folder(RUNS / name)
    shutil.copytree(CASES / "spec", folder / "spec")
    return folder / "spec"


def edit(path, old, new):
    text = path.read_text()
    if old not in text:
        raise AssertionError(f"{path} has no '{old}'")
    path.write_text(text.replace(old, new))


class Table(unittest.TestCase):
    def test_ratios_by_hand(self):
        # the case's figures are round: at typ_1p20V_25C the tiehi drops 24 mV against the kit's
        # 16 mV, 1.5; at typ_1p50V_25C 48 against 8 mV, 6. A ratio taken the wrong way round
        # reads 0.667 and 0.167, and one read at the other corner 6 and 1.5
        lines = bench_table.table(CASES / "spec", CORNERS)
        self.assertIn("| tie_dc | VDD minus L_HI, av_tiehi and sg13g2_tiehi (mV) | typ_1p20V_25C | 24 | 16 | 1.500 |", lines)
        self.assertIn("|  |  | typ_1p50V_25C | 48 | 8 | 6.000 |", lines)
        # leakage of av_decap_12 1800 pA against 720 pA, 2.5; the bench prints no ratio for it
        self.assertIn("| decap_ac | leakage, av_decap_12 and sg13g2_decap_8 (pA) | typ_1p20V_25C | 1800 | 720 | 2.500 |", lines)
        # the XOR 220 ps against 50 ps at the second corner, 4.4
        self.assertIn("|  |  | typ_1p50V_25C | 220 | 50 | 4.400 |", lines)
        self.assertEqual(len(lines), 2 + (len(bench_table.ROWS) + len(bench_table.RATIO_ROWS)) * len(CORNERS))

    def test_corner_order_follows_the_list(self):
        forward = bench_table.table(CASES / "spec", CORNERS)
        backward = bench_table.table(CASES / "spec", list(reversed(CORNERS)))
        self.assertIn("| tie_dc | VDD minus L_HI, av_tiehi and sg13g2_tiehi (mV) | typ_1p50V_25C | 48 | 8 | 6.000 |", backward)
        self.assertIn("|  |  | typ_1p20V_25C | 24 | 16 | 1.500 |", backward)
        self.assertNotEqual(forward, backward)

    def test_a_printed_ratio_just_inside_and_past_the_agreement(self):
        spec = copy_of_spec("agreement")
        log = spec / "tie_dc" / "typ_1p20V_25C" / "run.log"
        # 10 pA over 40 pA is 0.25; 0.1% of it is 0.00025
        edit(log, "hi_leak_ratio = 0.25", "hi_leak_ratio = 0.2502")
        bench_table.table(spec, CORNERS)
        edit(log, "hi_leak_ratio = 0.2502", "hi_leak_ratio = 0.2503")
        with self.assertRaisesRegex(TableError, "ours over the kit's is 0.25, but the bench prints 0.2503"):
            bench_table.table(spec, CORNERS)

    def test_swapped_figures_fail_against_the_printed_ratio(self):
        spec = copy_of_spec("swapped")
        edit(spec / "spare_arcs" / "typ_1p50V_25C" / "run.log", "xor_worst_ps = 220\nkit_xor_worst_ps = 50",
             "xor_worst_ps = 50\nkit_xor_worst_ps = 220")
        with self.assertRaisesRegex(TableError, "xor_worst_ps over kit_xor_worst_ps"):
            bench_table.table(spec, CORNERS)

    def test_a_missing_figure_fails(self):
        spec = copy_of_spec("missing_figure")
        edit(spec / "decap_ac" / "typ_1p50V_25C" / "run.log", "kit_d8_leak_pa = 360\n", "")
        with self.assertRaisesRegex(TableError, "prints no kit_d8_leak_pa"):
            bench_table.table(spec, CORNERS)

    def test_a_garbled_figure_fails(self):
        spec = copy_of_spec("garbled")
        edit(spec / "tie_dc" / "typ_1p20V_25C" / "run.log", "lo_rise_mv = 15", "lo_rise_mv = fifteen")
        with self.assertRaisesRegex(TableError, "'fifteen' for lo_rise_mv is no number"):
            bench_table.table(spec, CORNERS)

    def test_a_figure_printed_twice_fails(self):
        spec = copy_of_spec("twice")
        edit(spec / "tie_dc" / "typ_1p20V_25C" / "run.log", "lo_rise_mv = 15", "lo_rise_mv = 15\nlo_rise_mv = 16")
        with self.assertRaisesRegex(TableError, "lo_rise_mv is printed twice"):
            bench_table.table(spec, CORNERS)

    def test_a_kit_figure_of_zero_fails(self):
        spec = copy_of_spec("zero")
        edit(spec / "tie_dc" / "typ_1p20V_25C" / "run.log", "kit_hi_drop_mv = 16", "kit_hi_drop_mv = 0")
        with self.assertRaisesRegex(TableError, "the kit's figure is 0"):
            bench_table.table(spec, CORNERS)

    def test_a_corner_without_a_run_fails(self):
        with self.assertRaisesRegex(TableError, "slow_1p35V_125C"):
            bench_table.table(CASES / "spec", CORNERS + ["slow_1p35V_125C"])


class Check(unittest.TestCase):
    def readme(self, name, lines):
        folder = fresh_folder(RUNS / name)
        path = folder / "README.md"
        path.write_text("# a README\n\nSome words.\n\n" + "\n".join(lines) + "\n\nMore words.\n")
        return path

    def test_the_same_table_passes(self):
        lines = bench_table.table(CASES / "spec", CORNERS)
        self.assertEqual(bench_table.check(lines, self.readme("same", lines)), [])

    def test_a_changed_figure_is_named_by_line(self):
        lines = bench_table.table(CASES / "spec", CORNERS)
        held = [line.replace("| 48 | 8 | 6.000 |", "| 48 | 8 | 6.001 |") for line in lines]
        faults = bench_table.check(lines, self.readme("changed", held))
        self.assertEqual(len(faults), 1)
        self.assertIn("line 8 reads '|  |  | typ_1p50V_25C | 48 | 8 | 6.001 |'", faults[0])

    def test_a_shorter_table_fails(self):
        lines = bench_table.table(CASES / "spec", CORNERS)
        faults = bench_table.check(lines, self.readme("shorter", lines[:-1]))
        self.assertIn(f"has {len(lines) - 1} lines, the last signoff run gives {len(lines)}", faults[0])

    def test_a_readme_without_the_table_fails(self):
        with self.assertRaisesRegex(TableError, "has no table headed"):
            bench_table.check(bench_table.table(CASES / "spec", CORNERS), self.readme("none", ["| other | table |"]))
        with self.assertRaisesRegex(TableError, "cannot read"):
            bench_table.check([], RUNS / "none" / "missing.md")

    def test_command_writes_the_table_and_fails_on_a_difference(self):
        folder = fresh_folder(RUNS / "command")
        lines = bench_table.table(CASES / "spec", CORNERS)
        readme = self.readme("command_readme", lines)
        command = [sys.executable, str(ROOT / "benches" / "bench_table.py"), "--spec", str(CASES / "spec"),
                   "--corners", " ".join(CORNERS), "--out", str(folder / "table.md"), "--check", str(readme)]
        result = subprocess.run(command, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual((folder / "table.md").read_text().splitlines(), lines)
        edit(readme, "| 24 | 16 | 1.500 |", "| 24 | 16 | 1.499 |")
        result = subprocess.run(command, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("the last signoff run gives", result.stderr)

    def test_command_with_a_missing_run_writes_nothing(self):
        folder = fresh_folder(RUNS / "command_missing")
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "bench_table.py"), "--spec", str(folder / "none"),
                                 "--corners", "typ_1p20V_25C", "--out", str(folder / "table.md")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)
        self.assertFalse((folder / "table.md").exists())


if __name__ == "__main__":
    unittest.main()
