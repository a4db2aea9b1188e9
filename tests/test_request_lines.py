import os
import re
import shutil
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "target" / "release"
RUNS = ROOT / "build" / "tests" / "request_lines"
# the pin-access table of the README: | cell | pin | access points | where |
ACCESS_ROW = re.compile(r"^\| (av_\w+) \| (\w+) \| (\d+) \|")


def clean_copy(name):
    """the tree as a clone of it would hold it, with the build folder that make leaves, and avrow on PATH"""
    tree = RUNS / name
    if tree.exists():
        shutil.rmtree(tree)
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, check=True).stdout
    for path in filter(None, listed.decode().split("\0")):
        source = ROOT / path
        if source.is_file():
            (tree / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / path)
    (tree / "build").mkdir()
    if not (TOOL / "avrow").is_file():
        raise AssertionError(f"{TOOL / 'avrow'} is missing; run make first")
    return tree, dict(os.environ, PATH=f"{TOOL}{os.pathsep}{os.environ.get('PATH', '')}")


def run(line, tree, env):
    return subprocess.run(line, shell=True, cwd=tree, env=env, capture_output=True, text=True)


def readme_counts(cell):
    counts = {}
    for line in (ROOT / "README.md").read_text().splitlines():
        match = ACCESS_ROW.match(line)
        if match and match.group(1) == cell:
            counts[match.group(2)] = int(match.group(3))
    return counts


class RequestLines(unittest.TestCase):
    def test_route_line_as_written(self):
        tree, env = clean_copy("route")
        result = run("avrow route cells/av_spare_x2n2.sym --grid m1m2 --report build/access.txt", tree, env)
        self.assertEqual(result.returncode, 0, result.stderr)
        counts = {}
        for line in (tree / "build" / "access.txt").read_text().splitlines():
            fields = line.split()
            if fields[0] == "pin":
                counts[fields[2]] = int(fields[3])
        committed = readme_counts("av_spare_x2n2")
        self.assertEqual(set(committed), {"A", "B", "C", "D", "X", "Y", "L_LO"})
        self.assertEqual(counts, committed)

    def test_route_line_names_a_missing_file(self):
        tree, env = clean_copy("route_missing")
        (tree / "cells" / "av_spare_x2n2.sym").unlink()
        result = run("avrow route cells/av_spare_x2n2.sym --grid m1m2 --report build/access.txt", tree, env)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read cells/av_spare_x2n2.sym", result.stderr)
        self.assertFalse((tree / "build" / "access.txt").exists())

    def test_decap_line_as_written(self):
        tree, env = clean_copy("decap")
        result = run("avrow cell decap --sites 12 --corner typ -o build/cells", tree, env)
        self.assertEqual(result.returncode, 0, result.stderr)
        names = sorted(path.name for path in (tree / "build" / "cells").iterdir())
        self.assertEqual(names, ["av_decap_12.cdl", "av_decap_12.gds", "av_decap_12.lef", "av_decap_12.md",
                                 "av_decap_12_typ_1p20V_25C.lib"])
        self.assertRegex((tree / "build" / "cells" / "av_decap_12.md").read_text(), r"\| capacitance at 1 MHz \| \d")

    def test_tech_line_as_written(self):
        tree, env = clean_copy("tech")
        (tree / "tech" / "sg13g2.toml").unlink()
        result = run("avrow tech -o tech/sg13g2.toml", tree, env)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual((tree / "tech" / "sg13g2.toml").read_text(), (ROOT / "tech" / "sg13g2.toml").read_text())


class LibraryLines(unittest.TestCase):
    """make lib CORNERS=typ,slow and make corners, as written, in one clean copy. The copy builds
    avrow again with a copy of target/release, which recompiles the workspace's own crates alone,
    and takes the crates from this checkout's cargo folder."""

    def test_lib_subset_then_corners_as_written(self):
        tree, env = clean_copy("lib_corners")
        shutil.copytree(ROOT / "target" / "release", tree / "target" / "release", symlinks=True)
        env = dict(env, CARGO_HOME=str(ROOT / "build" / "cargo"))
        names = {short: f"avrow_{corner}.lib" for short, corner in (
            ("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"), ("fast", "fast_1p32V_m40C"),
            ("typ15", "typ_1p50V_25C"), ("slow15", "slow_1p35V_125C"), ("fast15", "fast_1p65V_m40C"))}
        lib = tree / "lib"

        def held():
            return {short: (lib / name).read_bytes() for short, name in names.items()}

        before = held()
        verilog = (tree / "cells" / "av_spare_x2n2" / "av_spare_x2n2.v").read_text()

        result = run("make lib CORNERS=nokit", tree, env)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unknown corner 'nokit'; the corners are typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, "
                      "typ_1p50V_25C, slow_1p35V_125C, fast_1p65V_m40C", result.stderr)
        self.assertFalse((tree / "build" / "cells").exists(), "a bad corner must stop the build before drawing")
        self.assertEqual(held(), before)

        result = run("make lib CORNERS=typ,slow", tree, env)
        self.assertEqual(result.returncode, 0, result.stderr[-2000:])
        after = held()
        for short in ("typ", "slow"):
            self.assertEqual(after[short], (tree / "build" / "lib" / names[short]).read_bytes(), short)
        for short in ("fast", "typ15", "slow15", "fast15"):
            self.assertEqual(after[short], before[short], short)
            self.assertFalse((tree / "build" / "lib" / names[short]).exists(), short)

        result = run("make corners", tree, env)
        self.assertEqual(result.returncode, 0, result.stderr[-2000:])
        final = held()
        for short, corner in (("typ15", "typ_1p50V_25C"), ("slow15", "slow_1p35V_125C"), ("fast15", "fast_1p65V_m40C")):
            self.assertEqual(final[short], (tree / "build" / "lib" / names[short]).read_bytes(), short)
            self.assertIn(f"library (avrow_{corner})".encode(), final[short])
        for short in ("typ", "slow", "fast"):
            self.assertEqual(final[short], after[short], short)
        self.assertEqual((tree / "cells" / "av_spare_x2n2" / "av_spare_x2n2.v").read_text(), verilog)


if __name__ == "__main__":
    unittest.main()
