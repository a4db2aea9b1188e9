import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DDS = ROOT / "block" / "dds"
SOURCES = [DDS / "rtl" / "dds_reset_sync.sv", DDS / "rtl" / "dds.sv", DDS / "tb" / "dds_tb.sv"]


class Bench(unittest.TestCase):
    """The testbench built as signoff builds it, run on vector files altered by hand."""

    @classmethod
    def setUpClass(cls):
        cls.build = tempfile.TemporaryDirectory(prefix="avrow-dds-bench-")
        result = subprocess.run(
            ["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "1", "--top-module", "dds_tb",
             "-Mdir", cls.build.name, "-o", "dds_tb", *map(str, SOURCES)],
            capture_output=True, text=True)
        if result.returncode != 0:
            cls.build.cleanup()
            raise RuntimeError(f"verilator failed:\n{result.stderr[-2000:]}")
        cls.binary = Path(cls.build.name) / "dds_tb"
        cls.fcw_3 = (DDS / "tb" / "vectors" / "fcw_3.txt").read_text().splitlines()

    @classmethod
    def tearDownClass(cls):
        cls.build.cleanup()

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-dds-run-")
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        self.vectors = self.root / "block" / "dds" / "tb" / "vectors"
        self.vectors.mkdir(parents=True)

    def run_bench(self, lines, name="trial"):
        if lines is not None:
            (self.vectors / f"{name}.txt").write_text("\n".join(lines) + "\n")
        result = subprocess.run([str(self.binary), f"+vectors={name}", "+period_ns=2.5"],
                                cwd=self.root, capture_output=True, text=True)
        printed = [line for line in result.stdout.splitlines() if not line.startswith("- ")]
        return result.returncode, printed

    def changed(self, index, field, value):
        lines = list(self.fcw_3)
        fields = lines[index].split()
        fields[field] = str(value)
        lines[index] = " ".join(fields)
        return lines

    def test_the_model_vectors_pass(self):
        code, printed = self.run_bench(self.fcw_3)
        self.assertEqual((code, printed[-2:]), (0, ["FIGURE cycles 525", "BENCH PASS"]), printed)

    def test_one_tri_off_by_one_fails_at_its_edge(self):
        # line 40 of the file is edge 37, which shows phase 87 at fcw 3
        code, printed = self.run_bench(self.changed(39, 2, 88))
        self.assertNotEqual(code, 0)
        self.assertIn("BENCH FAIL trial, edge 37: fcw 3: triangle 87 msb 0, expected triangle 88 msb 0", printed)

    def test_one_msb_flipped_fails(self):
        code, printed = self.run_bench(self.changed(39, 3, 1))
        self.assertNotEqual(code, 0)
        self.assertIn("BENCH FAIL trial, edge 37: fcw 3: triangle 87 msb 0, expected triangle 87 msb 1", printed)

    def test_a_sample_a_clock_late_fails(self):
        lines = self.fcw_3[:2] + [" ".join(line.split()[:2] + previous.split()[2:])
                                  for previous, line in zip(self.fcw_3[2:], self.fcw_3[3:])]
        code, printed = self.run_bench(lines)
        self.assertNotEqual(code, 0)
        self.assertTrue(any(line.startswith("BENCH FAIL trial, edge 8:") for line in printed), printed)

    def assert_line_fails(self, text, message):
        lines = list(self.fcw_3)
        lines[39] = text
        code, printed = self.run_bench(lines)
        self.assertNotEqual(code, 0, text)
        # line 40 of the file is edge 37
        self.assertIn(f"BENCH FAIL trial, edge 37: {message}: {text}", printed)

    def test_a_field_too_many_or_too_few_or_not_decimal_fails(self):
        for garbled in ("1 3 x7", "1 3 87 0 0", "1 3 87", "1 3 87 x", "1 3 87 -1", "1 3 87 4294967297"):
            self.assert_line_fails(garbled, "unreadable vector line")

    def test_a_value_just_out_of_range_fails(self):
        for wrong in ("2 3 87 0", "1 512 87 0", "1 3 256 0", "1 3 87 2"):
            self.assert_line_fails(wrong, "vector out of range")

    def test_a_missing_file_fails(self):
        code, printed = self.run_bench(None, name="absent")
        self.assertNotEqual(code, 0)
        self.assertIn("BENCH FAIL absent, edge 0: cannot open block/dds/tb/vectors/absent.txt", printed)

    def test_a_file_of_comments_fails(self):
        code, printed = self.run_bench(self.fcw_3[:2])
        self.assertNotEqual(code, 0)
        self.assertIn("BENCH FAIL trial, edge 0: no vectors in block/dds/tb/vectors/trial.txt", printed)


if __name__ == "__main__":
    unittest.main()
