import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tech" / "kit_reach.py"
sys.path.insert(0, str(SCRIPT.parent))
import kit_reach  # noqa: E402

WIDTH = 0.96
HEIGHT = 3.78

# pSD left and right edges of each trial cell, in um
TRIAL = {
    "sg13g2_past_left": (-0.20, 0.90),
    "sg13g2_past_right": (0.10, WIDTH + 0.25),
    "sg13g2_inside": (0.10, 0.90),
}


def write_gds(path, cells, boundary=True, psd=True):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        left, right = TRIAL[name]
        if boundary:
            cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, WIDTH, HEIGHT))
        if psd:
            cell.shapes(layout.layer(14, 0)).insert(db.DBox(left, 1.76, right, 3.60))
        cell.shapes(layout.layer(31, 0)).insert(db.DBox(-0.24, 1.75, WIDTH + 0.24, 4.17))
        cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, -0.15, WIDTH, 0.15))
    layout.write(str(path))


def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


class KitReach(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-reach-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)

    def test_picks_each_side_in_both_orders(self):
        for order in (list(TRIAL), list(reversed(TRIAL))):
            gds = self.tmp / "trial.gds"
            write_gds(gds, order)
            reach = kit_reach.read_reach(gds)
            self.assertEqual(reach["sg13g2_past_left"]["pSD"], (0.2, 0.0))
            self.assertEqual(reach["sg13g2_past_right"]["pSD"], (0.0, 0.25))
            self.assertEqual(reach["sg13g2_inside"]["pSD"], (0.0, 0.0))
            self.assertEqual(reach["sg13g2_inside"]["NWell"], (0.24, 0.24))
            worst = kit_reach.farthest(reach)
            self.assertEqual(worst[("pSD", "left")], (0.2, "sg13g2_past_left"))
            self.assertEqual(worst[("pSD", "right")], (0.25, "sg13g2_past_right"))

    def test_abuts_list_from_the_command_line(self):
        gds = self.tmp / "trial.gds"
        write_gds(gds, TRIAL)
        code, out, err = run_script("--gds", str(gds), "--abuts")
        self.assertEqual(code, 0, err)
        # NWell is equal in every cell, so the first by name stands for it
        self.assertEqual(out.strip(), 'abuts = ["sg13g2_inside", "sg13g2_past_left", "sg13g2_past_right"]')

    def test_table_has_a_line_per_cell(self):
        gds = self.tmp / "trial.gds"
        write_gds(gds, TRIAL)
        code, out, err = run_script("--gds", str(gds), "--layers", "pSD")
        self.assertEqual(code, 0, err)
        self.assertIn("sg13g2_past_right 0.000 0.250", out)
        self.assertIn("farthest pSD left 0.200 sg13g2_past_left", out)

    def test_no_boundary_fails(self):
        gds = self.tmp / "trial.gds"
        write_gds(gds, TRIAL, boundary=False)
        code, out, err = run_script("--gds", str(gds))
        self.assertNotEqual(code, 0)
        self.assertIn("no prBoundary", err)

    def test_no_layer_fails(self):
        gds = self.tmp / "trial.gds"
        write_gds(gds, TRIAL, psd=False)
        code, out, err = run_script("--gds", str(gds))
        self.assertNotEqual(code, 0)
        self.assertIn("no pSD", err)

    def test_missing_and_garbled_files_fail(self):
        code, out, err = run_script("--gds", str(self.tmp / "absent.gds"))
        self.assertNotEqual(code, 0)
        self.assertIn("no such file", err)
        garbled = self.tmp / "garbled.gds"
        garbled.write_bytes(b"this is not a stream file\n" * 40)
        code, out, err = run_script("--gds", str(garbled))
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read as GDS", err)

    def test_unknown_layer_fails(self):
        gds = self.tmp / "trial.gds"
        write_gds(gds, TRIAL)
        code, out, err = run_script("--gds", str(gds), "--layers", "Metal9")
        self.assertNotEqual(code, 0)
        self.assertIn("unknown layer Metal9", err)

    def test_farthest_psd_is_the_templates_psd_reach(self):
        worst = kit_reach.farthest(kit_reach.read_reach(Path(os.environ["PDK_ROOT"]) / kit_reach.KIT_GDS, ["pSD"]))
        template = tomllib.loads((ROOT / "tech" / "sg13g2.toml").read_text())
        reach = max(worst[("pSD", side)][0] for side in kit_reach.SIDES)
        self.assertEqual(reach, template["wells"]["psd_reach"])

    def test_signoff_abuts_the_kit_cells_of_farthest_reach(self):
        code, out, err = run_script("--abuts")
        self.assertEqual(code, 0, err)
        config = (ROOT / "signoff" / "avrow.toml").read_text()
        listed = re.search(r"^abuts = .*$", config, re.M)
        self.assertIsNotNone(listed, "signoff/avrow.toml has no library.abuts")
        self.assertEqual(listed.group(0), out.strip())


if __name__ == "__main__":
    unittest.main()
