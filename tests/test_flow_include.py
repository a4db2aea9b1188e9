import os
import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CASES = ROOT / "tests" / "cases" / "flow_hooks"
RUNS = ROOT / "build" / "tests" / "flow_include"
sys.path.insert(0, str(ROOT / "tests"))
from make_environment import hand_environment  # noqa: E402
from test_insert_antennas import run_case  # noqa: E402
from test_twin import resolve as resolve_flow  # noqa: E402

AVROW_LEFS = ["av_tap.lef", "av_tiehi.lef", "av_tielo.lef", "av_decap_6.lef", "av_decap_12.lef",
              "av_decap_24.lef", "av_antenna_2.lef", "av_spare_x2n2.lef"]
SETTINGS = {"AVROW_TAP_DISTANCE": ["20"], "AVROW_SPARES": ["4"], "AVROW_INPUT_ANTENNAS": ["1"],
            "AVROW_DECAP_MASTERS": ["av_decap_24", "av_decap_12", "av_decap_6", "sg13g2_decap_4"]}
HOOKS = {"MAKE_TRACKS": "make_tracks.tcl", "TAPCELL_TCL": "tapcell.tcl", "POST_TAPCELL_TCL": "insert_spares.tcl",
         "PRE_GLOBAL_ROUTE_TCL": "pre_global_route.tcl", "POST_DETAIL_ROUTE_TCL": "fill_decaps.tcl"}
GCD = ["DESIGN_NAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE", "USE_FILL", "PLACE_DENSITY", "CORE_UTILIZATION",
       "TNS_END_PERCENT", "SWAP_ARITH_OPERATORS", "OPENROAD_HIERARCHICAL"]
