import os
import re
import shutil
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spare_keep"
RUNS = ROOT / "build" / "tests" / "spare_keep"
RESULTS = "results/ihp-sg13g2/one_spare/base"

# the rtl, the hooks, and what is expected: spares in the synthesised netlist, instances that
# floorplan's eliminate_dead_logic removes, and spares in the floorplan database
VARIANTS = {
    "unmarked": ("one_spare_unmarked.sv", {}, (0, 0, 0)),
    "keep_only": ("one_spare.sv", {}, (1, 1, 0)),
    "kept": ("one_spare.sv", {"PRE_FLOORPLAN_TCL": CASES / "keep_spares.tcl"}, (1, 0, 1)),
    "inserted": ("one_spare_unmarked.sv", {"POST_TAPCELL_TCL": ROOT / "flow" / "insert_spares.tcl", "AVROW_SPARES": 4},
                 (0, 0, 4)),
}


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise AssertionError(f"FLOW_HOME ({home}) holds no flow Makefile")
    return home


class KeepingASpare(unittest.TestCase):
    """Each way of keeping av_spare_x2n2 that the cell's README gives, through the flow's own
    synthesis and floorplan on a one-spare design."""

    @classmethod
    def setUpClass(cls):
        home = flow_home()
        if RUNS.exists():
            shutil.rmtree(RUNS)
        cls.runs = {}
        for name, (rtl, hooks, _) in VARIANTS.items():
            work = RUNS / name
            work.mkdir(parents=True)
            settings = [f"{key}={value}" for key, value in hooks.items()]
            command = ["make", "-C", home, f"DESIGN_CONFIG={CASES / 'config.mk'}", f"WORK_HOME={work}",
                       f"SPARE_RTL={CASES / rtl}", *settings, "floorplan"]
            log = (work / "flow.log").open("w")
            cls.runs[name] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log, work)
        for process, log, _ in cls.runs.values():
            process.wait()
            log.close()

    def figures(self, name):
        process, _, work = self.runs[name]
        self.assertEqual(process.returncode, 0, f"the flow failed; see {work / 'flow.log'}")
        netlist = (work / RESULTS / "1_2_yosys.v").read_text()
        synthesised = len(re.findall(r"^\s*av_spare_x2n2\s", netlist, re.M))
        log = (work / "logs/ihp-sg13g2/one_spare/base/2_1_floorplan.log").read_text()
        removed = re.findall(r"^Removed (\d+) unused instances", log, re.M)
        self.assertEqual(len(removed), 1, "the floorplan log has no single eliminate_dead_logic line")
        count = subprocess.run(["openroad", "-no_splash", "-exit", str(CASES / "count_spares.tcl")],
                               env=dict(os.environ, SPARE_ODB=str(work / RESULTS / "2_floorplan.odb")),
                               capture_output=True, text=True)
        placed = re.findall(r"^spares (\d+)$", count.stdout, re.M)
        self.assertEqual((count.returncode, len(placed)), (0, 1), count.stdout + count.stderr)
        return synthesised, int(removed[0]), int(placed[0])

    def test_an_unmarked_spare_is_removed_by_synthesis(self):
        self.assertEqual(self.figures("unmarked"), VARIANTS["unmarked"][2])

    def test_keep_alone_loses_the_spare_at_floorplan(self):
        self.assertEqual(self.figures("keep_only"), VARIANTS["keep_only"][2])

    def test_keep_and_dont_touch_hold_the_spare(self):
        self.assertEqual(self.figures("kept"), VARIANTS["kept"][2])

    def test_spares_inserted_after_the_floorplan_stay(self):
        self.assertEqual(self.figures("inserted"), VARIANTS["inserted"][2])


class LibertyMarks(unittest.TestCase):
    def test_openroad_takes_dont_use_from_the_liberty_alone(self):
        result = subprocess.run(["openroad", "-no_splash", "-exit", str(CASES / "dont_use.tcl")],
                                env=dict(os.environ, AVROW_ROOT=str(ROOT)), capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        listed = result.stdout.split("Don't Use Cells:", 1)
        self.assertEqual(len(listed), 2, result.stdout)
        names = set(listed[1].split())
        self.assertLessEqual({"av_tap", "av_decap_12", "av_spare_x2n2"}, names)
        self.assertFalse({"av_tiehi", "av_tielo"} & names)


if __name__ == "__main__":
    unittest.main()
