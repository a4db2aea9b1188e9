import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "cell_count.py"
CASES = ROOT / "tests" / "cases" / "cell_count"


class CellCount(unittest.TestCase):
    """The cell count run as a program on small netlists."""

    def run_check(self, netlist, *require):
        arguments = [argument for cell in require for argument in ("--require", cell)]
        result = subprocess.run([sys.executable, str(CHECK), str(netlist), *arguments], cwd=ROOT, capture_output=True, text=True)
        return result.returncode, result.stdout.splitlines()

    def counts(self, lines):
        return {line.split()[0]: int(line.split()[1]) for line in lines if line.startswith(("av_", "sg13g2_"))}

    def test_one_tie_high_passes(self):
        code, lines = self.run_check(CASES / "one_tiehi.v", "av_tiehi")
        self.assertEqual((code, lines[-1]), (0, "COUNT PASS"), lines)
        self.assertEqual(self.counts(lines), {"av_tiehi": 1, "sg13g2_buf_1": 1, "sg13g2_dfrbpq_1": 2, "sg13g2_tielo": 1})
        # 5 cells less av_tiehi, sg13g2_tielo and sg13g2_buf_1
        self.assertIn("sync: 5 cells, 2 with ties and buffers aside (2 ties, 1 buffer)", lines)

    def test_no_tie_high_fails(self):
        code, lines = self.run_check(CASES / "no_tiehi.v", "av_tiehi")
        self.assertEqual((code, lines[-1]), (1, "COUNT FAIL"), lines)
        self.assertIn("cell count: av_tiehi has no instance in sync", lines)
        self.assertEqual(self.counts(lines), {"sg13g2_dfrbpq_1": 2, "sg13g2_tiehi": 1})

    def test_every_required_cell_is_checked(self):
        code, lines = self.run_check(CASES / "one_tiehi.v", "av_tiehi", "av_tielo")
        self.assertEqual((code, lines[-1]), (1, "COUNT FAIL"), lines)
        self.assertIn("cell count: av_tielo has no instance in sync", lines)

    def test_unequal_counts_in_either_order(self):
        for case, nand, nor in (("nand_first.v", 3, 2), ("nor_first.v", 2, 3)):
            with self.subTest(case=case):
                code, lines = self.run_check(CASES / case)
                self.assertEqual((code, lines[-1]), (0, "COUNT PASS"), lines)
                self.assertEqual(self.counts(lines), {"sg13g2_nand2_1": nand, "sg13g2_nor2_1": nor})
                self.assertIn("gates: 5 cells, 5 with ties and buffers aside (0 ties, 0 buffers)", lines)

    def test_unreadable_netlists_fail(self):
        for case, message in (
            ("no_such.v", "not found"),
            ("no_module.v", "holds no module"),
            ("outside_module.v", "line 3 is outside every module"),
            ("garbled.v", f"{CASES / 'garbled.v'} line 12 cannot be parsed: '.Q(q),'"),
            ("stray_text.v", "line 8 cannot be parsed"),
            ("truncated.v", "module sync on line 1 has no endmodule"),
            ("two_modules.v", "holds 2 modules (inner, outer)"),
        ):
            with self.subTest(case=case):
                code, lines = self.run_check(CASES / case, "av_tiehi")
                self.assertEqual((code, lines[-1]), (1, "COUNT FAIL"), lines)
                self.assertIn(message, lines[0])
                self.assertEqual(len(lines), 2, lines)

    def test_netlist_not_utf8_fails(self):
        lines = (CASES / "one_tiehi.v").read_bytes().split(b"\n")
        lines[14] = lines[14].replace(b"_1_", b"_\xff_")
        with tempfile.TemporaryDirectory(prefix="avrow-cell-count-") as folder:
            netlist = Path(folder) / "not_utf8.v"
            netlist.write_bytes(b"\n".join(lines))
            code, out = self.run_check(netlist, "av_tiehi")
        self.assertEqual((code, out[-1]), (1, "COUNT FAIL"), out)
        self.assertEqual(out[0], f"cell count: {netlist} line 15: netlist is not UTF-8 text (byte 0xff at column 13)")


if __name__ == "__main__":
    unittest.main()
