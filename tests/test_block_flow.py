import errno
import os
import signal
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block_flow"
STUB_FLOW = CASES / "flow"
STUB_BIN = CASES / "bin"
COPIES = ("synth.v", "synth.odb", "6_final.odb", "6_final.gds", "6_final.v")
# polls of 50 ms for a marker or a reader of the FIFO
POLLS = 600
POLL = 0.05


def clean_environment():
    """the environment of a make started by hand, with the flow and cargo replaced by stand-ins"""
    env = {key: value for key, value in os.environ.items()
           if not key.startswith(("MAKE", "MFLAGS", "AVROW_", "GNUMAKEFLAGS"))}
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

    def test_block_synth_alone_removes_its_own_copies(self):
        self.plant()
        code, _, error = self.make("block-synth", dict(self.env, AVROW_STUB_FAIL="synth"))
        self.assertEqual(code, 2, error)
        self.assertFalse((self.dds / "synth.v").exists())
        self.assertFalse((self.dds / "synth.odb").exists())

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

    def test_steps_do_not_run_without_the_lock(self):
        self.plant()
        for target in ("block-steps", "block-synth-steps"):
            with self.subTest(target=target):
                code, _, error = self.make(target)
                self.assertEqual(code, 2)
                self.assertIn(f"{target}: runs only under make block or make block-synth", error)
                self.assertEqual(self.left(), list(COPIES))


if __name__ == "__main__":
    unittest.main()
