import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "tests"))
from run_folders import fresh_folder  # noqa: E402

import characterise  # noqa: E402
import figures  # noqa: E402
from logic import Function  # noqa: E402
from test_benches import signoff_sim  # noqa: E402

AVROW = ROOT / "target" / "release" / "avrow"
RUNS = ROOT / "build" / "tests" / "cell_figures"
TYP = "typ_1p20V_25C"
ROW = re.compile(r"^\| (.+?) \| ([-+0-9.e]+) \| (\S+) \|$")

# oxide capacitance 3.9 e0 / toxo and gate overlap lov of the kit's sg13g2_moslv_parm.lib, as
# cells/av_decap_12/README.md takes them (fF/um2 and um)
COX = {"n": 3.9 * 8.854e-3 / 2.2404e-3, "p": 3.9 * 8.854e-3 / 1.9704e-3}
LOV = {"n": 0.0294, "p": 0.0253}
# sg13g2_decap_8 by its CDL (two fingers of each device, 1 um long) and its 35.5 fF from the
# schematic in the decap_ac bench's method
KIT_FINGERS = [("n", 0.42, 1.0), ("n", 0.42, 1.0), ("p", 1.0, 1.0), ("p", 1.0, 1.0)]
KIT_CAP_FF = 35.5


def fresh(name):
    return fresh_folder(RUNS / name)


def avrow(arguments, env=None):
    if not AVROW.is_file():
        raise AssertionError(f"{AVROW} is missing; run make first")
    return subprocess.run([str(AVROW), *arguments], cwd=ROOT, capture_output=True, text=True, env=env)


def sheet_figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = ROW.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def oxide_estimate(fingers):
    """oxide over the gate plus the overlap on both edges of every finger, in fF"""
    return sum(COX[kind] * (w * l + 2 * w * LOV[kind]) for kind, w, l in fingers)


