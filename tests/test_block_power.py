import os
import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "dds" / "flow" / "block_power.py"
CASES = ROOT / "tests" / "cases" / "block_power"
RUNS = ROOT / "build" / "tests" / "block_power"
sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(ROOT / "tests"))
from run_folders import fresh_folder  # noqa: E402

import block_power  # noqa: E402

GOOD = (CASES / "good.txt").read_text()
RESULT = re.compile(r"^block_power: total (\S+) mW \(internal (\S+), switching (\S+), leakage (\S+)\), "
                    r"activity on (\d+) of (\d+) pins, workload, (\d+) cycles at (\S+) ns$")
# function pairs of one footprint, the first of which the synthesised netlist holds is swapped
SWAPS = [("sg13g2_nand2_1", "sg13g2_nor2_1"), ("sg13g2_nor2_1", "sg13g2_nand2_1"),
         ("sg13g2_and2_1", "sg13g2_or2_1"), ("sg13g2_or2_1", "sg13g2_and2_1")]


def fresh(name):
    return fresh_folder(RUNS / name)


def check_tools(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} not found on PATH")


def check_kit():
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set")
    lib = Path(os.environ["PDK_ROOT"]) / block_power.KIT_LIB
    if not lib.is_file():
        raise AssertionError(f"the kit's {lib} is missing")
    return lib


def with_counts(annotated, unannotated):
    return (GOOD.replace("Annotated 521 pin activities.", f"Annotated {annotated} pin activities.")
            .replace("vcd           521\nunannotated    11\n", f"vcd {annotated}\nunannotated {unannotated}\n"))


def run_script(folder, path=None, **given):
    """block_power.py with stand-in input files, of which any named in given are replaced"""
    inputs = {}
    for name in ("odb", "netlist", "spef"):
        inputs[name] = folder / f"stand_in.{name}"
        inputs[name].write_text("")
    inputs["sdc"] = block_power.SDC
    inputs.update(given)
    command = [sys.executable, str(SCRIPT), "--run-dir", str(inputs.pop("run_dir", folder / "run"))]
    if "vectors" in inputs:
        command += ["--vectors", inputs.pop("vectors")]
    for name, value in inputs.items():
        command += [f"--{name}", str(value)]
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = str(path)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout, result.stderr


class Report(unittest.TestCase):
    """The parser of the OpenROAD session's log, on committed report texts."""

    def assert_fails(self, text, says):
        with self.assertRaises(block_power.PowerError) as caught:
            block_power.parse(text)
        self.assertIn(says, str(caught.exception))

    def test_good_report_gives_the_total_and_the_share(self):
        power = block_power.parse(GOOD)
        self.assertEqual(power.groups["Total"], [1.45254e-03, 2.21928e-04, 3.69387e-07, 1.67483e-03])
        self.assertEqual((power.annotated, power.pins, power.clocks), (521, 532, {"clk": 2.5}))

    def test_unparsed_line_fails(self):
        self.assert_fails((CASES / "unparsed.txt").read_text(),
                          "line 4: cannot read '[WARNING STA-1452] clock clk vcd period 2.500 differs from SDC clock "
                          "period 1.740' in the activity report")

    def test_report_without_total_fails(self):
        self.assert_fails((CASES / "no_total.txt").read_text(), "the power report has no Total row")

    def test_zero_annotated_pins_fail(self):
        self.assert_fails((CASES / "zero_annotated.txt").read_text(),
                          "no pin took activity from the simulation, 532 pins without")

    # just inside and just past the least share
    def test_exactly_95_percent_passes(self):
        power = block_power.parse(with_counts(190, 10))
        self.assertEqual((power.annotated, power.pins), (190, 200))

    def test_just_under_95_percent_fails(self):
        self.assert_fails(with_counts(189, 10), "activity on 189 of 199 pins (94.97%), under the least of 95%")

    def test_garbled_reports_fail(self):
        total = "Total                1.45254e-03 2.21928e-04 3.69387e-07 1.67483e-03 100.0%"
        cases = [
            (GOOD.replace(total, total.replace("1.67483e-03", "-nan")), "line 16: cannot read 'Total"),
            (GOOD.replace(total, total.replace(" 100.0%", "")), "line 16: cannot read 'Total"),
            (GOOD.replace(total, "Total 0 0 0 0 0.0%"), "the total power is 0.0 W"),
            (GOOD.replace(total, total.replace("1.67483e-03", "1.77483e-03")), "is not the sum of its internal"),
            (GOOD.replace(total, total + "\n" + total), "line 17: a second Total row"),
            (GOOD.replace("vcd           521", "vcd           many"), "line 20: cannot read 'vcd           many'"),
            (GOOD.replace("Annotated 521 pin", "Annotated 520 pin"), "read_vcd annotated 520 pins, but the report"),
            (GOOD.replace("Annotated 521 pin activities.\n", ""), "read_vcd gave no count of annotated pins"),
            (GOOD.replace("unannotated    11\n", ""), "the annotation report has no unannotated count"),
            (GOOD.replace("block_power: end power\n", ""), "line 18: cannot read 'block_power: begin annotation'"),
            (GOOD.replace("block_power: end annotation\n", ""),
             "line 22: cannot read 'block_power: done' in the annotation"),
            (GOOD.split("block_power: end annotation")[0], "the annotation report has no end"),
            (GOOD.replace("block_power: done\n", ""), "the power session did not finish"),
            (GOOD.split("block_power: begin annotation")[0] + "block_power: done\n",
             "the log has no annotation report"),
            (GOOD.replace("block_power: done", "block_power: unannotated _52_/Y _07_ 2\nblock_power: done")
             .replace("Found 0 unannotated", "Found 1 unannotated"),
             "drivers of loaded nets without parasitics: _52_/Y (_07_, 2 loads)"),
            (GOOD.replace("block_power: done", "block_power: partial _52_/Y\nblock_power: done")
             .replace("Found 0 partially", "Found 1 partially"),
             "drivers with partial parasitics: _52_/Y"),
            (GOOD.replace("Found 0 unannotated", "Found 2 unannotated"), "2 drivers without parasitics, but 0 listed"),
            (GOOD.replace("block_power: annotation", "block_power: annotation x"),
             "cannot read the parasitics' annotation report"),
            ("\n".join(GOOD.splitlines()[1:]), "the log has no report of the parasitics' annotation"),
            (GOOD.replace("block_power: clock clk 2.500000", "block_power: clock clk"), "line 2: cannot read"),
            ("", "the log has no activity report"),
        ]
        for text, says in cases:
            with self.subTest(says=says):
                self.assert_fails(text, says)


