import os
import re
import subprocess
import sys
import unittest
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "block" / "dds" / "flow"
HOOK_FLOW = ROOT / "flow"
CASES = ROOT / "tests" / "cases" / "insert_decaps"
RUNS = ROOT / "build" / "twin-tests"
KIT_DECAPS = ["sg13g2_decap_8", "sg13g2_decap_4"]
AVROW_DECAPS = ["av_decap_24", "av_decap_12", "av_decap_6"]
sys.path.insert(0, str(ROOT / "tests"))
from make_environment import hand_environment  # noqa: E402
from test_insert_antennas import run_case  # noqa: E402

# views that the flow reads, and settings that the twin takes unchanged from config.mk
VIEWS = ["TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS", "LIB_FILES", "TYP_LIB_FILES", "SLOW_LIB_FILES",
         "FAST_LIB_FILES", "ADDITIONAL_LIBS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS",
         "ADDITIONAL_FAST_LIBS", "GDS_FILES", "ADDITIONAL_GDS"]
SAME = ["DESIGN_NAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE", "DDS_SDC_FILE", "SYNTH_HDL_FRONTEND",
        "DIE_AREA", "CORE_AREA", "MAKE_TRACKS", "CORNERS", "HOLD_SLACK_MARGIN", "FILL_CELLS",
        "CTS_CLUSTER_SIZE", "CTS_BUF_DISTANCE", "SKIP_CTS_REPAIR_TIMING", "POST_CTS_TCL",
        "PLACE_DENSITY", "DONT_USE_CELLS", "AVROW_DECAP_MARGIN"]
HOOKS = ["TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "TAPCELL_TCL", "POST_TAPCELL_TCL",
         "PRE_GLOBAL_ROUTE_TCL", "AVROW_DECAP_MASTERS"]


