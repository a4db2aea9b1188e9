import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "block" / "dds" / "model" / "dds_model.py"
VECTORS = ROOT / "block" / "dds" / "tb" / "vectors"

spec = importlib.util.spec_from_file_location("dds_model", MODEL)
dds_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dds_model)

# three edges of reset, two for the synchroniser, then the four clocks of latency:
# the output after edge 8 shows phase 0 and the one after edge 9 the first step
FIRST_SAMPLE = 8


def samples(fcw, count):
    stimulus = dds_model.after_reset((fcw, FIRST_SAMPLE + count))
    return dds_model.expected(stimulus)[FIRST_SAMPLE:FIRST_SAMPLE + count]


class Fold(unittest.TestCase):

    def test_ramp_and_complement(self):
        self.assertEqual(dds_model.fold(0), (0, 0))
        self.assertEqual(dds_model.fold(255), (255, 0))
        self.assertEqual(dds_model.fold(256), (255, 1))
        self.assertEqual(dds_model.fold(257), (254, 1))
        self.assertEqual(dds_model.fold(511), (0, 1))

    def test_phase_out_of_range_fails(self):
        for phase in (-1, 512):
            with self.assertRaises(ValueError):
                dds_model.fold(phase)


class Samples(unittest.TestCase):

    def test_fcw_0_holds(self):
        self.assertEqual(samples(0, 5), [(0, 0)] * 5)

    def test_fcw_1(self):
        self.assertEqual(samples(1, 5), [(0, 0), (1, 0), (2, 0), (3, 0), (4, 0)])

    def test_fcw_3(self):
        self.assertEqual(samples(3, 5), [(0, 0), (3, 0), (6, 0), (9, 0), (12, 0)])

    def test_fcw_255(self):
        # phases 0, 255, 510, 253, 508
        self.assertEqual(samples(255, 5), [(0, 0), (255, 0), (1, 1), (253, 0), (3, 1)])

    def test_fcw_256(self):
        self.assertEqual(samples(256, 4), [(0, 0), (255, 1), (0, 0), (255, 1)])

    def test_fcw_257(self):
        # phases 0, 257, 2, 259, 4
        self.assertEqual(samples(257, 5), [(0, 0), (254, 1), (2, 0), (252, 1), (4, 0)])

    def test_fcw_511(self):
        # phases 0, 511, 510, 509, 508
        self.assertEqual(samples(511, 5), [(0, 0), (0, 1), (1, 1), (2, 1), (3, 1)])

    def test_wrap_from_511_to_0(self):
        # phase 511 is the 512th sample at fcw 1
        self.assertEqual(samples(1, 514)[510:], [(1, 1), (0, 1), (0, 0), (1, 0)])

    def test_one_full_period_of_fcw_3(self):
        # phase 3k mod 512 for k = 0 to 511, three laps of the triangle
        table = ([(tri, 0) for tri in range(0, 256, 3)]       # phases 0 to 255
                 + [(tri, 1) for tri in range(253, 0, -3)]    # 258 to 510
                 + [(tri, 0) for tri in range(1, 254, 3)]     # 1 to 253
                 + [(tri, 1) for tri in range(255, -1, -3)]   # 256 to 511
                 + [(tri, 0) for tri in range(2, 255, 3)]     # 2 to 254
                 + [(tri, 1) for tri in range(254, 1, -3)])   # 257 to 509
        self.assertEqual(len(table), 512)
        self.assertEqual(samples(3, 513), table + [(0, 0)])


