import errno
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from make_environment import hand_environment  # noqa: E402
CASES = ROOT / "tests" / "cases" / "block_flow"
STUB_FLOW = CASES / "flow"
STUB_BIN = CASES / "bin"
SYNTH_LOG = ROOT / "checks" / "synth_log.py"
COPIES = ("synth.v", "synth.odb", "6_final.odb", "6_final.gds", "6_final.v", "6_final.spef")
TWIN_COPIES = ("synth.v", "6_final.odb", "6_final.gds", "6_final.v", "6_final.spef")
GCD_COPIES = ("6_final.odb", "6_final.gds", "6_final.v")
# the error line of the stand-in's full log, its path resolved against the stand-in flow
STUB_ERROR = f"{ROOT / 'block' / 'dds' / 'rtl' / 'dds.sv'} line 12, column 5: expected ';'"
# polls of 50 ms for a marker or a reader of the FIFO
POLLS = 600
POLL = 0.05


def clean_environment():
    """the environment of a make started by hand, with the flow and cargo replaced by stand-ins"""
    env = hand_environment()
    env["PATH"] = f"{STUB_BIN}{os.pathsep}{env.get('PATH', '')}"
    env["FLOW_HOME"] = str(STUB_FLOW)
    env.pop("CARGO_HOME", None)
    return env


