import math
import os
import re
import shutil
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
RUNS = ROOT / "build" / "tests" / "benches"
CONFIG = "signoff/avrow.toml"
CORNER = "typ_1p20V_25C"
# model section, supply and temperature of the typical corner
SECTION, VDD, TEMP = "mos_tt", 1.2, 25
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")


def environment():
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set")
    return dict(os.environ, PDK="ihp-sg13g2")


def tool(name):
    if shutil.which(name) is None:
        raise AssertionError(f"{name} not found on PATH")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def signoff_sim(bench, out, config=CONFIG, defines=()):
    tool("signoff")
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--out", str(out), "-j", "1"]
    for define in defines:
        command += ["-D", define]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment())
    run_dir = out / "spec" / bench / CORNER
    log = run_dir / "run.log"
    printed = figures(log.read_text()) if log.is_file() else {}
    return result, printed, run_dir


def ngspice(run_dir, text):
    tool("ngspice")
    settings = environment()
    kit = Path(settings["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise AssertionError(f"the kit's ngspice setup {kit} is missing")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    # the kit's setup keeps two threads busy; one run is one thread here
    (run_dir / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    (run_dir / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True, env=settings)
    output = result.stdout + result.stderr
    (run_dir / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise AssertionError(f"ngspice failed in {run_dir}; see run.log")
    return figures(result.stdout)


def header(title, netlist):
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib {SECTION}",
        f".include {netlist.resolve()}",
        ".option seed=1",
        f".temp {TEMP}",
        "",
    ])


def ramp_delay(tau, ramp=100.0):
    # 50% crossing of an RC driven by a rail-to-rail ramp, measured from the ramp's own 50% point
    time = ramp / 2 + tau
    for _ in range(200):
        time = ramp / 2 + tau - tau * math.exp(-time / tau)
    return time - ramp / 2


class TieDc(unittest.TestCase):
    """The tie bench against a load-current sweep and separately simulated leakages."""

    @classmethod
    def setUpClass(cls):
        # the figures are compared here whatever the limits make of them
        result, cls.bench, run_dir = signoff_sim("tie_dc", RUNS / "tie_dc")
        for name in ("hi_drop_mv", "lo_rise_mv", "kit_hi_drop_mv", "kit_lo_rise_mv", "hi_leak_pa", "kit_hi_leak_pa",
                     "hi_leak_ratio", "lo_leak_pa", "kit_lo_leak_pa", "lo_leak_ratio"):
            if name not in cls.bench:
                raise AssertionError(f"tie_dc printed no {name}:\n{result.stdout}{result.stderr}")
        cls.netlist = run_dir / "cells.spice"
        if not cls.netlist.is_file():
            raise AssertionError(f"no extracted netlist {cls.netlist}")

    def sweep(self, cell, pin, load):
        text = header(f"{cell} {pin} under a swept load current", self.netlist) + "\n".join([
            f"vdd VDD 0 {VDD}",
            "vss VSS 0 0",
            f"x1 {pin} VDD VSS {cell}",
            load,
            ".control",
            "dc iload -20u 25u 1u",
            f"meas dc at_m10u find v({pin}) at=-10u",
            f"meas dc at_0 find v({pin}) at=0",
            f"meas dc at_5u find v({pin}) at=5u",
            f"meas dc at_10u find v({pin}) at=10u",
            f"meas dc at_20u find v({pin}) at=20u",
            ".endc",
            ".end",
            "",
        ])
        return ngspice(RUNS / f"sweep_{cell}", text)

    def check_sweep(self, level, bench_figure):
        # mV from the tie's own rail at each load current, positive toward the other rail
        self.assertAlmostEqual(level["at_10u"], bench_figure, delta=0.01 * bench_figure)
        self.assertGreater(level["at_10u"], 1.0)
        self.assertLess(abs(level["at_0"]), 0.5)
        self.assertLess(level["at_m10u"], -1.0)
        self.assertLess(level["at_5u"], level["at_10u"])
        self.assertLess(level["at_10u"], level["at_20u"])
        # a near-ohmic output loses about twice as much at twice the current
        self.assertAlmostEqual(level["at_20u"] / level["at_10u"], 2.0, delta=0.4)
        self.assertAlmostEqual(level["at_5u"] / level["at_10u"], 0.5, delta=0.1)

    def test_hi_drop_matches_a_load_sweep(self):
        # a positive load current is drawn out of L_HI
        swept = self.sweep("av_tiehi", "L_HI", "iload L_HI 0 dc 0")
        drop = {name: (VDD - value) * 1e3 for name, value in swept.items()}
        self.check_sweep(drop, self.bench["hi_drop_mv"])

    def test_lo_rise_matches_a_load_sweep(self):
        # a positive load current is driven into L_LO
        swept = self.sweep("av_tielo", "L_LO", "iload 0 L_LO dc 0")
        rise = {name: value * 1e3 for name, value in swept.items()}
        self.check_sweep(rise, self.bench["lo_rise_mv"])

    def test_kit_ties_match_the_reference_figures(self):
        self.assertAlmostEqual(self.bench["kit_hi_drop_mv"], 17.0, delta=1.0)
        self.assertAlmostEqual(self.bench["kit_lo_rise_mv"], 8.0, delta=1.0)

    def leakage(self, cell, pin):
        # measured where it returns, at VSS, while the bench reads it at VDD
        text = header(f"{cell} leakage, unloaded", self.netlist) + "\n".join([
            f"vdd VDD 0 {VDD}",
            "vss VSS 0 0",
            f"x1 {pin} VDD VSS {cell}",
            ".control",
            "op",
            "let leak = i(vss) * 1e12",
            'echo "leak_pa = $&leak"',
            ".endc",
            ".end",
            "",
        ])
        return ngspice(RUNS / f"leak_{cell}", text)["leak_pa"]

    def test_leak_ratios_match_separate_runs(self):
        for ours, kit, pin, prefix in (("av_tiehi", "sg13g2_tiehi", "L_HI", "hi"), ("av_tielo", "sg13g2_tielo", "L_LO", "lo")):
            with self.subTest(cell=ours):
                our_leak, kit_leak = self.leakage(ours, pin), self.leakage(kit, pin)
                self.assertGreater(our_leak, 0.0)
                self.assertGreater(kit_leak, 0.0)
                self.assertAlmostEqual(self.bench[f"{prefix}_leak_pa"], our_leak, delta=0.02 * our_leak)
                self.assertAlmostEqual(self.bench[f"kit_{prefix}_leak_pa"], kit_leak, delta=0.02 * kit_leak)
                ratio = our_leak / kit_leak
                self.assertAlmostEqual(self.bench[f"{prefix}_leak_ratio"], ratio, delta=0.02 * ratio)


class DecapAc(unittest.TestCase):
    """The decap bench against a supply ramp in a transient run of each cell alone."""

    @classmethod
    def setUpClass(cls):
        # av_decap_6 and av_decap_24 are not built, so their rows leave signoff sim exiting 1
        result, cls.bench, run_dir = signoff_sim("decap_ac", RUNS / "decap_ac")
        for name in ("d12_cap_ff", "kit_d8_cap_ff", "d12_density_ratio", "d12_leak_pa", "kit_d8_leak_pa", "d12_leak_per_ff_ratio"):
            if name not in cls.bench:
                raise AssertionError(f"decap_ac printed no {name}:\n{result.stdout}{result.stderr}")
        cls.netlist = run_dir / "cells.spice"
        if not cls.netlist.is_file():
            raise AssertionError(f"no extracted netlist {cls.netlist}")
        cls.cells = {cell: cls.ramp(cell) for cell in ("av_decap_12", "sg13g2_decap_8")}

    @classmethod
    def ramp(cls, cell):
        # 20 mV about the supply in 10 ns, so the charge is about a hundred times the leakage's
        low, high = VDD - 0.01, VDD + 0.01
        text = header(f"{cell} charge on a supply ramp", cls.netlist) + "\n".join([
            f"vd VDD 0 dc {VDD} pwl(0 {low} 5n {low} 15n {high} 20n {high})",
            "vss VSS 0 0",
            f"x1 VDD VSS {cell}",
            ".control",
            "op",
            "let leak = i(vss) * 1e12",
            'echo "leak_pa = $&leak"',
            "tran 10p 20n",
            "meas tran charge integ i(vd) from=4n to=16n",
            "meas tran before find i(vd) at=4n",
            "meas tran after find i(vd) at=16n",
            "let cap = -(charge - (before + after) / 2 * 12n) / 0.02 * 1e15",
            'echo "cap_ff = $&cap"',
            ".endc",
            ".end",
            "",
        ])
        return ngspice(RUNS / f"ramp_{cell}", text)

    def test_capacitance_matches_a_supply_ramp(self):
        for cell, name in (("av_decap_12", "d12_cap_ff"), ("sg13g2_decap_8", "kit_d8_cap_ff")):
            with self.subTest(cell=cell):
                ramped = self.cells[cell]["cap_ff"]
                self.assertAlmostEqual(self.bench[name], ramped, delta=0.10 * ramped)

    def test_kit_decap_matches_the_reference_figure(self):
        self.assertAlmostEqual(self.bench["kit_d8_cap_ff"], 35.5, delta=0.02 * 35.5)

    def test_density_ratio_matches_the_cell_areas(self):
        # 12 sites and sg13g2_decap_8's 7, each 0.48 x 3.78 um
        ours = self.cells["av_decap_12"]["cap_ff"] / 21.7728
        kit = self.cells["sg13g2_decap_8"]["cap_ff"] / 12.7008
        self.assertAlmostEqual(self.bench["d12_density_ratio"], ours / kit, delta=0.05 * ours / kit)

    def test_leak_per_ff_ratio_matches_separate_runs(self):
        ours, kit = self.cells["av_decap_12"], self.cells["sg13g2_decap_8"]
        self.assertAlmostEqual(self.bench["d12_leak_pa"], ours["leak_pa"], delta=0.02 * ours["leak_pa"])
        self.assertAlmostEqual(self.bench["kit_d8_leak_pa"], kit["leak_pa"], delta=0.02 * kit["leak_pa"])
        ratio = (ours["leak_pa"] / ours["cap_ff"]) / (kit["leak_pa"] / kit["cap_ff"])
        self.assertAlmostEqual(self.bench["d12_leak_per_ff_ratio"], ratio, delta=0.05 * ratio)


class SpareArcs(unittest.TestCase):
    """The spare bench's worst arc, run in ngspice on RC-delayed stand-ins for the gates."""

    def run_bench(self, stub):
        lines = (ROOT / "benches" / "spare_arcs.sp").read_text().splitlines()
        text = "\n".join([lines[0], f".param vdd={VDD}", f".include {stub.resolve()}"] + lines[1:]) + "\n"
        return ngspice(RUNS / f"arcs_{stub.stem}", text)

    def test_the_worst_arc_is_taken_in_either_order(self):
        # the slower input of the spare sees 30 ps of RC, the other input and both kit gates 10 ps
        slow, fast = ramp_delay(30.0), ramp_delay(10.0)
        for case, xor_input, nand_input in (("a_slower", "a", "c"), ("b_slower", "b", "d")):
            with self.subTest(case=case):
                printed = self.run_bench(CASES / f"{case}.spice")
                xor_arcs = {name: value * 1e12 for name, value in printed.items() if name.startswith("xor_") and name.endswith(("_rise", "_fall"))}
                nand_arcs = {name: value * 1e12 for name, value in printed.items() if name.startswith("nand_") and name.endswith(("_rise", "_fall"))}
                self.assertEqual(len(xor_arcs), 8)
                self.assertEqual(len(nand_arcs), 4)
                for name, value in xor_arcs.items():
                    expected = slow if name.startswith(f"xor_{xor_input}_") else fast
                    self.assertAlmostEqual(value, expected, delta=0.5, msg=name)
                for name, value in nand_arcs.items():
                    expected = slow if name.startswith(f"nand_{nand_input}_") else fast
                    self.assertAlmostEqual(value, expected, delta=0.5, msg=name)
                self.assertAlmostEqual(printed["xor_worst_ps"], slow, delta=0.5)
                self.assertAlmostEqual(printed["nand_worst_ps"], slow, delta=0.5)
                self.assertAlmostEqual(printed["kit_xor_worst_ps"], fast, delta=0.5)
                self.assertAlmostEqual(printed["kit_nand_worst_ps"], fast, delta=0.5)
                self.assertAlmostEqual(printed["xor_delay_ratio"], slow / fast, delta=0.02 * slow / fast)
                self.assertAlmostEqual(printed["nand_delay_ratio"], slow / fast, delta=0.02 * slow / fast)


class BrokenDeck(unittest.TestCase):
    """A bench that cannot run leaves its rows unmeasured and signoff sim failing."""

    def sim(self, name, defines=()):
        return signoff_sim("tie_dc", RUNS / f"broken_{name}", config=str(CASES / "broken.toml"), defines=defines)

    def test_the_unbroken_configuration_runs(self):
        result, printed, _ = self.sim("none")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("hi_drop_mv", printed)
        self.assertIn("row tiehi_drop, met", result.stdout)

    def test_a_missing_cell_a_garbled_deck_and_a_missing_layout_fail(self):
        cases = (
            ("missing_cell", "deck=tests/cases/benches/missing_cell.sp", "unknown subckt"),
            ("garbled", "deck=tests/cases/benches/garbled.sp", "Error in line"),
            ("no_layout", "layout=build/tests/benches/no_such_folder", "there is no file"),
        )
        for name, define, says in cases:
            with self.subTest(case=name):
                result, printed, _ = self.sim(name, defines=[define])
                self.assertNotEqual(result.returncode, 0, result.stdout)
                self.assertNotIn("hi_drop_mv", printed)
                self.assertIn("row tiehi_drop, not measured", result.stdout)
                self.assertIn(says, result.stdout)


if __name__ == "__main__":
    unittest.main()