class Timing(unittest.TestCase):

    def test_a_new_fcw_shows_four_edges_after_it_is_sampled(self):
        stimulus = dds_model.after_reset((1, 20), (257, 10))
        outputs = dds_model.expected(stimulus)
        changed = 3 + 20
        # fcw 1 is sampled at edges 5 to 22, so phase 18, then 275 after the first edge at 257
        self.assertEqual(outputs[changed + 3], dds_model.fold(18))
        self.assertEqual(outputs[changed + 4], dds_model.fold(18 + 257))

    def test_the_third_edge_after_release_is_the_first_to_sample(self):
        stimulus = dds_model.reset(0, 3) + [(1, 7)] * 2 + [(1, 1)] * 10
        outputs = dds_model.expected(stimulus)
        # the two edges at fcw 7 fall in the synchroniser's release
        self.assertEqual(outputs[8:11], [(0, 0), (1, 0), (2, 0)])

    def test_a_reset_while_running_clears_at_once_and_restarts(self):
        stimulus = dds_model.after_reset((5, 20)) + dds_model.reset(9, 1) + dds_model.hold(5, 12)
        outputs = dds_model.expected(stimulus)
        self.assertNotEqual(outputs[22], (0, 0))
        self.assertEqual(outputs[23:30], [(0, 0)] * 7)
        self.assertEqual(outputs[30], (5, 0))


class BadInput(unittest.TestCase):

    def test_fcw_out_of_range_fails(self):
        for fcw in (-1, 512):
            with self.assertRaisesRegex(ValueError, "fcw"):
                dds_model.expected([(0, 0), (1, fcw)])

    def test_rst_n_not_a_level_fails(self):
        with self.assertRaisesRegex(ValueError, "rst_n"):
            dds_model.expected([(0, 0), (2, 1)])

    def test_a_run_that_does_not_start_in_reset_fails(self):
        with self.assertRaisesRegex(ValueError, "first edge"):
            dds_model.expected([(1, 3)] * 4)

    def test_too_many_edges_fail(self):
        with self.assertRaisesRegex(ValueError, "more than"):
            dds_model.expected(dds_model.reset(0, dds_model.MAX_EDGES + 1))

    def test_an_unwritable_folder_fails_and_writes_nothing(self):
        with tempfile.TemporaryDirectory(prefix="avrow-dds-model-") as folder:
            blocker = Path(folder) / "vectors"
            blocker.write_text("a file where the folder should be\n")
            result = subprocess.run([sys.executable, str(MODEL), "--write", str(blocker)],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 1, result.stderr)
            self.assertIn("dds_model:", result.stderr)
            self.assertEqual(sorted(path.name for path in Path(folder).iterdir()), ["vectors"])


class Committed(unittest.TestCase):

    def test_committed_vectors_equal_a_fresh_run(self):
        self.assertEqual(dds_model.stale(VECTORS), [], "rerun the command in the files' first line")

    def test_a_changed_missing_or_extra_file_is_found(self):
        with tempfile.TemporaryDirectory(prefix="avrow-dds-model-") as folder:
            folder = Path(folder)
            dds_model.write(folder)
            self.assertEqual(dds_model.stale(folder), [])

            lines = (folder / "fcw_3.txt").read_text().splitlines()
            lines[20] = lines[20].rsplit(" ", 1)[0] + " 1"
            (folder / "fcw_3.txt").write_text("\n".join(lines) + "\n")
            (folder / "reset.txt").unlink()
            (folder / "fcw_4.txt").write_text("0 0 0 0\n")
            self.assertEqual(dds_model.stale(folder),
                             ["fcw_4.txt: no such run", "fcw_3.txt: differs from the model", "reset.txt: missing"])

            result = subprocess.run([sys.executable, str(MODEL), "--check", str(folder)], capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertIn("fcw_3.txt: differs from the model", result.stderr)

    def test_a_missing_folder_fails(self):
        result = subprocess.run([sys.executable, str(MODEL), "--check", str(VECTORS / "nothing")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("is not a folder", result.stderr)

    def test_every_run_covers_its_fcw(self):
        runs = dds_model.runs()
        for fcw in (1, 3, 255, 257, 511):
            self.assertIn((1, fcw), runs[f"fcw_{fcw}"])
        workload = [fcw for rst_n, fcw in runs["workload"] if rst_n]
        changes = [(before, after) for before, after in zip(workload, workload[1:]) if before != after]
        self.assertEqual(changes, [(1, 257), (257, 1)])


if __name__ == "__main__":
    unittest.main()