def resolve(config, names=VIEWS + SAME + HOOKS, work=None):
    """names as the flow's own make resolves them with DESIGN_CONFIG=config"""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise AssertionError("FLOW_HOME is not set, so the flow's variables cannot be resolved")
    env = {key: value for key, value in hand_environment().items() if key not in names}
    work = work or RUNS / f"resolve_{config.stem}"
    command = ["make", "--no-print-directory", "-s", "-C", flow_home, f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", *(f"print-{name}" for name in names)]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"make print-* failed with DESIGN_CONFIG={config}: {result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(":")
        if not colon or name not in names:
            raise AssertionError(f"unparsed line of make print-*: {line!r}")
        values[name] = value.split()
    missing = [name for name in names if name not in values]
    if missing:
        raise AssertionError(f"make print-* gave no line for {' '.join(missing)}")
    return values


class TwinConfig(unittest.TestCase):
    """block/dds/flow/twin.mk against config.mk, as the OpenROAD flow scripts under FLOW_HOME read them"""

    @classmethod
    def setUpClass(cls):
        cls.block = resolve(FLOW / "config.mk")
        cls.twin = resolve(FLOW / "twin.mk")

    def test_twin_reads_no_avrow_view(self):
        for name in VIEWS:
            for path in self.twin[name]:
                with self.subTest(variable=name, path=path):
                    self.assertNotIn("av_", Path(path).name)
                    self.assertFalse(Path(path).resolve().is_relative_to(ROOT))
        self.assertEqual([Path(path).name for path in self.twin["SC_LEF"]], ["sg13g2_stdcell.lef"])

    def test_block_reads_avrow_views(self):
        lefs = [Path(path).name for path in self.block["ADDITIONAL_LEFS"]]
        self.assertIn("av_tap.lef", lefs)
        self.assertIn("av_decap_24.lef", lefs)

    def test_ties(self):
        self.assertEqual(self.twin["TIEHI_CELL_AND_PORT"], ["sg13g2_tiehi", "L_HI"])
        self.assertEqual(self.twin["TIELO_CELL_AND_PORT"], ["sg13g2_tielo", "L_LO"])
        self.assertEqual(self.block["TIEHI_CELL_AND_PORT"], ["av_tiehi", "L_HI"])

    def test_hooks(self):
        flow_home = Path(os.environ["FLOW_HOME"])
        self.assertEqual(self.twin["TAPCELL_TCL"], [str(flow_home / "platforms" / "ihp-sg13g2" / "tapcell.tcl")])
        self.assertEqual(self.twin["POST_TAPCELL_TCL"], [])
        self.assertEqual(self.twin["PRE_GLOBAL_ROUTE_TCL"], [str(HOOK_FLOW / "insert_decaps.tcl")])
        self.assertEqual(self.twin["AVROW_DECAP_MASTERS"], KIT_DECAPS)
        self.assertEqual(self.block["TAPCELL_TCL"], [str(HOOK_FLOW / "tapcell.tcl")])
        self.assertEqual(self.block["AVROW_DECAP_MASTERS"], AVROW_DECAPS)

    def test_same_settings(self):
        for name in SAME:
            with self.subTest(variable=name):
                self.assertEqual(self.twin[name], self.block[name])
        for name in ("DIE_AREA", "CORE_AREA", "MAKE_TRACKS", "SDC_FILE", "VERILOG_FILES", "CORNERS"):
            with self.subTest(variable=name):
                self.assertTrue(self.twin[name], f"{name} is empty")


def run_hook(name, masters, lefs=(), margin="4"):
    """insert_decaps.tcl on tests/cases/insert_decaps/three_cells.v, placed by run.tcl; a setting of
    None is left unset"""
    result, log = run_case(CASES / "run.tcl", RUNS / name, AVROW_LEFS=" ".join(str(path) for path in lefs),
                           AVROW_DECAP_MASTERS=masters, AVROW_DECAP_MARGIN=margin)
    return result.returncode, result.stdout + result.stderr, log


def greedy(room, widths):
    fill = []
    for master, width in widths:
        while room - sum(fill_width for _, fill_width in fill) >= width:
            fill.append((master, width))
    return [master for master, _ in fill]


class InsertDecaps(unittest.TestCase):
    """flow/insert_decaps.tcl in OpenROAD on a small placed design of the kit's cells"""

    def check_fill(self, name, masters, order, lefs=(), margin=4):
        code, out, log = run_hook(name, masters, lefs, str(margin))
        self.assertEqual(code, 0, f"openroad failed; see {log}")
        self.assertIn("placement checked", out.splitlines(), f"check_placement failed; see {log}")

        site = None
        widths = []
        rows = {}
        cells = {}
        for line in out.splitlines():
            fields = line.split()
            if fields[:1] == ["site"]:
                site = int(fields[1])
            elif fields[:1] == ["master"]:
                widths.append((fields[1], int(fields[2])))
            elif fields[:1] == ["row"]:
                rows[int(fields[2])] = (int(fields[3]), int(fields[4]))
            elif fields[:1] == ["inst"]:
                cells.setdefault(int(fields[3]), []).append((int(fields[4]), int(fields[5]), fields[2]))
        self.assertEqual([master for master, _ in widths], order, f"masters in {log}")
        self.assertTrue(site and rows, f"no site or rows in {log}")

        # the margin's free sites at each end of every gap, the rest filled widest first
        counts = Counter()
        for y, (row_left, row_right) in rows.items():
            placed = sorted(cells.get(y, []))
            fixed = [(left, right) for left, right, master in placed if master not in order]
            edges = [(row_left, row_left)] + fixed + [(row_right, row_right)]
            for (_, start), (end, _) in zip(edges, edges[1:]):
                fill = [(left, right, master) for left, right, master in placed
                        if master in order and start <= left and right <= end]
                with self.subTest(row=y, gap=(start, end)):
                    expected = greedy(end - start - 2 * margin * site, widths)
                    self.assertEqual([master for _, _, master in fill], expected)
                    if fill:
                        self.assertGreaterEqual(fill[0][0] - start, margin * site)
                        self.assertGreaterEqual(end - fill[-1][1], margin * site)
                        for before, after in zip(fill, fill[1:]):
                            self.assertEqual(before[1], after[0])
                counts.update(master for _, _, master in fill)
        self.assertEqual(sum(counts.values()), sum(len(row) for row in cells.values()) - 3)
        summary = ", ".join(f"{counts[master]} {master}" for master in order)
        self.assertIn(f"insert_decaps: {sum(counts.values())} decaps ({summary})", out.splitlines())
        return counts

    def test_kit_decaps_widest_first(self):
        counts = self.check_fill("kit_decaps", "sg13g2_decap_4 sg13g2_decap_8", KIT_DECAPS)
        self.assertGreater(counts["sg13g2_decap_8"], 0)

    def test_avrow_decaps(self):
        lefs = [ROOT / "lef" / f"{master}.lef" for master in AVROW_DECAPS]
        counts = self.check_fill("avrow_decaps", " ".join(AVROW_DECAPS), AVROW_DECAPS, lefs)
        self.assertGreater(counts["av_decap_24"], 0)

    def test_margin_of_none_and_of_seven(self):
        tight = self.check_fill("margin_0", "sg13g2_decap_8 sg13g2_decap_4", KIT_DECAPS, margin=0)
        wide = self.check_fill("margin_7", "sg13g2_decap_8 sg13g2_decap_4", KIT_DECAPS, margin=7)
        self.assertGreater(sum(tight.values()), sum(wide.values()))

    def test_unset_masters_stop_the_hook(self):
        code, out, log = run_hook("unset_masters", None)
        self.assertNotEqual(code, 0, f"openroad went on; see {log}")
        self.assertIn("insert_decaps: AVROW_DECAP_MASTERS is not set; flow/avrow.mk gives it a default", out)
        self.assertNotIn("placement checked", out.splitlines())

    def test_bad_margin_stops_the_hook(self):
        for margin in (None, "-1", "two", "1.5", ""):
            with self.subTest(margin=margin):
                code, out, log = run_hook(f"margin_{margin}", "sg13g2_decap_8", margin=margin)
                self.assertNotEqual(code, 0, f"openroad went on; see {log}")
                self.assertTrue(re.search(r"insert_decaps: AVROW_DECAP_MARGIN (must be a whole number of at least 0"
                                          r"|is not set)", out), f"no error line in {log}")
                self.assertNotIn("placement checked", out.splitlines())

    def test_unknown_master_stops_the_hook(self):
        code, out, log = run_hook("unknown_master", "sg13g2_decap_8 nokit_decap_4")
        self.assertNotEqual(code, 0, f"openroad went on; see {log}")
        self.assertTrue(re.search(r"^Error: .*insert_decaps: nokit_decap_4 is not in the loaded LEF$", out, re.M),
                        f"no error line in {log}")
        self.assertNotIn("placement checked", out.splitlines())

    def test_empty_variable_stops_the_hook(self):
        code, out, log = run_hook("no_master", "")
        self.assertNotEqual(code, 0, f"openroad went on; see {log}")
        self.assertIn("insert_decaps: AVROW_DECAP_MASTERS names no master", out)


if __name__ == "__main__":
    unittest.main()