NAMES = ["ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_FAST_LIBS",
         "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "FILL_CELLS", *HOOKS, *SETTINGS, *GCD]


def resolve(config, name):
    return resolve_flow(config, NAMES, RUNS / f"resolve_{name}")


def avrow_lines(path):
    return [line for line in path.read_text().splitlines()
            if "avrow" in line.lower() and not line.lstrip().startswith("#")]


class Include(unittest.TestCase):
    """flow/avrow.mk in the configurations of gcd and the DDS block, and in one written elsewhere"""

    @classmethod
    def setUpClass(cls):
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise AssertionError("FLOW_HOME is not set")
        cls.gcd_own = Path(flow_home, "designs", "ihp-sg13g2", "gcd", "config.mk")
        if not cls.gcd_own.is_file():
            raise AssertionError(f"the flow's gcd design {cls.gcd_own} is missing")
        cls.gcd = resolve(ROOT / "block" / "gcd" / "config.mk", "gcd")
        cls.plain = resolve(cls.gcd_own, "plain")
        cls.dds = resolve(ROOT / "block" / "dds" / "flow" / "config.mk", "dds")

    def check_avrow(self, values):
        self.assertEqual([Path(path).name for path in values["ADDITIONAL_LEFS"]], AVROW_LEFS)
        for path in values["ADDITIONAL_LEFS"]:
            self.assertEqual(Path(path).parent, ROOT / "lef")
        self.assertEqual(len(values["ADDITIONAL_GDS"]), len(AVROW_LEFS))
        self.assertEqual(values["ADDITIONAL_SLOW_LIBS"], [str(ROOT / "lib" / "avrow_slow_1p08V_125C.lib")])
        self.assertEqual(values["TIEHI_CELL_AND_PORT"], ["av_tiehi", "L_HI"])
        self.assertEqual(values["TIELO_CELL_AND_PORT"], ["av_tielo", "L_LO"])
        self.assertEqual(values["FILL_CELLS"], ["sg13g2_fill_1", "sg13g2_fill_2"])
        for variable, script in HOOKS.items():
            self.assertEqual(values[variable], [str(FLOW / script)], variable)

    def test_gcd_takes_avrow(self):
        self.check_avrow(self.gcd)
        for variable, default in SETTINGS.items():
            self.assertEqual(self.gcd[variable], default, variable)

    def test_gcd_keeps_its_own_settings(self):
        for variable in GCD:
            with self.subTest(variable=variable):
                self.assertEqual(self.gcd[variable], self.plain[variable])
        self.assertEqual(self.plain["TIEHI_CELL_AND_PORT"], ["sg13g2_tiehi", "L_HI"])
        self.assertEqual(self.plain["ADDITIONAL_LEFS"], [])

    def test_gcd_reads_the_flows_design_and_adds_one_line(self):
        lines = avrow_lines(ROOT / "block" / "gcd" / "config.mk")
        self.assertEqual(lines, ["include $(dir $(lastword $(MAKEFILE_LIST)))../../flow/avrow.mk"])
        self.assertEqual(self.gcd["DESIGN_NAME"], ["gcd"])
        for path in self.gcd["VERILOG_FILES"]:
            self.assertTrue(Path(path).resolve().is_relative_to(Path(os.environ["FLOW_HOME"]).resolve()), path)

    def test_dds_takes_avrow_through_the_include_alone(self):
        self.check_avrow(self.dds)
        text = "\n".join(line for line in (ROOT / "block" / "dds" / "flow" / "config.mk").read_text().splitlines()
                         if not line.lstrip().startswith("#"))
        self.assertEqual(avrow_lines(ROOT / "block" / "dds" / "flow" / "config.mk"),
                         ["include $(abspath $(DDS_HOME)/../..)/flow/avrow.mk"])
        for word in ("av_", "ADDITIONAL_", "TIEHI", "TIELO", "TAPCELL", "MAKE_TRACKS", "FILL_CELLS"):
            self.assertNotIn(word, text)

    def test_design_settings_and_root_from_elsewhere(self):
        folder = RUNS / "elsewhere"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        config = folder / "config.mk"
        config.write_text(f"include {self.gcd_own}\n"
                          "export AVROW_TAP_DISTANCE = 35\nexport AVROW_SPARES = 2\n"
                          f"include {FLOW / 'avrow.mk'}\n")
        values = resolve(config, "elsewhere")
        self.check_avrow(values)
        self.assertEqual(values["AVROW_TAP_DISTANCE"], ["35"])
        self.assertEqual(values["AVROW_SPARES"], ["2"])
        self.assertEqual(values["AVROW_DECAP_MASTERS"], SETTINGS["AVROW_DECAP_MASTERS"])


class MissingViews(unittest.TestCase):
    """the include in a copy of the tree that lacks a view stops the flow before synthesis"""

    def copy_tree(self, name, cells):
        folder = RUNS / name
        if folder.exists():
            shutil.rmtree(folder)
        for part in ("flow", "lef", "lib"):
            shutil.copytree(ROOT / part, folder / part)
        (folder / "block" / "gcd").mkdir(parents=True)
        shutil.copy(ROOT / "block" / "gcd" / "config.mk", folder / "block" / "gcd")
        if cells:
            (folder / "build" / "cells").mkdir(parents=True)
            for gds in (ROOT / "build" / "cells").glob("*.gds"):
                shutil.copy(gds, folder / "build" / "cells")
        return folder

    def synthesis(self, folder):
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise AssertionError("FLOW_HOME is not set")
        env = hand_environment()
        command = ["make", "--no-print-directory", "-C", flow_home, f"DESIGN_CONFIG={folder / 'block' / 'gcd' / 'config.mk'}",
                   f"WORK_HOME={folder / 'work'}", "synth"]
        return subprocess.run(command, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)

    def test_tree_without_cells_stops_before_synthesis(self):
        folder = self.copy_tree("no_cells", cells=False)
        result = self.synthesis(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(f"avrow: {folder}/build/cells/av_tap.gds is missing (and 7 more of avrow's views); "
                      f"run make in the avrow checkout {folder} first", result.stderr)
        self.assertFalse((folder / "work").exists())

    def test_missing_liberty_is_named(self):
        folder = self.copy_tree("no_slow_lib", cells=True)
        (folder / "lib" / "avrow_slow_1p08V_125C.lib").unlink()
        result = self.synthesis(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(f"avrow: {folder}/lib/avrow_slow_1p08V_125C.lib is missing; "
                      f"run make in the avrow checkout {folder} first", result.stderr)
        self.assertFalse((folder / "work").exists())


def run_hooks(name, hooks, die="0 0 80 60", core="10.1 10.3 70.3 50.5", **settings):
    """the hooks of flow/ on three kit cells in a fresh floorplan, by tests/cases/flow_hooks/run.tcl"""
    result, log = run_case(CASES / "run.tcl", RUNS / name, AVROW_HOOKS=" ".join(hooks), AVROW_DIE=die, AVROW_CORE=core,
                           **settings)
    report = {"rows": [], "tracks": {}, "insts": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["row"]:
            report["rows"].append((int(fields[2]), int(fields[3])))
        elif fields[:1] == ["tracks"]:
            report["tracks"][(fields[1], fields[2])] = (int(fields[3]), int(fields[4]))
        elif fields[:1] == ["inst"]:
            report["insts"].append(fields[1:])
        elif fields[:1] == ["core"]:
            report["core"] = tuple(int(value) for value in fields[1:])
    report["checked"] = "placement checked" in result.stdout.splitlines()
    return result.returncode, result.stdout + result.stderr, report, log


class Hooks(unittest.TestCase):
    """flow/make_tracks.tcl, tapcell.tcl, insert_spares.tcl and pre_global_route.tcl in OpenROAD"""

    def test_tracks_follow_the_rows_from_any_die_origin(self):
        for name, die in (("origin", "0 0 80 60"), ("shifted", "0.2 0.1 80 60")):
            with self.subTest(die=die):
                code, out, report, log = run_hooks(f"tracks_{name}", ["make_tracks"], die=die)
                self.assertEqual(code, 0, f"openroad failed; see {log}")
                x, y = min(report["rows"], key=lambda row: row[1])
                for layer in ("Metal1", "Metal2"):
                    start_x, pitch_x = report["tracks"][(layer, "x")]
                    start_y, pitch_y = report["tracks"][(layer, "y")]
                    self.assertEqual((pitch_x, pitch_y), (480, 420), layer)
                    self.assertEqual((x - start_x) % pitch_x, 0, f"{layer} x in {log}")
                    self.assertEqual((y - start_y) % pitch_y, 0, f"{layer} y in {log}")

    def test_closer_taps_are_more(self):
        counts = {}
        for distance in ("10", "20"):
            code, out, report, log = run_hooks(f"taps_{distance}", ["tapcell"], AVROW_TAP_DISTANCE=distance)
            self.assertEqual(code, 0, f"openroad failed; see {log}")
            self.assertTrue(report["checked"], f"check_placement failed; see {log}")
            counts[distance] = sum(1 for inst in report["insts"] if inst[1] == "av_tap")
        self.assertGreater(counts["20"], 0)
        self.assertGreater(counts["10"], counts["20"])

    def test_bad_tap_distance_stops_the_hook(self):
        for distance in ("0", "-20", "twenty", ""):
            with self.subTest(distance=distance):
                code, out, report, log = run_hooks(f"taps_bad_{distance}", ["tapcell"], AVROW_TAP_DISTANCE=distance)
                self.assertNotEqual(code, 0, f"openroad went on; see {log}")
                self.assertIn(f"tapcell: AVROW_TAP_DISTANCE must be a distance in um above 0, not '{distance}'", out)
                self.assertFalse(any(inst[1] == "av_tap" for inst in report["insts"]))

    def test_unset_tap_distance_stops_the_hook(self):
        code, out, report, log = run_hooks("taps_unset", ["tapcell"])
        self.assertNotEqual(code, 0, f"openroad went on; see {log}")
        self.assertIn("tapcell: AVROW_TAP_DISTANCE is not set; flow/avrow.mk gives it a default", out)

    def spares(self, count):
        code, out, report, log = run_hooks(f"spares_{count}", ["insert_spares"], AVROW_SPARES=str(count))
        self.assertEqual(code, 0, f"openroad failed; see {log}")
        self.assertTrue(report["checked"], f"check_placement failed; see {log}")
        spares = sorted((inst for inst in report["insts"] if inst[1] == "av_spare_x2n2"),
                        key=lambda inst: int(inst[0].rpartition("_")[2]))
        ties = [inst for inst in report["insts"] if inst[1] == "av_tielo"]
        self.assertEqual(len(spares), count)
        self.assertEqual(len(ties), count)
        for index, spare in enumerate(spares):
            self.assertEqual(spare[0], f"spare_{index}")
            pins = dict(pair.split("=") for pair in spare[4].split(","))
            self.assertEqual(pins, {pin: f"spare_{index}_lo" for pin in ("L_LO", "A", "B", "C", "D")})
        return report["core"], [(int(spare[2]), int(spare[3])) for spare in spares]

    def test_four_spares_at_the_quarter_points(self):
        (left, bottom, right, top), places = self.spares(4)
        xs = sorted({x for x, _ in places})
        ys = sorted({y for _, y in places})
        self.assertEqual(len(xs), 2)
        self.assertEqual(len(ys), 2)
        width, height = right - left, top - bottom
        for x, quarter in zip(xs, (0.25, 0.75)):
            self.assertLessEqual(abs(x - (left + quarter * width)), 480)
        for y, quarter in zip(ys, (0.25, 0.75)):
            self.assertLessEqual(abs(y - (bottom + quarter * height)), 3780)

    def test_other_spare_counts(self):
        for count, columns in ((1, 1), (3, 2), (5, 3)):
            with self.subTest(count=count):
                _, places = self.spares(count)
                self.assertEqual(len({x for x, _ in places}), columns)

    def test_no_spares(self):
        code, out, report, log = run_hooks("spares_none", ["insert_spares"], AVROW_SPARES="0")
        self.assertEqual(code, 0, f"openroad failed; see {log}")
        self.assertIn("insert_spares: AVROW_SPARES is 0, no spares", out)
        self.assertFalse(any(inst[1] in ("av_spare_x2n2", "av_tielo") for inst in report["insts"]))

    def test_bad_spare_count_stops_the_hook(self):
        for count in ("-1", "two", "1.5", ""):
            with self.subTest(count=count):
                code, out, report, log = run_hooks(f"spares_bad_{count}", ["insert_spares"], AVROW_SPARES=count)
                self.assertNotEqual(code, 0, f"openroad went on; see {log}")
                self.assertIn(f"insert_spares: AVROW_SPARES must be a whole number of at least 0, not '{count}'", out)

    def before_routing(self, name, antennas):
        settings = {}
        if antennas is not None:
            settings["AVROW_INPUT_ANTENNAS"] = antennas
        return run_hooks(name, ["pre_global_route"], **settings)

    def test_antennas_on_and_off(self):
        # the harness places no cell, so no input reaches an instance and no diode is placed
        for antennas, ran in (("1", True), ("0", False)):
            with self.subTest(antennas=antennas):
                code, out, report, log = self.before_routing(f"before_routing_{antennas}", antennas)
                self.assertEqual(code, 0, f"openroad failed; see {log}")
                lines = out.splitlines()
                self.assertEqual("insert_antennas: 0 av_antenna_2" in lines, ran, log)
                self.assertEqual("insert_antennas: input a reaches no instance, no antenna" in lines, ran, log)
                self.assertTrue(report["checked"], f"check_placement failed; see {log}")

    def test_bad_antenna_setting_stops_the_hook(self):
        for antennas in ("2", "yes", "", None):
            with self.subTest(antennas=antennas):
                code, out, report, log = self.before_routing(f"before_routing_bad_{antennas}", antennas)
                self.assertNotEqual(code, 0, f"openroad went on; see {log}")
                self.assertTrue(re.search(r"pre_global_route: AVROW_INPUT_ANTENNAS (must be 0 or 1, not '"
                                          + re.escape(antennas or "") + "'|is not set)", out), log)
                self.assertNotIn("insert_antennas: ", out)


if __name__ == "__main__":
    unittest.main()