class Period(unittest.TestCase):
    """The clock period from the SDC, and its agreement with the timer's."""

    def period_of(self, text):
        sdc = fresh(self.id().rsplit(".", 1)[-1]) / "block.sdc"
        sdc.write_text(text)
        return block_power.sdc_period(sdc)

    def test_the_project_sdc_gives_a_period(self):
        self.assertGreater(block_power.sdc_period(block_power.SDC), 0)

    def test_one_period_is_read(self):
        text = "current_design dds\nset clk_period 1.74\ncreate_clock -period $clk_period\n"
        self.assertEqual(self.period_of(text), 1.74)

    def test_missing_garbled_or_doubled_periods_fail(self):
        cases = [
            ("create_clock -period 2.5 [get_ports clk]\n", "0 lines 'set clk_period', and exactly one is needed"),
            ("set clk_period 2.5\nset clk_period 1.74\n", "2 lines 'set clk_period'"),
            ("set clk_period fast\n", "the clock period 'fast' is not a number"),
            ("set clk_period 0\n", "the clock period 0 is not a positive number"),
        ]
        for text, says in cases:
            with self.subTest(says=says):
                with self.assertRaises(block_power.PowerError) as caught:
                    self.period_of(text)
                self.assertIn(says, str(caught.exception))
        with self.assertRaises(block_power.InputError):
            block_power.sdc_period(CASES / "no_such.sdc")

    # just inside and just past signoff's 1%
    def test_timer_period_within_one_percent_passes(self):
        block_power.check_period({"clk": 2.525}, 2.5)
        block_power.check_period({"clk": 2.475}, 2.5)

    def test_timer_period_past_one_percent_fails(self):
        for period in (2.5251, 2.4749):
            with self.subTest(period=period):
                with self.assertRaises(block_power.PowerError) as caught:
                    block_power.check_period({"clk": period}, 2.5)
                self.assertIn(f"clock clk has a period of {period} ns in the timer, but the bench ran at 2.5 ns",
                              str(caught.exception))

    def test_two_clocks_fail(self):
        with self.assertRaises(block_power.PowerError) as caught:
            block_power.check_period({"clk": 2.5, "slow": 5.0}, 2.5)
        self.assertIn("2 clocks", str(caught.exception))


