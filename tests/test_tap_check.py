import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "tap_check.py"

SITE = 0.48
WIDTH = 3 * SITE
HEIGHT = 3.78
STRIP_HEIGHT = 0.30
AREA = WIDTH * STRIP_HEIGHT
PERIMETER = 2 * (WIDTH + STRIP_HEIGHT)

CDL = f"""* av_tap trial
.SUBCKT av_tap VDD VSS
*.PININFO VDD:B VSS:B
R0 VDD well ntap1 A={AREA:.6g}p P={PERIMETER:.6g}u
R1 VSS sub! ptap1 A={AREA:.6g}p P={PERIMETER:.6g}u
.ENDS
"""


def write_trial_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("av_tap")

    def box(layer, datatype, x1, y1, x2, y2):
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))

    def text(layer, datatype, string, x, y):
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(string, x, y))

    box(189, 4, 0, 0, WIDTH, HEIGHT)

    # rails
    for name, bottom, top in (("VSS", -0.22, 0.22), ("VDD", 3.56, 4.00)):
        box(8, 0, 0, bottom, WIDTH, top)
        box(8, 2, 0, bottom, WIDTH, top)
        text(8, 25, name, WIDTH / 2, (bottom + top) / 2)

    # substrate tie
    box(1, 0, 0, -0.15, WIDTH, 0.15)
    box(14, 0, -0.07, -0.18, WIDTH + 0.07, 0.18)
    box(40, 0, 0, -0.15, WIDTH, 0.15)
    text(63, 0, "sub!", WIDTH / 2, 0)

    # well tie
    box(1, 0, 0, 3.63, WIDTH, 3.93)
    box(31, 0, -0.24, 1.75, WIDTH + 0.24, 4.17)
    text(63, 0, "well", WIDTH / 2, HEIGHT)

    # contacts
    for k in range(3):
        x = 0.16 + k * SITE
        for y in (0, HEIGHT):
            box(6, 0, x, y - 0.08, x + 0.16, y + 0.08)

    layout.write(str(path))


def remove_well_label(source, target):
    layout = db.Layout()
    layout.read(str(source))
    shapes = layout.top_cell().shapes(layout.layer(63, 0))
    labels = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "well"]
    assert labels
    for shape in labels:
        shapes.erase(shape)
    layout.write(str(target))


def run_check(tmp_path, gds, env=None):
    cdl = tmp_path / "av_tap.cdl"
    cdl.write_text(CDL)
    command = [sys.executable, str(CHECK), "--gds", str(gds), "--cdl", str(cdl),
               "--cell", "av_tap", "--run-dir", str(tmp_path / "runs")]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    lines = result.stdout.strip().splitlines()
    assert lines, result.stderr
    return result.returncode, lines


def test_trial_layout_passes(tmp_path):
    gds = tmp_path / "av_tap.gds"
    write_trial_gds(gds)
    code, lines = run_check(tmp_path, gds)
    assert lines[-1] == "tap check: PASS", lines
    assert code == 0
    assert "ntap1: 1 extracted, 1 in schematic" in lines
    assert "ptap1: 1 extracted, 1 in schematic" in lines


def test_missing_ntap1_fails(tmp_path):
    gds = tmp_path / "av_tap.gds"
    write_trial_gds(tmp_path / "full.gds")
    remove_well_label(tmp_path / "full.gds", gds)
    code, lines = run_check(tmp_path, gds)
    assert code != 0
    assert lines[-1].startswith("tap check: FAIL:")
    assert "ntap1" in lines[-1]
    assert "ptap1" not in lines[-1]
    assert "ntap1: 0 extracted, 1 in schematic" in lines


def test_missing_gds_fails(tmp_path):
    code, lines = run_check(tmp_path, tmp_path / "absent.gds")
    assert code != 0
    assert lines[-1].startswith("tap check: FAIL:")
    assert "absent.gds" in lines[-1]


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "av_tap.gds"
    gds.write_bytes(b"this is not a stream file\n" * 40)
    code, lines = run_check(tmp_path, gds)
    assert code != 0
    assert lines[-1].startswith("tap check: FAIL:")


def test_missing_kit_fails(tmp_path):
    gds = tmp_path / "av_tap.gds"
    write_trial_gds(gds)
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    code, lines = run_check(tmp_path, gds, env=env)
    assert code != 0
    assert lines[-1].startswith("tap check: FAIL:")
