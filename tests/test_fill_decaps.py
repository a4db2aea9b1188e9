import os
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fill_decaps"
RUNS = ROOT / "build" / "tests" / "fill_decaps"
sys.path.insert(0, str(ROOT / "tests"))
from test_insert_antennas import run_case  # noqa: E402

AVROW_DECAPS = ["av_decap_24", "av_decap_12", "av_decap_6"]
LEFS = " ".join(str(ROOT / "lef" / f"{master}.lef") for master in AVROW_DECAPS)
ORIENTATIONS = {"R0", "MX"}


def run_hook(name, cases, masters, **settings):
    """flow/fill_decaps.tcl on the stand-in block of tests/cases/fill_decaps/run.tcl with the cases given;
    {(case, orientation, gap): [masters from the left]}, the output and the log"""
    if not os.environ.get("FLOW_HOME"):
        raise AssertionError("FLOW_HOME is not set, so the platform's technology LEF cannot be read")
    result, log = run_case(CASES / "run.tcl", RUNS / name, AVROW_LEFS=LEFS, AVROW_FILL_CASES=" ".join(cases),
                           AVROW_DECAP_MASTERS=masters, **settings)
    out = result.stdout + result.stderr
    if result.returncode != 0:
        return result.returncode, None, out, log
    gaps, fill = {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["gap"]:
            case, orient, gap, left, right, y = words[1:]
            gaps[(case, orient, gap)] = (int(left), int(right), int(y))
        elif words[:1] == ["inst"] and words[1].startswith("avrow_decap_"):
            _, _, master, orient, left, right, y = words
            fill.setdefault(int(y), []).append((int(left), int(right), master, orient))
    placed = {}
    for key, (left, right, y) in gaps.items():
        inside = sorted(cell for cell in fill.get(y, []) if left <= cell[0] and cell[1] <= right)
        for cell in inside:
            if cell[3] != key[1]:
                raise AssertionError(f"{cell[2]} at {cell[0]} in an {key[1]} row is {cell[3]}; see {log}")
        placed[key] = [cell[2] for cell in inside]
    if sum(len(cells) for cells in fill.values()) != sum(len(masters) for masters in placed.values()):
        raise AssertionError(f"a decap outside every gap; see {log}")
    if "placement checked" not in result.stdout.splitlines():
        raise AssertionError(f"check_placement failed; see {log}")
    return 0, placed, out, log


class StandIn(unittest.TestCase):
    """the fill on a stand-in routed block, each case in a row of each orientation"""

    def test_wires_vias_and_the_spacing_with_one_master(self):
        # gap A holds the case's shapes; gap B is free but for the case "via"; gap C is 11 sites
        code, placed, out, log = run_hook("one_master", ["wire", "via", "near", "far"], "av_decap_6")
        self.assertEqual(code, 0, f"openroad failed; see {log}")
        expected = {}
        for case in ("wire", "via", "near", "far"):
            for orient in ORIENTATIONS:
                # refused in gap A unless the landing lies 0.19 um away, just past M1.b
                expected[(case, orient, "A")] = ["av_decap_6"] if case == "far" else []
                # a Via1 landing in the middle of gap B, clear of every tab, leaves the place legal
                expected[(case, orient, "B")] = ["av_decap_6"]
                expected[(case, orient, "C")] = ["av_decap_6"]
        self.assertEqual(placed, expected, log)
        self.assertIn("fill_decaps: 18 decaps (18 av_decap_6), 6 tries refused by other nets' Metal1",
                      out.splitlines())

    def test_avrow_decaps_and_the_kit_decap_4_last(self):
        # given in any order, the masters go widest first; an 11-site gap takes av_decap_6 and the kit's
        # sg13g2_decap_4 (review row DR31)
        code, placed, out, log = run_hook("avrow_masters", ["wire"],
                                          "sg13g2_decap_4 av_decap_6 av_decap_12 av_decap_24")
        self.assertEqual(code, 0, f"openroad failed; see {log}")
        for orient in ORIENTATIONS:
            with self.subTest(orient=orient):
                self.assertEqual(placed[("wire", orient, "A")], [])
                self.assertEqual(placed[("wire", orient, "B")], ["av_decap_6"])
                self.assertEqual(placed[("wire", orient, "C")], ["av_decap_6", "sg13g2_decap_4"])

    def test_kit_decaps_of_the_twin(self):
        code, placed, out, log = run_hook("kit_masters", ["wire"], "sg13g2_decap_4 sg13g2_decap_8")
        self.assertEqual(code, 0, f"openroad failed; see {log}")
        for orient in ORIENTATIONS:
            with self.subTest(orient=orient):
                self.assertEqual(placed[("wire", orient, "A")], [])
                self.assertEqual(placed[("wire", orient, "B")], ["sg13g2_decap_4"])
                self.assertEqual(placed[("wire", orient, "C")], ["sg13g2_decap_8", "sg13g2_decap_4"])


class BadSettings(unittest.TestCase):
    def stops(self, name, masters, message, **settings):
        code, _, out, log = run_hook(name, ["wire"], masters, **settings)
        self.assertNotEqual(code, 0, f"openroad went on; see {log}")
        self.assertTrue(re.search(rf"^Error: .*fill_decaps: {re.escape(message)}$", out, re.M), f"no error line in {log}")
        self.assertNotIn("placement checked", out.splitlines())
        self.assertNotIn("fill_decaps: ", "\n".join(line for line in out.splitlines() if not line.startswith("Error")))

    def test_unset_masters(self):
        self.stops("unset", None, "AVROW_DECAP_MASTERS is not set; flow/avrow.mk gives it a default")

    def test_no_master(self):
        self.stops("empty", "", "AVROW_DECAP_MASTERS names no master")

    def test_unknown_master(self):
        self.stops("unknown", "av_decap_6 nokit_decap_4", "nokit_decap_4 is not in the loaded LEF")

    def test_no_global_connection(self):
        self.stops("no_global", "av_decap_6",
                   "pin VDD of av_decap_6 joins no net through the block's global connections", AVROW_FILL_GLOBAL="0")


if __name__ == "__main__":
    unittest.main()