class Inputs(unittest.TestCase):
    """The script on inputs that are missing or that it cannot model."""

    def setUp(self):
        self.folder = fresh(self.id().rsplit(".", 1)[-1])

    def assert_fails(self, says, **given):
        code, out, error = run_script(self.folder, **given)
        self.assertEqual(code, 1, error)
        self.assertEqual(out, "")
        self.assertEqual(error.splitlines(), [error.strip()], "one line")
        self.assertIn(says, error)

    def test_a_missing_input_fails_with_its_name(self):
        for name, what in (("odb", "routed database"), ("netlist", "netlist"), ("spef", "parasitics"), ("sdc", "SDC")):
            with self.subTest(name=name):
                missing = self.folder / f"no_such.{name}"
                self.assert_fails(f"block_power: {missing}: no such {what} file", **{name: missing})

    def test_a_missing_run_of_the_bench_fails(self):
        self.assert_fails("block/dds/tb/vectors/no_such_run.txt: no such vectors file", vectors="no_such_run")

    def test_a_missing_tool_fails(self):
        check_kit()
        empty = self.folder / "empty"
        empty.mkdir()
        code, _, error = run_script(self.folder, path=empty)
        self.assertEqual(code, 1)
        self.assertIn("yosys is not on PATH", error)

    def test_a_run_folder_in_use_fails(self):
        check_kit()
        check_tools("yosys", "verilator", "openroad")
        used = self.folder / "used"
        used.mkdir()
        (used / "activity.vcd").write_text("")
        self.assert_fails(f"{used} is not an empty folder", run_dir=used)

    def test_an_sdc_without_period_fails(self):
        check_kit()
        check_tools("yosys", "verilator", "openroad")
        sdc = self.folder / "no_period.sdc"
        sdc.write_text("create_clock -name clk -period 2.5 [get_ports clk]\n")
        self.assert_fails("0 lines 'set clk_period'", sdc=sdc)

    def test_a_clock_gate_has_no_model(self):
        check_kit()
        check_tools("yosys", "verilator", "openroad")
        self.assert_fails("yosys has no model of sg13g2_lgcp_1", netlist=CASES / "clock_gate.v")


class FullRun(unittest.TestCase):
    """The DDS RTL synthesised to the kit's cells and placed, then measured on the workload."""

    @classmethod
    def setUpClass(cls):
        lib = check_kit()
        check_tools("yosys", "verilator", "openroad")
        cls.folder = fresh("placed")
        rtl = " ".join(str(ROOT / "block" / "dds" / "rtl" / name) for name in ("dds_reset_sync.sv", "dds.sv"))
        synthesis = "; ".join([f"read_verilog -sv {rtl}", "synth -top dds -flatten", f"dfflibmap -liberty {lib}",
                               f"abc -liberty {lib}", "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
                               "opt_clean -purge", "write_verilog -noattr -noexpr synth.v"])
        for command, label in ((["yosys", "-p", synthesis], "yosys"),
                               (["openroad", "-exit", "-no_init", "-no_splash", str(CASES / "place.tcl")], "openroad")):
            result = subprocess.run(command, cwd=cls.folder, capture_output=True, text=True)
            (cls.folder / f"{label}.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                raise AssertionError(f"{label} failed; see {cls.folder / label}.log")
        cls.placed = {name: cls.folder / f"placed.{extension}"
                      for name, extension in (("odb", "odb"), ("netlist", "v"), ("spef", "spef"))}

    def setUp(self):
        self.run_dir = fresh(self.id().rsplit(".", 1)[-1])

    def test_workload_on_the_placed_block(self):
        code, out, error = run_script(self.run_dir, run_dir=self.run_dir / "run", **self.placed)
        self.assertEqual(code, 0, error)
        match = RESULT.match(out.splitlines()[-1])
        self.assertIsNotNone(match, out)
        total, internal, switching, leakage = (float(match[index]) for index in range(1, 5))
        annotated, pins, cycles = (int(match[index]) for index in range(5, 8))
        self.assertGreater(total, 0)
        self.assertAlmostEqual(internal + switching + leakage, total, delta=0.002 * total)
        self.assertGreaterEqual(annotated, 0.95 * pins)
        vectors = (ROOT / "block" / "dds" / "tb" / "vectors" / "workload.txt").read_text().splitlines()
        self.assertEqual(cycles, len([line for line in vectors if line.strip() and not line.startswith("#")]))
        self.assertEqual(float(match[8]), block_power.sdc_period(block_power.SDC))

    def test_a_wrong_cell_fails_the_bench(self):
        text = self.placed["netlist"].read_text()
        old, new = next((old, new) for old, new in SWAPS if re.search(rf"^\s*{old}\s", text, re.M))
        wrong = self.run_dir / "wrong.v"
        wrong.write_text(re.sub(rf"^(\s*){old}(\s)", rf"\g<1>{new}\g<2>", text, count=1, flags=re.M))
        code, _, error = run_script(self.run_dir, **dict(self.placed, netlist=wrong))
        self.assertEqual(code, 1)
        self.assertIn("block_power: the bench failed on the netlist (BENCH FAIL workload, edge", error)


if __name__ == "__main__":
    unittest.main()
