import json
import math
import os
import resource
import subprocess
import sys
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "tests"))
from run_folders import fresh_folder  # noqa: E402

import characterise  # noqa: E402
import datasheet  # noqa: E402
import liberty  # noqa: E402
import specify  # noqa: E402
from logic import Function, FunctionError, arcs  # noqa: E402
from test_benches import signoff_sim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
RUNS = ROOT / "build" / "tests" / "char"
TYP = "typ_1p20V_25C"


def fresh(name):
    return fresh_folder(RUNS / name)


def spare(netlist=CASES / "av_spare_x2n2.spice", table=None):
    return characterise.Cell("av_spare_x2n2", ROOT / "lef" / "av_spare_x2n2.lef", netlist, table or characterise.cell_table())


class Functions(unittest.TestCase):
    def test_values(self):
        xor, nand = Function("(A^B)"), Function("!(C&D)")
        for a in (0, 1):
            for b in (0, 1):
                self.assertEqual(xor.value({"A": a, "B": b}), a ^ b)
                self.assertEqual(nand.value({"C": a, "D": b}), 1 - (a & b))
        self.assertEqual(Function("A B'").value({"A": 1, "B": 0}), 1)
        self.assertEqual(Function("A + B*C").value({"A": 0, "B": 1, "C": 1}), 1)
        self.assertEqual(Function("0").value({}), 0)
        self.assertEqual(Function("1").pins(), [])

    def test_garbled_functions_fail(self):
        for text in ("(A^B", "A $ B", "A &", ")"):
            with self.assertRaises(FunctionError, msg=text):
                Function(text)

    def test_xor_arcs_carry_their_side_state(self):
        found = arcs("X", Function("(A^B)"), ["A", "B", "C", "D"])
        self.assertEqual([(arc["pin"], arc["when"], arc["sense"]) for arc in found], [
            ("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
            ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")])

    def test_nand_arcs_need_no_condition(self):
        found = arcs("Y", Function("!(C&D)"), ["A", "B", "C", "D"])
        self.assertEqual([(arc["pin"], arc["side"], arc["when"], arc["sense"]) for arc in found], [
            ("C", {"D": 1}, None, "negative_unate"), ("D", {"C": 1}, None, "negative_unate")])
        self.assertEqual(arcs("L_LO", Function("0"), ["A", "B"]), [])


class Inputs(unittest.TestCase):
    def test_corners(self):
        self.assertEqual(characterise.corner_names("typ,slow"), ["typ_1p20V_25C", "slow_1p08V_125C"])
        self.assertEqual(characterise.corner_names("fast_1p32V_m40C,fast"), ["fast_1p32V_m40C"])
        for text in ("nokit", "", "typ,nokit"):
            with self.assertRaises(characterise.CharError, msg=text):
                characterise.corner_names(text)

    def test_lef_without_size_fails(self):
        with self.assertRaisesRegex(characterise.CharError, "no SIZE"):
            characterise.read_lef(CASES / "no_size.lef", "av_tiehi")
        with self.assertRaisesRegex(characterise.CharError, "cannot read"):
            characterise.read_lef(CASES / "missing.lef", "av_tiehi")

    def test_netlist_without_the_cell_fails(self):
        with self.assertRaisesRegex(characterise.CharError, "no subcircuit av_tielo"):
            characterise.read_subckt(CASES / "av_tiehi.spice", "av_tielo")

    def test_output_without_function_fails(self):
        table = characterise.cell_table(CASES / "tie_without_function.toml")
        with self.assertRaisesRegex(characterise.CharError, "L_HI has no function"):
            characterise.Cell("av_tiehi", ROOT / "lef" / "av_tiehi.lef", CASES / "av_tiehi.spice", table)

    def test_function_of_an_output_fails(self):
        table = characterise.cell_table(CASES / "function_reads_output.toml")
        with self.assertRaisesRegex(characterise.CharError, "reads Y, which is no input"):
            spare(table=table)

    def test_an_input_that_switches_nothing_fails(self):
        table = characterise.cell_table(CASES / "unread_input.toml")
        with self.assertRaisesRegex(characterise.CharError, "input D switches no output"):
            spare(table=table)

    def test_unknown_cell_fails(self):
        with self.assertRaisesRegex(characterise.CharError, "not in the cell table"):
            characterise.Cell("av_nokit", ROOT / "lef" / "av_tiehi.lef", CASES / "av_tiehi.spice", characterise.cell_table())

    def test_make_stops_on_an_unknown_corner(self):
        result = subprocess.run(["make", "-n", "-f", "char/char.mk", "CORNERS=nokit", "CELLS=av_tiehi", "BUILD=build",
                                 f"PYTHON={sys.executable}"], cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unknown corner 'nokit'", result.stderr)


def arc_values(vdd, level_offset=0.0):
    """Values that an arc deck would print for every table point: both edges settled."""
    values = {}
    for slew in range(7):
        for load in range(7):
            for edge, level in (("a", vdd), ("b", 0.0)):
                key = f"{edge}{slew}{load}"
                values.update({f"delay_{key}": 1e-10, f"slew_{key}": 2e-10, f"charge_{key}": -1e-14,
                               f"input_{key}": 4e-15, f"rest_{key}": 0.0, f"restin_{key}": 0.0,
                               f"level_{key}": level - level_offset if edge == "a" else level + level_offset})
    return values


class Results(unittest.TestCase):
    def setUp(self):
        self.cell = spare()
        self.arc = self.cell.arc("arc_X_A_B0")
        self.vdd = characterise.CORNERS[TYP][1]

    def test_settled_just_inside_the_limit_passes(self):
        values = arc_values(self.vdd, 0.019 * self.vdd)
        result = characterise.arc_result(self.cell, TYP, self.arc, values, "label", RUNS)
        self.assertAlmostEqual(result["tables"]["cell_rise"][0][0], 1e-10)

    def test_unsettled_just_past_the_limit_fails(self):
        values = arc_values(self.vdd, 0.021 * self.vdd)
        with self.assertRaisesRegex(characterise.CharError, "not settled"):
            characterise.arc_result(self.cell, TYP, self.arc, values, "label", RUNS)

    def test_a_missing_figure_names_the_run(self):
        values = arc_values(self.vdd)
        del values["slew_b33"]
        with self.assertRaisesRegex(characterise.CharError, "av_spare_x2n2 at typ_1p20V_25C, deck arc_X_A_B0: ngspice gave no slew_b33"):
            characterise.arc_result(self.cell, TYP, self.arc, values, "av_spare_x2n2 at typ_1p20V_25C, deck arc_X_A_B0", RUNS)

    def test_a_delay_before_the_input_edge_began_fails(self):
        # the fastest input ramp is 18.6 ps from 20 to 80%, 31 ps from rail to rail, so its edge
        # begins 15.5 ps before it crosses half the supply
        values = arc_values(self.vdd)
        values["delay_a00"] = -15.0e-12
        result = characterise.arc_result(self.cell, TYP, self.arc, values, "label", RUNS)
        self.assertAlmostEqual(result["tables"]["cell_rise"][0][0], -15.0e-12)
        values["delay_a00"] = -15.6e-12
        with self.assertRaisesRegex(characterise.CharError, "a delay of -15.6 ps, before the input's edge began"):
            characterise.arc_result(self.cell, TYP, self.arc, values, "label", RUNS)

    def test_a_transition_at_zero_fails(self):
        values = arc_values(self.vdd)
        values["slew_b00"] = 0.0
        with self.assertRaisesRegex(characterise.CharError, "a transition at or below zero"):
            characterise.arc_result(self.cell, TYP, self.arc, values, "label", RUNS)

    def test_energy_leaves_out_the_load_on_a_rising_output(self):
        values = arc_values(self.vdd)
        result = characterise.arc_result(self.cell, TYP, self.arc, values, "label", RUNS)["tables"]
        load = characterise.LOADS[2] * 1e-12
        self.assertAlmostEqual(result["rise_power"][0][2], self.vdd * 1e-14 - load * self.vdd ** 2, delta=1e-20)
        self.assertAlmostEqual(result["fall_power"][0][2], self.vdd * 1e-14, delta=1e-20)


class Runs(unittest.TestCase):
    """The characteriser on stand-ins whose figures are known by hand."""

    def test_delays_transitions_and_capacitance_of_an_rc_stand_in(self):
        cell = spare()
        load = characterise.LOADS[1] * 1e-12
        work = fresh("rc")
        rows = {}
        for deck in ("arc_X_A_B0", "arc_Y_C_D1"):
            rows[deck] = json.loads(characterise.run_job(cell, TYP, deck, work).read_text())["tables"]

        # rising outputs see 2.5 kohm and falling ones 5 kohm, so a swapped edge is off by two
        for deck, pin_capacitance in (("arc_X_A_B0", 3e-15), ("arc_Y_C_D1", 2e-15)):
            tables = rows[deck]
            self.assertAlmostEqual(tables["cell_rise"][0][1] / (2.5e3 * load * math.log(2)), 1, delta=0.03)
            self.assertAlmostEqual(tables["cell_fall"][0][1] / (5e3 * load * math.log(2)), 1, delta=0.03)
            self.assertAlmostEqual(tables["rise_transition"][0][1] / (2.5e3 * load * math.log(4)), 1, delta=0.03)
            self.assertAlmostEqual(tables["fall_transition"][0][1] / (5e3 * load * math.log(4)), 1, delta=0.03)
            for edge in ("rise", "fall"):
                self.assertAlmostEqual(tables[f"capacitance_{edge}"][1][1] / pin_capacitance, 1, delta=0.02)

    def antenna(self, netlist):
        return characterise.Cell("av_antenna_2", ROOT / "lef" / "av_antenna_2.lef", CASES / netlist, characterise.cell_table())

    def test_capacitance_of_an_input_without_arcs(self):
        cell = self.antenna("av_antenna_2.spice")
        self.assertEqual(cell.decks(), ["leak", "cap_A"])
        result = json.loads(characterise.run_job(cell, TYP, "cap_A", fresh("cap")).read_text())
        for edge in ("rise", "fall"):
            self.assertAlmostEqual(result[edge] / 4e-15, 1, delta=0.01)

    def test_capacitance_of_the_antenna_diode_by_hand(self):
        # the kit's darea (cj0 0.937 fF/um2, vj 0.696 V, m 0.3036) over 0.75 x 1.08 um and its
        # dperim (0.0182 fF/um, m 0.019) over 3.66 um of half-perimeter units, each charged
        # from 0 to 1.2 V, Q / V = cj0 vj ((1 + V / vj)^(1 - m) - 1) / ((1 - m) V), and the 0.2 fF
        def charge(cj0, vj, m, v=1.2):
            return cj0 * vj * ((1 + v / vj) ** (1 - m) - 1) / ((1 - m) * v)
        hand = charge(0.9371e-15 * 0.81, 0.696, 0.3036) + charge(1.821e-17 * 3.66, 0.598, 0.01923) + 0.2e-15
        self.assertAlmostEqual(hand, 0.904e-15, delta=0.002e-15)
        cell = self.antenna("av_antenna_2_diode.spice")
        result = json.loads(characterise.run_job(cell, TYP, "cap_A", fresh("cap_diode")).read_text())
        for edge in ("rise", "fall"):
            self.assertAlmostEqual(result[edge] / hand, 1, delta=0.05)

    def test_an_output_that_never_switches_fails(self):
        cell = spare(CASES / "stuck.spice")
        with self.assertRaisesRegex(characterise.CharError, "av_spare_x2n2 at typ_1p20V_25C, deck arc_X_A_B0: "):
            characterise.run_job(cell, TYP, "arc_X_A_B0", fresh("stuck"))

    def test_leakage_of_a_resistive_stand_in(self):
        cell = characterise.Cell("av_tiehi", ROOT / "lef" / "av_tiehi.lef", CASES / "av_tiehi.spice", characterise.cell_table())
        result = json.loads(characterise.run_job(cell, TYP, "leak", fresh("leak")).read_text())
        vdd = characterise.CORNERS[TYP][1]
        # 1.2 V across 1 kohm plus 1 Tohm
        self.assertAlmostEqual(result["states"][0]["power_w"] / (vdd * vdd / (1e12 + 1e3)), 1, delta=0.01)

    def test_a_failed_run_names_cell_corner_and_deck(self):
        cell = characterise.Cell("av_tiehi", ROOT / "lef" / "av_tiehi.lef", CASES / "broken.spice", characterise.cell_table())
        with self.assertRaisesRegex(characterise.CharError, r"av_tiehi at typ_1p20V_25C, deck leak: ngspice exited"):
            characterise.run_job(cell, TYP, "leak", fresh("failed"))

    def test_a_garbled_result_fails(self):
        work = fresh("garbled")
        deck = "* garbled result\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho result power0 plenty\n.endc\n.end\n"
        with self.assertRaisesRegex(characterise.CharError, "cannot read 'result power0 plenty'"):
            characterise.ngspice(work, deck, "garbled")

    def test_no_ngspice_fails(self):
        saved = os.environ["PATH"]
        os.environ["PATH"] = str(fresh("empty_path"))
        try:
            with self.assertRaisesRegex(characterise.CharError, "ngspice is not on PATH"):
                characterise.ngspice(RUNS / "empty_path", "* nothing\n.end\n", "label")
        finally:
            os.environ["PATH"] = saved

    def test_one_thread_a_run(self):
        # a ring of 41 kit inverters for long enough that a second busy thread would show
        lines = ["* ring oscillator", ".lib cornerMOSlv.lib mos_tt", "vdd vdd 0 1.2"]
        for stage in range(41):
            here, there = f"n{stage}", f"n{(stage + 1) % 41}"
            lines += [f"xp{stage} {there} {here} vdd vdd sg13_lv_pmos w=1u l=0.13u",
                      f"xn{stage} {there} {here} 0 0 sg13_lv_nmos w=0.5u l=0.13u"]
        lines += [".ic v(n0)=0", ".control", "tran 1p 5n",
                  "meas tran period trig v(n0) val=0.6 rise=1 targ v(n0) val=0.6 rise=2",
                  "echo result period $&period", ".endc", ".end"]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.monotonic()
        values = characterise.ngspice(fresh("threads"), "\n".join(lines) + "\n", "ring")
        wall = time.monotonic() - started
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.assertGreater(values["period"], 0)
        self.assertGreater(wall, 1.0, "the run is too short to tell one thread from two")
        self.assertLess(cpu / wall, 1.25, f"{cpu:.1f} s of CPU in {wall:.1f} s")

    def test_spiceinit_is_the_kits_with_one_thread(self):
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        own = (ROOT / "char" / ".spiceinit").read_text()
        self.assertTrue(own.startswith(kit.read_text()))
        self.assertIn("\nset num_threads=1\n", own[len(kit.read_text()):])


def fake_leak(states):
    return {"kind": "leak", "states": states}


def fake_arc(arc, capacitance):
    table = [[1e-10] * 7 for _ in range(7)]
    caps = [[capacitance] * 7 for _ in range(7)]
    tables = {key: table for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    tables.update(capacitance_rise=caps, capacitance_fall=caps)
    return {"kind": "arc", **{key: arc[key] for key in ("output", "pin", "side", "sense", "when")}, "tables": tables}


class Liberty(unittest.TestCase):
    def write(self, capacitances):
        cell = spare()
        states = [{"state": state, "power_w": 1e-10} for state in characterise.states(cell.inputs)]
        results = [fake_leak(states)]
        a_arcs = [arc for arc in cell.arcs if arc["pin"] == "A"]
        results += [fake_arc(arc, capacitance) for arc, capacitance in zip(a_arcs, capacitances)]
        results += [fake_arc(arc, 1e-15) for arc in cell.arcs if arc["pin"] != "A"]
        text = liberty.library(TYP, 1.2, 25, characterise.SLEWS, characterise.LOADS, (1, 1), [(cell, results)])
        return liberty.parse(text).one("cell", "av_spare_x2n2")

    def test_capacitance_range_in_either_order(self):
        for order in ((2e-15, 3e-15), (3e-15, 2e-15)):
            pin = self.write(order).one("pin", "A")
            self.assertEqual(pin.complex["rise_capacitance_range"], ["0.002", "0.003"])
            self.assertEqual(pin.attributes["capacitance"], "0.0025")

    def test_written_liberty_reads_back(self):
        cell = self.write((2e-15, 2e-15))
        self.assertEqual(cell.attributes["dont_use"], "true")
        self.assertEqual(cell.one("pin", "X").attributes["function"], "(A^B)")
        self.assertEqual(len(cell.one("pin", "X").find("timing")), 6)
        self.assertEqual(len(cell.find("leakage_power")), 16)
        self.assertAlmostEqual(cell.one("pin", "Y").find("timing")[0].one("cell_rise").values()[0][0], 0.1)

    def test_physical_cells_carry_the_kits_marks(self):
        table = characterise.cell_table()
        for name, marks in (("av_decap_12", ["dont_touch", "dont_use", "is_decap_cell"]),
                            ("av_tap", ["dont_touch", "dont_use"]), ("av_antenna_2", ["dont_touch", "dont_use"])):
            netlist = CASES / ("av_antenna_2.spice" if name == "av_antenna_2" else "supply_only.spice")
            cell = characterise.Cell(name, ROOT / "lef" / f"{name}.lef", netlist, table)
            text = liberty.library(TYP, 1.2, 25, characterise.SLEWS, characterise.LOADS, (1, 1),
                                   [(cell, [fake_leak([{"state": {}, "power_w": 1e-10}])])])
            read = liberty.parse(text).one("cell", name)
            self.assertEqual(sorted(key for key, value in read.attributes.items() if value == "true"), marks)
        self.assertEqual(self.write((2e-15, 2e-15)).attributes.get("dont_touch"), None)

    def test_dont_use_that_is_no_boolean_fails(self):
        table = characterise.cell_table(CASES / "dont_use_word.toml")
        with self.assertRaisesRegex(characterise.CharError, "dont_use .* must be true or false"):
            spare(table=table)

    def test_unconditional_arc_takes_the_slowest_side_state_either_way(self):
        cell = spare()
        first, second = [arc for arc in cell.arcs if arc["pin"] == "A"]
        for slow, fast in ((first, second), (second, first)):
            arcs_written = [fake_arc(arc, 2e-15) for arc in cell.arcs]
            for arc in arcs_written:
                if (arc["pin"], arc["when"]) == ("A", slow["when"]):
                    arc["tables"] = dict(arc["tables"], cell_rise=[[3e-10] * 7 for _ in range(7)],
                                         rise_transition=[[5e-10] * 7 for _ in range(7)])
                    arc["tables"]["cell_fall"] = [[1e-10] * 7 for _ in range(6)] + [[4e-10] * 7]
            states = [{"state": state, "power_w": 1e-10} for state in characterise.states(cell.inputs)]
            text = liberty.library(TYP, 1.2, 25, characterise.SLEWS, characterise.LOADS, (1, 1),
                                   [(cell, [fake_leak(states)] + arcs_written)])
            timings = liberty.parse(text).one("cell", "av_spare_x2n2").one("pin", "X").find("timing")
            plain = [timing for timing in timings if timing.attributes["related_pin"] == "A" and "when" not in timing.attributes]
            self.assertEqual(len(plain), 1, slow["when"])
            self.assertEqual(plain[0].attributes["timing_sense"], "non_unate")
            self.assertNotIn("sdf_cond", plain[0].attributes)
            self.assertAlmostEqual(plain[0].one("cell_rise").values()[2][3], 0.3)
            self.assertAlmostEqual(plain[0].one("rise_transition").values()[2][3], 0.5)
            self.assertAlmostEqual(plain[0].one("cell_fall").values()[6][0], 0.4)
            self.assertAlmostEqual(plain[0].one("cell_fall").values()[0][0], 0.1)
            powers = liberty.parse(text).one("cell", "av_spare_x2n2").one("pin", "X").find("internal_power")
            self.assertTrue(all("when" in power.attributes for power in powers))

    def test_nand_gets_no_second_arc(self):
        timings = self.write((2e-15, 2e-15)).one("pin", "Y").find("timing")
        self.assertEqual([timing.attributes["related_pin"] for timing in timings], ["C", "D"])

    def test_unclosed_liberty_fails(self):
        with self.assertRaisesRegex(liberty.LibertyError, "unclosed.lib"):
            liberty.read(CASES / "unclosed.lib")
        with self.assertRaises(liberty.LibertyError):
            liberty.parse("library (x) { a : 1; } b : 2;")

    def test_a_missing_run_writes_no_liberty(self):
        cell = spare()
        work, output = fresh("partial"), RUNS / "partial.lib"
        if output.exists():
            output.unlink()
        with self.assertRaisesRegex(characterise.CharError, "deck leak: no readable result"):
            characterise.write_liberty([cell], TYP, work, output)
        self.assertFalse(output.exists())


class LeakageAgainstBenches(unittest.TestCase):
    """signoff simulates no leakage of a cell without arcs, so the benches' own runs stand in."""

    @staticmethod
    def bench(name):
        result, printed, run_dir = signoff_sim(name, fresh(f"bench_{name}"))
        if not printed:
            raise AssertionError(f"signoff sim {name} printed no figure:\n{result.stdout}{result.stderr}")
        return printed

    def leakage(self, cell):
        return float(liberty.read(ROOT / "lib" / f"avrow_{TYP}.lib").one("cell", cell).attributes["cell_leakage_power"])

    def test_ties_and_decap(self):
        vdd = characterise.CORNERS[TYP][1]
        ties, decap = self.bench("tie_dc"), self.bench("decap_ac")
        for cell, current in (("av_tiehi", ties["hi_leak_pa"]), ("av_tielo", ties["lo_leak_pa"]), ("av_decap_12", decap["d12_leak_pa"])):
            self.assertAlmostEqual(self.leakage(cell) / (current * vdd), 1, delta=0.03, msg=cell)


def imported(path):
    """Every module a Python file imports, at any depth of its code."""
    import ast

    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            names.add(node.module)
    return names


class Layers(unittest.TestCase):
    def test_one_import_direction(self):
        self.assertFalse(imported(ROOT / "char" / "characterise.py") & {"datasheet", "cell", "specify", "figures"})
        self.assertFalse(imported(ROOT / "char" / "datasheet.py") & {"cell", "figures"})
        self.assertFalse(imported(ROOT / "char" / "figures.py") & {"cell", "datasheet"})
        self.assertTrue({"characterise", "datasheet", "figures"} <= imported(ROOT / "char" / "cell.py"))

    def test_cell_command_refuses_an_unknown_corner(self):
        result = subprocess.run([sys.executable, str(ROOT / "char" / "cell.py"), "corners", "nokit"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unknown corner 'nokit'", result.stderr)


class Views(unittest.TestCase):
    def test_committed_specify_block_matches_the_committed_liberty(self):
        verilog = ROOT / "cells" / "av_spare_x2n2" / "av_spare_x2n2.v"
        self.assertEqual(specify.update(verilog, ROOT / "lib" / "avrow_typ_1p20V_25C.lib", "av_spare_x2n2"), verilog.read_text())

    def test_specify_of_a_cell_without_arcs_fails(self):
        with self.assertRaisesRegex(specify.SpecifyError, "no timing arcs"):
            specify.block(ROOT / "lib" / "avrow_typ_1p20V_25C.lib", "av_tiehi")

    def test_garbled_values_fail(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "'twenty' is no number"):
            datasheet.read_values(CASES / "garbled_values.csv")
        with self.assertRaisesRegex(datasheet.DatasheetError, "cannot read"):
            datasheet.read_values(CASES / "missing.csv")
        with self.assertRaisesRegex(datasheet.DatasheetError, "line 2 does not parse"):
            datasheet.read_values(CASES / "short_values.csv")
        with self.assertRaisesRegex(datasheet.DatasheetError, "no header"):
            datasheet.read_values(CASES / "headless_values.csv")

    def test_datasheet_gives_least_and_greatest_leakage(self):
        output = fresh("datasheet") / "av_spare_x2n2.md"
        libraries = [ROOT / "lib" / f"avrow_{corner}.lib" for corner in characterise.CORNERS]
        datasheet.write("av_spare_x2n2", libraries, None, output, run="make lib")
        text = output.read_text()
        least, greatest = [], []
        for path in libraries:
            cell = liberty.read(path).one("cell", "av_spare_x2n2")
            states = [float(group.attributes["value"]) for group in cell.find("leakage_power")]
            least.append(datasheet.number(min(states)))
            greatest.append(datasheet.number(max(states)))
        self.assertIn("| leakage, least state | pW |  |  | " + " | ".join(least) + " |", text)
        self.assertIn("| leakage, greatest state | pW |  |  | " + " | ".join(greatest) + " |", text)
        self.assertIn("| delay A to X when !B, rise / fall | ps |", text)
        self.assertIn("| delay A to X when any (the slowest), rise / fall | ps |", text)
        self.assertIn("| delay C to Y, rise / fall | ps |", text)
        self.assertIn("Its Liberty marks it `dont_use`.", text)
        self.assertIn("## Use", text)

    def test_datasheet_gives_six_corners_in_one_table(self):
        output = fresh("datasheet_six") / "av_tielo.md"
        libraries = [ROOT / "lib" / f"avrow_{corner}.lib" for corner in characterise.CORNERS]
        datasheet.write("av_tielo", libraries, None, output, run="make lib")
        text = output.read_text()
        self.assertEqual(text.count("| figure | unit | limit | kit's cell | " + " | ".join(characterise.CORNERS) + " |"), 1)
        self.assertEqual(len(characterise.CORNERS), 6)

    def test_datasheet_sets_the_kits_figures_beside_ours(self):
        # read here from the kit's own Liberty at the 1.5 V typical corner, at the table point of
        # 96.6 ps and 23.4 fF (index 1 and 1): sg13g2_xor2_1's A to X when !B, and sg13g2_nand2_1's
        # A, which kit_pins sets beside the spare's C
        corner = "typ_1p50V_25C"
        kit = liberty.read(Path(os.environ["PDK_ROOT"]) / datasheet.KIT_LIB / f"sg13g2_stdcell_{corner}.lib")
        xor = [t for t in kit.one("cell", "sg13g2_xor2_1").one("pin", "X").find("timing")
               if t.attributes["related_pin"] == "A" and t.attributes.get("when") == "!B"][0]
        rise, fall = (xor.one(kind).values()[1][1] * 1000 for kind in ("cell_rise", "cell_fall"))
        nand_a = float(kit.one("cell", "sg13g2_nand2_1").one("pin", "A").attributes["capacitance"]) * 1000
        self.assertNotEqual(round(rise, 1), round(fall, 1))
        ours = liberty.read(ROOT / "lib" / f"avrow_{corner}.lib").one("cell", "av_spare_x2n2")
        ours_c = float(ours.one("pin", "C").attributes["capacitance"]) * 1000

        output = fresh("datasheet_kit") / "av_spare_x2n2.md"
        datasheet.write("av_spare_x2n2", [ROOT / "lib" / f"avrow_{corner}.lib"], None, output, run="make corners")
        text = output.read_text()
        self.assertIn(f"({rise:.1f} / {fall:.1f}) |", [line for line in text.splitlines()
                                                       if line.startswith("| delay A to X when !B,")][0])
        self.assertIn(f"| capacitance of C | fF |  | sg13g2_nand2_1 A | {datasheet.number(ours_c)} "
                      f"({datasheet.number(nand_a)}) |", text)

    def test_datasheet_leaves_out_a_corner_the_kit_lacks(self):
        # a kit folder with the typical corner's Liberty alone: the slow corner gets no bracket
        kit = fresh("datasheet_kit_folder")
        name = "sg13g2_stdcell_typ_1p20V_25C.lib"
        (kit / name).write_bytes((Path(os.environ["PDK_ROOT"]) / datasheet.KIT_LIB / name).read_bytes())
        output = kit / "av_tiehi.md"
        datasheet.write("av_tiehi", [ROOT / "lib" / "avrow_typ_1p20V_25C.lib", ROOT / "lib" / "avrow_slow_1p08V_125C.lib"],
                        None, output, run="make lib", kit_dir=kit)
        line = [line for line in output.read_text().splitlines() if line.startswith("| leakage, mean")][0]
        typical, slow = line.split(" | ")[-2:]
        self.assertIn("(", typical)
        self.assertNotIn("(", slow)
        with self.assertRaisesRegex(datasheet.DatasheetError, "kit's Liberty folder .* is missing"):
            datasheet.write("av_tiehi", [ROOT / "lib" / "avrow_typ_1p20V_25C.lib"], None, output, run="make lib",
                            kit_dir=kit / "none")

    def test_datasheet_refuses_a_kit_table_of_another_grid(self):
        # the kit's typical Liberty with the second input transition of every grid moved from
        # 96.6 to 97.7 ps: its delays are then read at another point than ours
        kit = fresh("datasheet_kit_grid")
        name = "sg13g2_stdcell_typ_1p20V_25C.lib"
        text = (Path(os.environ["PDK_ROOT"]) / datasheet.KIT_LIB / name).read_text()
        (kit / name).write_text(text.replace("0.0186, 0.0966,", "0.0186, 0.0977,"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "sg13g2_xor2_1's cell_rise from A to X is not indexed at 0.0966 ns"):
            datasheet.write("av_spare_x2n2", [ROOT / "lib" / "avrow_typ_1p20V_25C.lib"], None, kit / "sheet.md",
                            run="make lib", kit_dir=kit)

    def test_datasheet_refuses_a_kit_pin_outside_the_kit_list(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "kit_pins entry C = 'sg13g2_nor2_1 A'"):
            datasheet.kit_pins({"kit_pins": {"C": "sg13g2_nor2_1 A"}}, ["sg13g2_nand2_1"])
        with self.assertRaisesRegex(datasheet.DatasheetError, "is not 'CELL PIN'"):
            datasheet.kit_pins({"kit_pins": {"C": "sg13g2_nand2_1"}}, ["sg13g2_nand2_1"])

    def test_datasheet_takes_the_kits_bench_figure_from_the_same_run(self):
        # the bench table's case logs: the kit's tie drops 16 mV at typ_1p20V_25C and 8 mV at
        # typ_1p50V_25C; values.csv gives ours at the first corner alone
        output = fresh("datasheet_spec") / "av_tiehi.md"
        libraries = [ROOT / "lib" / "avrow_typ_1p20V_25C.lib", ROOT / "lib" / "avrow_typ_1p50V_25C.lib"]
        spec = ROOT / "tests" / "cases" / "bench_table" / "spec"
        datasheet.write("av_tiehi", libraries, CASES / "values.csv", output, run="make lib", bench_run="signoff run",
                        spec_dir=spec)
        self.assertIn("| tiehi_drop (tie_dc.hi_drop_mv) | mV | max 50 | sg13g2_tiehi | 23.15 (16) | not measured (8) |",
                      output.read_text())
        with self.assertRaisesRegex(datasheet.DatasheetError, "fast_1p32V_m40C"):
            datasheet.write("av_tiehi", [ROOT / "lib" / "avrow_fast_1p32V_m40C.lib"], CASES / "values.csv", output,
                            run="make lib", bench_run="signoff run", spec_dir=spec)

    def test_datasheet_names_the_decaps_marks(self):
        output = fresh("datasheet_decap") / "av_decap_12.md"
        libraries = [ROOT / "lib" / f"avrow_{corner}.lib" for corner in characterise.CORNERS]
        datasheet.write("av_decap_12", libraries, None, output, run="make lib")
        self.assertIn("Its Liberty marks it `dont_touch`, `dont_use` and `is_decap_cell`.", output.read_text())

    def test_datasheet_shows_bench_values_by_corner(self):
        output = fresh("datasheet_values") / "av_tiehi.md"
        libraries = [ROOT / "lib" / f"avrow_{corner}.lib" for corner in characterise.CORNERS]
        datasheet.write("av_tiehi", libraries, CASES / "values.csv", output, run="make lib", bench_run="signoff run")
        text = output.read_text()
        self.assertIn("| tiehi_drop (tie_dc.hi_drop_mv) | mV | max 50 |  | 23.15 | 32.11 | not measured | not measured "
                      "| not measured | not measured |", text)
        self.assertIn("Its area is 0.75 times that of the kit's sg13g2_tiehi.", text)

if __name__ == "__main__":
    unittest.main()
