import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "block" / "dds" / "flow"
HOOK_FLOW = ROOT / "flow"
RUNS = ROOT / "build" / "twin-tests"
KIT_DECAPS = ["sg13g2_decap_8", "sg13g2_decap_4"]
AVROW_DECAPS = ["av_decap_24", "av_decap_12", "av_decap_6", "sg13g2_decap_4"]
sys.path.insert(0, str(ROOT / "tests"))
from make_environment import hand_environment  # noqa: E402

# views that the flow reads, and settings that the twin takes unchanged from config.mk
VIEWS = ["TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS", "LIB_FILES", "TYP_LIB_FILES", "SLOW_LIB_FILES",
         "FAST_LIB_FILES", "ADDITIONAL_LIBS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS",
         "ADDITIONAL_FAST_LIBS", "GDS_FILES", "ADDITIONAL_GDS"]
SAME = ["DESIGN_NAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE", "DDS_SDC_FILE", "SYNTH_HDL_FRONTEND",
        "DIE_AREA", "CORE_AREA", "MAKE_TRACKS", "CORNERS", "HOLD_SLACK_MARGIN", "FILL_CELLS",
        "CTS_CLUSTER_SIZE", "CTS_BUF_DISTANCE", "SKIP_CTS_REPAIR_TIMING", "POST_CTS_TCL",
        "PLACE_DENSITY", "DONT_USE_CELLS", "POST_DETAIL_ROUTE_TCL"]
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
        self.assertEqual(self.twin["PRE_GLOBAL_ROUTE_TCL"], [])
        self.assertEqual(self.twin["POST_DETAIL_ROUTE_TCL"], [str(HOOK_FLOW / "fill_decaps.tcl")])
        self.assertEqual(self.twin["AVROW_DECAP_MASTERS"], KIT_DECAPS)
        self.assertEqual(self.block["TAPCELL_TCL"], [str(HOOK_FLOW / "tapcell.tcl")])
        self.assertEqual(self.block["AVROW_DECAP_MASTERS"], AVROW_DECAPS)

    def test_platform_fill_of_make_twinfill(self):
        fill = resolve(FLOW / "twin_platform_fill.mk", ["POST_DETAIL_ROUTE_TCL", *VIEWS, *SAME[:-1]])
        self.assertEqual(fill["POST_DETAIL_ROUTE_TCL"], [])
        self.assertEqual(fill["FILL_CELLS"], ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8"])
        for name in VIEWS + SAME[:-1]:
            if name != "FILL_CELLS":
                with self.subTest(variable=name):
                    self.assertEqual(fill[name], self.twin[name])

    def test_same_settings(self):
        for name in SAME:
            with self.subTest(variable=name):
                self.assertEqual(self.twin[name], self.block[name])
        for name in ("DIE_AREA", "CORE_AREA", "MAKE_TRACKS", "SDC_FILE", "VERILOG_FILES", "CORNERS"):
            with self.subTest(variable=name):
                self.assertTrue(self.twin[name], f"{name} is empty")


if __name__ == "__main__":
    unittest.main()
