import os
import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "insert_antennas"
RUNS = ROOT / "build" / "tests" / "insert_antennas"
sys.path.insert(0, str(ROOT / "tests"))
from run_folders import fresh_folder  # noqa: E402


def check_kit():
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef")
    for name in ("sg13g2_tech.lef", "sg13g2_stdcell.lef"):
        if not (folder / name).is_file():
            raise AssertionError(f"the kit's {folder / name} is missing")


def run_case(script, run_dir, **settings):
    """openroad on a case's script in a fresh run_dir, with AVROW_ROOT and the given settings as the
    only AVROW_ variables; a setting of None is left unset"""
    check_kit()
    if shutil.which("openroad") is None:
        raise AssertionError("openroad not found on PATH")
    fresh_folder(run_dir)
    env = {key: value for key, value in os.environ.items() if not key.startswith("AVROW_")}
    env["AVROW_ROOT"] = str(ROOT)
    env.update({key: value for key, value in settings.items() if value is not None})
    command = ["openroad", "-exit", "-no_init", "-no_splash", str(script)]
    result = subprocess.run(command, cwd=run_dir, env=env, capture_output=True, text=True)
    log = run_dir / "openroad.log"
    log.write_text(result.stdout + result.stderr)
    return result, log


def run_hook(name, top, no_net=()):
    """the hook on tests/cases/insert_antennas/<top>.v, placed by run.tcl, in a fresh run folder"""
    run_dir = RUNS / name
    result, log = run_case(CASES / "run.tcl", run_dir, AVROW_NETLIST=str(CASES / f"{top}.v"), AVROW_TOP=top,
                           AVROW_NO_NET=" ".join(no_net), AVROW_RUN=str(run_dir))
    return result.returncode, result.stdout.splitlines(), log


def antenna_name(port):
    return "antenna_" + re.sub(r"[^A-Za-z0-9_]", "_", port)


class InsertAntennas(unittest.TestCase):
    """flow/insert_antennas.tcl in OpenROAD on small placed designs of the kit's cells."""

    def check(self, name, top, used, unused, no_net=()):
        code, lines, log = run_hook(name, top, no_net)
        self.assertEqual(code, 0, f"openroad failed; see {log}")

        ports = {}
        antennas = {}
        for line in lines:
            fields = line.split()
            if fields[:1] == ["port"]:
                self.assertEqual(len(fields), 3, line)
                ports[fields[1]] = fields[2]
            elif fields[:1] == ["antenna"]:
                self.assertEqual(len(fields), 4, line)
                antennas[fields[1]] = fields[2]
        self.assertEqual(set(ports), set(used) | set(unused), f"input ports in {log}")
        for port in no_net:
            self.assertEqual(ports[port], "-", f"{port} still has a net")

        self.assertEqual(antennas, {antenna_name(port): ports[port] for port in used})
        for port in unused:
            self.assertIn(f"insert_antennas: input {port} reaches no instance, no antenna", lines)
        self.assertIn(f"insert_antennas: {len(used)} av_antenna_2", lines)

    def test_unused_inputs_get_no_antenna(self):
        self.check("two_unused", "two_unused", used=("ui_in[0]", "ui_in[1]", "ui_in[2]"),
                   unused=("ena", "rst_n", "ui_in[3]"), no_net=("rst_n",))

    def test_design_without_a_used_input_gets_none(self):
        self.check("all_unused", "all_unused", used=(), unused=("ena", "ui_in[0]", "ui_in[1]"))


if __name__ == "__main__":
    unittest.main()
