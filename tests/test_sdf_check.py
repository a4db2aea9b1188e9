import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "sdf_check.py"
CASES = ROOT / "tests" / "cases" / "sdf"
SLOW = ROOT / "lib" / "avrow_slow_1p08V_125C.lib"
MODEL = ROOT / "cells" / "av_spare_x2n2" / "av_spare_x2n2.v"
sys.path.insert(0, str(ROOT / "checks"))

import sdf_check  # noqa: E402


def without_plain_arcs(text, pins):
    """the Liberty text less every timing group from pins that has no when"""
    kept, position = [], 0
    for match in re.finditer(r"timing \(\) \{", text):
        depth = 0
        for end in range(match.start(), len(text)):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            if depth == 0 and text[end] == "}":
                break
        group = text[match.start():end + 1]
        related = re.search(r'related_pin : "(\w+)"', group).group(1)
        if related in pins and "when :" not in group:
            kept.append(text[position:match.start()])
            position = end + 1
    return "".join(kept) + text[position:]


class Run(unittest.TestCase):
    """The spare's model in Icarus with OpenSTA's SDF of the slow corner."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-sdf-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)

    def run_check(self, lib=SLOW, model=MODEL, path=None):
        environment = dict(os.environ)
        if path is not None:
            environment["PATH"] = path
        result = subprocess.run([sys.executable, str(CHECK), "--lib", str(lib), "--verilog", str(model),
                                 "--cell", "av_spare_x2n2", "--run-dir", str(self.tmp / "run")],
                                cwd=ROOT, capture_output=True, text=True, env=environment)
        return result.returncode, result.stdout.splitlines(), result.stderr

    def test_every_edge_lands_on_its_annotation(self):
        code, lines, _ = self.run_check()
        self.assertEqual((code, lines[-1]), (0, "SDF PASS"), lines)
        sdf = (self.tmp / "run" / "top.sdf").read_text()
        # A rising with B low raises X; write_sdf gives min::max of one corner
        rise = re.search(r"\(IOPATH A X \(([0-9.]+)::([0-9.]+)\)", sdf)
        self.assertIsNotNone(rise, sdf)
        self.assertIn(f"ok   A -> X rise: 8 edges, the farthest at {round(float(rise.group(2)) * 1000)} ps "
                      f"against {round(float(rise.group(2)) * 1000)} ps in the SDF", lines)

    def test_liberty_without_its_unconditional_arcs_fails(self):
        lib = self.tmp / "cond_only.lib"
        lib.write_text(without_plain_arcs(SLOW.read_text(), ("A", "B")))
        code, lines, _ = self.run_check(lib=lib)
        self.assertEqual((code, lines[-1]), (1, "SDF FAIL"), lines)
        misses = [line for line in lines if line.startswith("MISS")]
        self.assertEqual([line.split(":")[0] for line in misses], ["MISS A -> X", "MISS B -> X"])
        self.assertIn("only COND paths", misses[0])

    def test_no_sta_fails(self):
        code, lines, error = self.run_check(path=str(Path(sys.executable).parent))
        self.assertEqual((code, lines[-1]), (1, "SDF FAIL"))
        self.assertIn("sta is not on PATH", error)

    def test_missing_or_garbled_model_fails(self):
        code, _, error = self.run_check(model=self.tmp / "missing.v")
        self.assertEqual(code, 1)
        self.assertIn("missing.v: cannot read the Verilog model", error)
        code, _, error = self.run_check(model=CASES / "not_utf8.v")
        self.assertEqual(code, 1)
        self.assertIn("not_utf8.v line 3: the Verilog model is not UTF-8 text", error)
        code, _, error = self.run_check(model=CASES / "no_outputs.v")
        self.assertEqual(code, 1)
        self.assertIn("declares no input or no output", error)

    def test_missing_liberty_fails(self):
        code, _, error = self.run_check(lib=self.tmp / "missing.lib")
        self.assertEqual(code, 1)
        self.assertIn("missing.lib: cannot read the Liberty file", error)


class Judge(unittest.TestCase):
    PATHS = {("A", "X"): (0.300, 0.200)}

    def verdicts(self, edges):
        lines, misses = sdf_check.judge(self.PATHS, set(), edges)
        return lines, misses

    def test_just_inside_and_just_past_ten_percent(self):
        # 10% of 300 ps is 30 ps, and of 200 ps is 20 ps
        for rise_ps, fall_ps, expected in ((330, 180, 0), (270, 220, 0), (331, 200, 1), (300, 179, 1), (269, 221, 2)):
            edges = [("A", "X", "rise", rise_ps), ("A", "X", "fall", fall_ps)]
            self.assertEqual(self.verdicts(edges)[1], expected, (rise_ps, fall_ps))

    def test_the_farthest_edge_is_judged_in_either_order(self):
        for edges in ([300, 340], [340, 300]):
            lines, misses = self.verdicts([("A", "X", "rise", delay) for delay in edges] + [("A", "X", "fall", 200)])
            self.assertEqual(misses, 1)
            self.assertIn("MISS A -> X rise: 2 edges, the farthest at 340 ps against 300 ps in the SDF", lines)

    def test_a_path_without_an_edge_fails(self):
        lines, misses = self.verdicts([("A", "X", "rise", 300)])
        self.assertEqual(misses, 1)
        self.assertIn("MISS A -> X fall: the testbench saw no such edge", lines)

    def test_cond_only_path_fails_with_the_model_figures(self):
        lines, misses = sdf_check.judge({}, {("A", "X")}, [("A", "X", "rise", 253), ("A", "X", "fall", 180)])
        self.assertEqual(misses, 1)
        self.assertEqual(lines, ["MISS A -> X: the SDF has only COND paths, which Icarus drops, "
                                 "and the model switched at 180 to 253 ps"])


class Sdf(unittest.TestCase):
    def text(self, name):
        return (CASES / name).read_text()

    def test_paths_of_the_instance(self):
        paths, conditional = sdf_check.sdf_paths(self.text("spare.sdf"), "u")
        self.assertEqual(paths[("A", "X")], (0.3813, 0.2805))
        self.assertEqual(paths[("C", "Y")], (0.1835, 0.2702))
        self.assertEqual(conditional, {("A", "X"), ("B", "X")})

    def test_other_timescale_fails(self):
        with self.assertRaisesRegex(sdf_check.CheckError, "timescale is 1ps"):
            sdf_check.sdf_paths(self.text("spare.sdf").replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)"), "u")

    def test_garbled_delay_fails(self):
        with self.assertRaisesRegex(sdf_check.CheckError, "cannot read the delay"):
            sdf_check.sdf_paths(self.text("spare.sdf").replace("(0.1835::0.1835)", "(0.18x::0.1835)"), "u")
        with self.assertRaisesRegex(sdf_check.CheckError, "an empty delay"):
            sdf_check.sdf_paths(self.text("spare.sdf").replace("(0.1835::0.1835)", "()"), "u")

    def test_an_iopath_that_does_not_parse_fails(self):
        with self.assertRaisesRegex(sdf_check.CheckError, "an IOPATH of instance u does not parse"):
            sdf_check.sdf_paths(self.text("spare.sdf").replace("(IOPATH D Y (0.1782::0.1782) (0.2611::0.2611))",
                                                               "(IOPATH D Y (0.1782::0.1782))"), "u")

    def test_missing_instance_fails(self):
        with self.assertRaisesRegex(sdf_check.CheckError, "no cell for instance v"):
            sdf_check.sdf_paths(self.text("spare.sdf"), "v")

    def test_the_top_is_left_out_only_when_its_delays_are_zero(self):
        kept = sdf_check.instance_only(self.text("spare.sdf"), "u")
        self.assertNotIn("INTERCONNECT", kept)
        self.assertIn("(IOPATH C Y", kept)
        slow_wire = self.text("spare.sdf").replace("(INTERCONNECT A u/A (0.0000::0.0000))", "(INTERCONNECT A u/A (0.0000::0.0120))")
        with self.assertRaisesRegex(sdf_check.CheckError, "gives the top a delay"):
            sdf_check.instance_only(slow_wire, "u")

    def test_unclosed_cell_fails(self):
        with self.assertRaisesRegex(sdf_check.CheckError, "not closed"):
            sdf_check.instance_only(self.text("spare.sdf").rstrip().rstrip(")").rstrip().rstrip(")"), "u")


class Measure(unittest.TestCase):
    def test_edges_after_a_side_change_are_not_counted(self):
        log = "drive A 1 20000\nedge X 1 20253\nside\nedge Y 0 30100\ndrive C 1 40000\nedge Y 0 40270\n"
        self.assertEqual(sdf_check.measure(log), [("A", "X", "rise", 253), ("C", "Y", "fall", 270)])

    def test_a_garbled_event_fails(self):
        with self.assertRaisesRegex(sdf_check.CheckError, "cannot read the testbench's line 'edge X 1 later'"):
            sdf_check.measure("drive A 1 20000\nedge X 1 later\n")

    def test_annotation_error_fails(self):
        with self.assertRaisesRegex(sdf_check.CheckError, "could not annotate"):
            sdf_check.measure("SDF ERROR: top.sdf:17: Could not find intermodpath!\n")


if __name__ == "__main__":
    unittest.main()