class BlockFlow(unittest.TestCase):
    """make block, block-synth and access in a BUILD folder of their own, with
    tests/cases/block_flow/flow standing in for the OpenROAD flow scripts and bin/cargo for cargo."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-block-flow-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)
        self.build = self.tmp / "build"
        self.dds = self.build / "dds"
        self.env = clean_environment()
        self.env["CARGO_HOME"] = str(self.tmp / "cargo")
        self.started = []
        self.addCleanup(self.stop_all)

    def stop_all(self):
        for process in self.started:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            if not process.stdout.closed:
                process.stdout.close()

    def command(self, target):
        return ["make", "--no-print-directory", "-C", str(ROOT), target, f"BUILD={self.build}",
                f"PYTHON={sys.executable}", "AVROW=true"]

    def make(self, target, env=None):
        result = subprocess.run(self.command(target), env=env or self.env, capture_output=True,
                                text=True)
        return result.returncode, result.stdout, result.stderr

    def start(self, target, env):
        process = subprocess.Popen(self.command(target), env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)
        self.started.append(process)
        return process

    def plant(self):
        self.dds.mkdir(parents=True, exist_ok=True)
        for name in COPIES:
            (self.dds / name).write_text("old\n")
        (self.build / "access").mkdir(exist_ok=True)
        (self.build / "access" / "access.txt").write_text("ACCESS PASS: 1 avrow signal pins\n")

    def left(self):
        return [name for name in COPIES if (self.dds / name).exists()]

    def contents(self):
        return {name: (self.dds / name).read_text() for name in COPIES}

    def wait_for(self, path, process):
        for _ in range(POLLS):
            if path.exists():
                return
            if process.poll() is not None:
                self.fail(f"the first run ended early: {process.stdout.read()}")
            time.sleep(POLL)
        self.fail(f"{path} did not appear")

    def release(self, fifo):
        for _ in range(POLLS):
            try:
                descriptor = os.open(fifo, os.O_WRONLY | os.O_NONBLOCK)
            except OSError as error:
                if error.errno != errno.ENXIO:
                    raise
                time.sleep(POLL)
                continue
            os.write(descriptor, b"go\n")
            os.close(descriptor)
            return
        self.fail(f"nothing reads {fifo}")

    def held_run(self, target="block"):
        """a run that holds the lock inside synthesis until release() is called"""
        fifo = self.tmp / "hold"
        os.mkfifo(fifo)
        env = dict(self.env, AVROW_STUB_HOLD=str(fifo))
        first = self.start(target, env)
        self.wait_for(self.dds / "synth.started", first)
        return first, fifo

    # a failed run leaves none of the copies
    def test_good_run_leaves_new_copies(self):
        self.plant()
        code, out, error = self.make("block")
        self.assertEqual(code, 0, out + error)
        self.assertEqual(self.contents(), dict.fromkeys(COPIES, "new\n"))

    def test_unset_flow_home_leaves_no_copies(self):
        self.plant()
        env = dict(self.env)
        del env["FLOW_HOME"]
        code, _, error = self.make("block", env)
        self.assertEqual(code, 2)
        self.assertIn("block: FLOW_HOME is not set", error)
        self.assertEqual(self.left(), [])

    def test_empty_flow_home_leaves_no_copies(self):
        self.plant()
        empty = self.tmp / "empty"
        empty.mkdir()
        code, _, error = self.make("block", dict(self.env, FLOW_HOME=str(empty)))
        self.assertEqual(code, 2)
        self.assertIn(f"block: FLOW_HOME ({empty}) holds no Makefile of the OpenROAD flow scripts", error)
        self.assertNotIn("No rule to make target", error)
        self.assertEqual(self.left(), [])

    def test_failed_synthesis_leaves_no_copies(self):
        self.plant()
        code, _, error = self.make("block", dict(self.env, AVROW_STUB_FAIL="synth"))
        self.assertEqual(code, 2)
        self.assertIn("stub flow: syntax error in dds.sv", error)
        self.assertEqual(self.left(), [])

    def test_failed_block_synth_leaves_no_copies(self):
        self.plant()
        code, _, error = self.make("block-synth", dict(self.env, AVROW_STUB_FAIL="synth"))
        self.assertEqual(code, 2, error)
        self.assertEqual(self.left(), [])

    def test_block_synth_removes_the_routed_copies(self):
        self.plant()
        code, out, error = self.make("block-synth")
        self.assertEqual(code, 0, out + error)
        self.assertEqual(self.left(), ["synth.v", "synth.odb"])
        self.assertEqual((self.dds / "synth.v").read_text(), "new\n")
        self.assertEqual((self.dds / "synth.odb").read_text(), "new\n")

    # a failed synthesis names its line
    def test_failed_synthesis_prints_the_error_line(self):
        for target in ("block", "block-synth"):
            with self.subTest(target=target):
                code, out, error = self.make(target, dict(self.env, AVROW_STUB_FAIL="synth"))
                self.assertEqual(code, 2, out + error)
                self.assertIn(STUB_ERROR, out + error)
                self.assertIn("1_yosys_full.log names 1 synthesis error:", out + error)

    def test_access_on_an_empty_database_leaves_no_report(self):
        self.plant()
        (self.dds / "6_final.odb").write_bytes(b"")
        code, out, error = self.make("access")
        self.assertEqual(code, 2)
        self.assertIn("the database is empty", error)
        self.assertNotIn("Traceback", error)
        self.assertEqual(out.splitlines()[-1], "ACCESS FAIL")
        self.assertFalse((self.build / "access" / "access.txt").exists())

    # one run at a time
    def test_second_run_stops_while_the_first_goes_on(self):
        first, fifo = self.held_run()
        holder = (self.build / "dds.lock").read_text()
        self.assertTrue(holder.startswith(f"process {first.pid}, started "), holder)

        for target in ("block", "block-synth"):
            with self.subTest(target=target):
                code, _, error = self.make(target)
                self.assertEqual(code, 2)
                self.assertIn(f"{target}: another run holds {self.build / 'dds.lock'}: process {first.pid}, started ", error)
                self.assertIn("This run stops, and that one goes on.", error)
                self.assertIsNone(first.poll())

        self.release(fifo)
        out, _ = first.communicate()
        self.assertEqual(first.returncode, 0, out)
        self.assertEqual(self.contents(), dict.fromkeys(COPIES, "new\n"))

    def test_lock_is_free_after_its_holder_is_killed(self):
        first, _ = self.held_run()
        os.killpg(first.pid, signal.SIGKILL)
        first.communicate()
        # the file still names the killed run, and only the kernel's lock counts
        self.assertIn(f"process {first.pid},", (self.build / "dds.lock").read_text())

        code, out, error = self.make("block")
        self.assertEqual(code, 0, out + error)
        self.assertEqual(self.contents(), dict.fromkeys(COPIES, "new\n"))

    def test_steps_keep_the_lock_when_the_first_make_alone_is_killed(self):
        first, _ = self.held_run()
        os.kill(first.pid, signal.SIGKILL)
        first.wait()

        code, _, error = self.make("block")
        self.assertEqual(code, 2)
        self.assertIn(f"process {first.pid}, started ", error)
        self.assertIn("That process has ended, and the lock is kept by process ", error)

        os.killpg(first.pid, signal.SIGKILL)
        first.communicate()
        code, out, error = self.make("block")
        self.assertEqual(code, 0, out + error)

    # make twin on the same stand-in, beside the block's copies
    def plant_twin(self):
        twin = self.build / "dds-twin"
        twin.mkdir(parents=True)
        for name in TWIN_COPIES:
            (twin / name).write_text("old\n")
        return twin

    def test_twin_leaves_new_copies_and_the_block_alone(self):
        self.plant()
        twin = self.plant_twin()
        code, out, error = self.make("twin")
        self.assertEqual(code, 0, out + error)
        self.assertEqual({name: (twin / name).read_text() for name in TWIN_COPIES},
                         dict.fromkeys(TWIN_COPIES, "new\n"))
        self.assertEqual(self.contents(), dict.fromkeys(COPIES, "old\n"))

    def test_failed_twin_leaves_no_copies(self):
        twin = self.plant_twin()
        code, _, error = self.make("twin", dict(self.env, AVROW_STUB_FAIL="synth"))
        self.assertEqual(code, 2, error)
        self.assertEqual([name for name in TWIN_COPIES if (twin / name).exists()], [])

    def test_twin_without_flow_home_leaves_no_copies(self):
        twin = self.plant_twin()
        env = dict(self.env)
        del env["FLOW_HOME"]
        code, _, error = self.make("twin", env)
        self.assertEqual(code, 2)
        self.assertIn("twin: FLOW_HOME is not set", error)
        self.assertEqual([name for name in TWIN_COPIES if (twin / name).exists()], [])

    def test_twin_steps_do_not_run_without_the_lock(self):
        twin = self.plant_twin()
        code, _, error = self.make("twin-steps")
        self.assertEqual(code, 2)
        self.assertIn(f"twin-steps: runs only under make twin, with {self.build / 'dds-twin.lock'} held", error)
        self.assertEqual([name for name in TWIN_COPIES if (twin / name).exists()], list(TWIN_COPIES))

    # make gcd, which stops before the stand-in's results would be copied
    def plant_gcd(self):
        gcd = self.build / "gcd"
        gcd.mkdir(parents=True)
        for name in GCD_COPIES:
            (gcd / name).write_text("old\n")
        return gcd

    def test_failed_gcd_leaves_no_copies(self):
        gcd = self.plant_gcd()
        code, _, error = self.make("gcd", dict(self.env, AVROW_STUB_FAIL="synth"))
        self.assertEqual(code, 2, error)
        self.assertEqual([name for name in GCD_COPIES if (gcd / name).exists()], [])

    def test_gcd_without_flow_home_leaves_no_copies(self):
        gcd = self.plant_gcd()
        env = dict(self.env)
        del env["FLOW_HOME"]
        code, _, error = self.make("gcd", env)
        self.assertEqual(code, 2)
        self.assertIn("gcd: FLOW_HOME is not set", error)
        self.assertEqual([name for name in GCD_COPIES if (gcd / name).exists()], [])

    def test_gcd_steps_do_not_run_without_the_lock(self):
        gcd = self.plant_gcd()
        code, _, error = self.make("gcd-steps")
        self.assertEqual(code, 2)
        self.assertIn(f"gcd-steps: runs only under make gcd, with {self.build / 'gcd.lock'} held", error)
        self.assertEqual([name for name in GCD_COPIES if (gcd / name).exists()], list(GCD_COPIES))

    def test_steps_do_not_run_without_the_lock(self):
        self.plant()
        for target in ("block-steps", "block-synth-steps"):
            with self.subTest(target=target):
                code, _, error = self.make(target)
                self.assertEqual(code, 2)
                self.assertIn(f"{target}: runs only under make block or make block-synth", error)
                self.assertEqual(self.left(), list(COPIES))


def synth_log(folder, *options):
    result = subprocess.run([sys.executable, str(SYNTH_LOG), str(folder), *options], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


class SynthLog(unittest.TestCase):
    """checks/synth_log.py on logs written here"""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-synth-log-")
        self.addCleanup(folder.cleanup)
        self.logs = Path(folder.name) / "logs"
        self.logs.mkdir()

    def test_errors_in_two_files(self):
        (self.logs / "1_yosys_full.log").write_text(
            "5. Executing SLANG frontend.\n"
            "rtl/dds.sv:12:25: error: expected ';'\n"
            "    logic [8:4] fcw_skew oops;\n"
            "/design/rtl/dds_reset_sync.sv:7:1: error: unknown module 'dffx'\n"
            "Build failed: 2 errors, 0 warnings\n")
        code, out = synth_log(self.logs, "--relative-to", "/flow")
        self.assertEqual(code, 1, out)
        self.assertIn("1_yosys_full.log names 2 synthesis errors:", out)
        self.assertIn("/flow/rtl/dds.sv line 12, column 25: expected ';'", out)
        self.assertIn("/design/rtl/dds_reset_sync.sv line 7, column 1: unknown module 'dffx'", out)

    def test_log_without_an_error_line(self):
        (self.logs / "1_1_yosys_canonicalize.log").write_text(
            "5. Executing SLANG frontend.\nERROR: Design elaboration failed; see full log for details\n")
        code, out = synth_log(self.logs)
        self.assertEqual(code, 2, out)
        self.assertIn(f"no error line with a file and line number in the synthesis logs of {self.logs} "
                      "(1_1_yosys_canonicalize.log)", out)
        self.assertIn("1_1_yosys_canonicalize.log: ERROR: Design elaboration failed", out)

    def test_missing_log_folder(self):
        missing = self.logs / "ihp-sg13g2"
        code, out = synth_log(missing)
        self.assertEqual(code, 2, out)
        self.assertIn(f"the synthesis log folder {missing} does not exist", out)

    def test_folder_without_a_synthesis_log(self):
        (self.logs / "2_1_floorplan.log").write_text("dds.sv:3:1: error: not a synthesis log\n")
        code, out = synth_log(self.logs)
        self.assertEqual(code, 2, out)
        self.assertIn(f"{self.logs} holds no synthesis log (1_*.log)", out)

    def test_bad_byte(self):
        (self.logs / "1_yosys_full.log").write_bytes(b"5. Executing SLANG frontend.\ndds.sv:12:5: error: \xff\n")
        code, out = synth_log(self.logs)
        self.assertEqual(code, 2, out)
        self.assertIn(f"{self.logs / '1_yosys_full.log'} line 2: synthesis log is not UTF-8 text "
                      "(byte 0xff at column 21)", out)
        self.assertNotIn("Traceback", out)


class RealSynthesis(unittest.TestCase):
    """make block-synth through the OpenROAD flow scripts under FLOW_HOME, on a copy of the RTL
    with a syntax error planted on line 12 of dds.sv"""

    LINE = 12

    def test_planted_syntax_error_is_named(self):
        flow_home = os.environ.get("FLOW_HOME")
        self.assertTrue(flow_home, "FLOW_HOME is not set, so the real synthesis cannot run")
        folder = tempfile.TemporaryDirectory(prefix="avrow-real-synth-")
        self.addCleanup(folder.cleanup)
        tmp = Path(folder.name).resolve()
        rtl = tmp / "rtl"
        rtl.mkdir()
        for source in sorted((ROOT / "block" / "dds" / "rtl").glob("*.sv")):
            shutil.copy(source, rtl)
        planted = rtl / "dds.sv"
        lines = planted.read_text().split("\n")
        self.assertTrue(lines[self.LINE - 1].strip().startswith("logic "), lines[self.LINE - 1])
        lines[self.LINE - 1] = lines[self.LINE - 1].replace(";", " oops;")
        planted.write_text("\n".join(lines))

        env = hand_environment()
        # block-synth draws the cells, and cargo's crates are those of the checkout's build
        env.setdefault("CARGO_HOME", str(ROOT / "build" / "cargo"))
        sources = " ".join(str(path) for path in sorted(rtl.glob("*.sv")))
        command = ["make", "--no-print-directory", "-C", str(ROOT), "block-synth", f"BUILD={tmp / 'build'}",
                   f"PYTHON={sys.executable}", f"VERILOG_FILES={sources}"]
        result = subprocess.run(command, env=env, capture_output=True, text=True)
        out = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, out)
        self.assertIn(f"{planted} line {self.LINE}, column ", out)
        self.assertFalse((tmp / "build" / "dds" / "synth.v").exists())


if __name__ == "__main__":
    unittest.main()