def drawn_fingers(gds):
    """each gate of a decap's layout as (kind, w, l) in um, l along the row"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    well = region(31, 0)
    fingers = []
    for gate in (region(1, 0) & region(5, 0)).each():
        box = gate.bbox()
        kind = "p" if not (well & db.Region(gate)).is_empty() else "n"
        fingers.append((kind, box.height() * layout.dbu, box.width() * layout.dbu))
    return fingers


def path_without(program, folder):
    """a PATH on which every program of the present one is found but `program`"""
    shadow = Path(folder)
    shadow.mkdir(parents=True, exist_ok=True)
    kept = []
    for entry in os.environ.get("PATH", "").split(os.pathsep):
        if not entry or not (Path(entry) / program).exists():
            kept.append(entry)
            continue
        for item in Path(entry).iterdir():
            if item.name != program and not (shadow / item.name).exists():
                (shadow / item.name).symlink_to(item)
        kept.append(str(shadow))
    return os.pathsep.join(kept)


class Decaps(unittest.TestCase):
    def test_a_width_the_library_does_not_ship_against_the_hand_figure(self):
        out = fresh("decap_17")
        result = avrow(["cell", "decap", "--sites", "17", "--corner", "typ", "-o", str(out)])
        self.assertEqual(result.returncode, 0, result.stderr)
        measured = sheet_figures(out / "av_decap_17.md")["capacitance at 1 MHz"]

        fingers = drawn_fingers(out / "av_decap_17.gds")
        self.assertEqual({kind for kind, _, _ in fingers}, {"n", "p"})
        hand = oxide_estimate(fingers) * KIT_CAP_FF / oxide_estimate(KIT_FINGERS)
        self.assertAlmostEqual(measured / hand, 1, delta=0.05, msg=f"{measured} fF against {hand:.1f} fF by hand")

    def test_the_library_decap_against_the_bench(self):
        out = fresh("decap_12")
        result = avrow(["cell", "decap", "--sites", "12", "--corner", "typ", "-o", str(out)])
        self.assertEqual(result.returncode, 0, result.stderr)
        sheet = sheet_figures(out / "av_decap_12.md")
        self.assertNotIn("No bench was run", (out / "av_decap_12.md").read_text())

        _, bench, _ = signoff_sim("decap_ac", fresh("decap_ac"))
        self.assertIn("d12_cap_ff", bench)
        self.assertAlmostEqual(sheet["capacitance at 1 MHz"] / bench["d12_cap_ff"], 1, delta=0.02)
        self.assertAlmostEqual(sheet["leakage"] / bench["d12_leak_pa"], 1, delta=0.02)
        self.assertAlmostEqual(sheet["leakage per fF"] / bench["d12_leak_per_ff_pa"], 1, delta=0.02)
        self.assertAlmostEqual(sheet["capacitance per um2 of cell"] / bench["d12_density_ff_um2"], 1, delta=0.02)


class Ties(unittest.TestCase):
    def test_levels_and_leakage_against_the_bench(self):
        out = fresh("ties")
        for kind in ("tiehi", "tielo"):
            result = avrow(["cell", kind, "--corner", "typ", "-o", str(out)])
            self.assertEqual(result.returncode, 0, result.stderr)
        high, low = sheet_figures(out / "av_tiehi.md"), sheet_figures(out / "av_tielo.md")

        _, bench, _ = signoff_sim("tie_dc", fresh("tie_dc"))
        self.assertIn("hi_drop_mv", bench)
        vdd = characterise.CORNERS[TYP][1]
        self.assertAlmostEqual(high["VDD minus L_HI, 10 uA"] / bench["hi_drop_mv"], 1, delta=0.02)
        # the sheet gives the level to four digits
        self.assertAlmostEqual(high["level of L_HI with 10 uA drawn"], vdd - bench["hi_drop_mv"] / 1e3, delta=6e-4)
        self.assertAlmostEqual(low["L_LO minus VSS, 10 uA"] / bench["lo_rise_mv"], 1, delta=0.02)
        self.assertAlmostEqual(high["leakage"] / bench["hi_leak_pa"], 1, delta=0.02)
        self.assertAlmostEqual(low["leakage"] / bench["lo_leak_pa"], 1, delta=0.02)


class Refusals(unittest.TestCase):
    def test_no_ngspice_keeps_the_drawn_views(self):
        out = fresh("no_ngspice")
        env = dict(os.environ, PATH=path_without("ngspice", out / "bin"), PYTHON=sys.executable)
        result = avrow(["cell", "decap", "--sites", "17", "--corner", "typ", "-o", str(out / "cells")], env)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ngspice is not on PATH", result.stderr)
        views = sorted(path.name for path in (out / "cells").iterdir() if not path.name.startswith("."))
        self.assertEqual(views, ["av_decap_17.cdl", "av_decap_17.gds", "av_decap_17.lef"])

    def test_a_cell_outside_the_library_needs_its_schematic(self):
        out = fresh("no_schematic")
        result = avrow(["cell", "decap", "--sites", "17", "-o", str(out)])
        self.assertEqual(result.returncode, 0, result.stderr)
        (out / "av_decap_17.cdl").unlink()
        result = subprocess.run([sys.executable, str(ROOT / "char" / "cell.py"), "cell", "--cell", "av_decap_17",
                                 "--corner", "typ", "--dir", str(out)], cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("holds no av_decap_17.cdl", result.stderr)
        self.assertEqual(sorted(path.name for path in out.iterdir() if not path.name.startswith(".")),
                         ["av_decap_17.gds", "av_decap_17.lef"])


class Entries(unittest.TestCase):
    def test_a_generated_decap_takes_the_kit_cells_of_the_nearest_library_width(self):
        table = characterise.cell_table()
        for name, kit in (("av_decap_8", ["sg13g2_decap_4"]), ("av_decap_10", ["sg13g2_decap_8"]),
                          ("av_decap_9", ["sg13g2_decap_4"]), ("av_decap_18", ["sg13g2_decap_8"]),
                          ("av_decap_45", ["sg13g2_decap_8"])):
            entry = characterise.table_entry(table, name)
            self.assertEqual(entry["kit"], kit, name)
            self.assertNotIn("rows", entry)
        self.assertIn("rows", characterise.table_entry(table, "av_decap_12"))

    def test_an_unknown_name_fails(self):
        for name in ("av_decap_", "av_decapx_12", "av_inverter"):
            with self.assertRaisesRegex(characterise.CharError, "is not in the cell table"):
                characterise.table_entry(characterise.cell_table(), name)


def stand_in(footprint, outputs=None):
    netlist = Path(tempfile.gettempdir()) / "avrow-figures-stand-in.spice"
    return SimpleNamespace(name="av_probe", footprint=footprint, outputs=outputs or {}, ports=["L", "VDD", "VSS"],
                           netlist=netlist, area=10.0)


class Figures(unittest.TestCase):
    def run_with(self, cell, values):
        saved = figures.ngspice
        figures.ngspice = lambda run_dir, deck, label: values
        try:
            return figures.measure(cell, TYP, fresh("stand_in"))
        finally:
            figures.ngspice = saved

    def test_a_decap_reads_its_figures(self):
        rows = dict((name, value) for name, value, _ in self.run_with(stand_in("decap"), {"cap": 2e-14, "leak": 4e-10}))
        self.assertAlmostEqual(rows["capacitance at 1 MHz"], 20)
        self.assertAlmostEqual(rows["capacitance per um2 of cell"], 2)
        self.assertAlmostEqual(rows["leakage per fF"], 20)

    def test_a_capacitance_at_zero_or_below_fails(self):
        for value in (0.0, -1e-15):
            with self.assertRaisesRegex(characterise.CharError, "at or below zero"):
                self.run_with(stand_in("decap"), {"cap": value, "leak": 1e-12})

    def test_a_missing_figure_fails(self):
        with self.assertRaisesRegex(characterise.CharError, "ngspice gave no cap"):
            self.run_with(stand_in("decap"), {"leak": 1e-12})
        with self.assertRaisesRegex(characterise.CharError, "ngspice gave no level"):
            self.run_with(stand_in("tiehi", {"L": Function("1")}), {"leak": 1e-12})

    def test_a_tie_level_of_each_sense(self):
        high = dict((name, value) for name, value, _ in self.run_with(stand_in("tiehi", {"L": Function("1")}), {"level": 1.15, "leak": 2e-12}))
        low = dict((name, value) for name, value, _ in self.run_with(stand_in("tielo", {"L": Function("0")}), {"level": 0.02, "leak": 2e-12}))
        self.assertAlmostEqual(high["VDD minus L, 10 uA"], 50)
        self.assertAlmostEqual(low["L minus VSS, 10 uA"], 20)
        self.assertAlmostEqual(high["leakage"], 2)

    def test_a_tie_needs_one_constant_output(self):
        for outputs in ({"L": Function("1"), "M": Function("0")}, {"L": Function("!A")}):
            with self.assertRaisesRegex(characterise.CharError, "exactly one output, a constant"):
                self.run_with(stand_in("tiehi", outputs), {"level": 1.1, "leak": 1e-12})

    def test_a_kind_without_stated_figures_runs_nothing(self):
        self.assertEqual(self.run_with(stand_in("tap"), {}), [])


if __name__ == "__main__":
    unittest.main()
