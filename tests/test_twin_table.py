import json
import sys
import unittest
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block" / "dds" / "flow"))
sys.path.insert(0, str(ROOT / "tests"))
from run_folders import fresh_folder  # noqa: E402

import twin_table  # noqa: E402
from twin_table import TableError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "twin_table"
RUNS = ROOT / "build" / "tests" / "twin_table"
CORNERS = twin_table.CORNERS
# gate area of the kit's decaps from its CDL (w times l of both devices), at the 12.5 fF per um2 of
# gate that both thin-oxide devices hold in the library's decap bench
HAND_FF = {"sg13g2_decap_8": (0.84 * 1.0 + 2.0 * 1.0) * 12.5, "sg13g2_decap_4": (0.42 * 1.0 + 1.0 * 1.0) * 12.5}


def fresh(name):
    return fresh_folder(RUNS / name)


def block(name, period="1.74", slow="0.0412", power="2.402"):
    figures = twin_table.Figures(name)
    figures.core_um2, figures.masters = twin_table.parse_database((CASES / "database.txt").read_text(), "case")
    figures.period = Decimal(period)
    for corner in CORNERS:
        figures.setup[corner] = Decimal(slow if corner.startswith("slow") else "0.6")
        figures.hold[corner] = Decimal("0.05")
    figures.power_mw = Decimal(power)
    figures.iterations, figures.wire_um, figures.vias = twin_table.route_log((CASES / "route.txt").read_text(), "case")
    return figures


CAPACITANCE = {"av_decap_24": (Decimal("203.6"), Decimal("3.727"))}


class Database(unittest.TestCase):
    def test_cell_area_leaves_out_taps_decaps_and_fill(self):
        figures = block("avrow block")
        self.assertEqual(figures.core_um2, Decimal("9525.60"))
        # 48 flip-flops and 11 antennas
        self.assertEqual(figures.cell_um2, 48 * Decimal("8.64") * Decimal("3.78") + 11 * Decimal("0.96") * Decimal("3.78"))
        self.assertEqual(figures.decaps, {"av_decap_24": 52})

    def test_garbled_and_unfinished(self):
        text = (CASES / "database.txt").read_text()
        with self.assertRaisesRegex(TableError, "line 3: cannot read"):
            twin_table.parse_database(text.replace("sg13g2_dfrbpq_1 48", "sg13g2_dfrbpq_1 4x8"), "case")
        with self.assertRaisesRegex(TableError, "did not finish"):
            twin_table.parse_database(text.replace("twin_table: done\n", ""), "case")
        with self.assertRaisesRegex(TableError, "no instance"):
            twin_table.parse_database("twin_table: core 1 1\ntwin_table: done\n", "case")


class RouteLog(unittest.TestCase):
    def test_last_figures_after_routing(self):
        self.assertEqual(twin_table.route_log((CASES / "route.txt").read_text(), "case"), (3, Decimal(3116), 842))

    def test_incomplete_or_dirty(self):
        text = (CASES / "route.txt").read_text()
        with self.assertRaisesRegex(TableError, "no complete detailed routing"):
            twin_table.route_log(text.replace("[INFO DRT-0198] Complete detail routing.", ""), "case")
        with self.assertRaisesRegex(TableError, "ended with 2 violations"):
            twin_table.route_log(text.replace("Number of violations = 0.", "Number of violations = 2."), "case")
        with self.assertRaisesRegex(TableError, "no wire length"):
            twin_table.route_log(text.rsplit("Total number of vias", 1)[0], "case")


class Table(unittest.TestCase):
    def test_round_trip_and_record_rule(self):
        text = twin_table.table([block("avrow block"), block("kit-only twin", slow="0.0821")], CAPACITANCE)
        self.assertIn("| decap capacitance (pF) | 10.587 | 10.587 |", text)
        self.assertIn("| decap leakage at typ_1p20V_25C (nA) | 193.8 | 193.8 |", text)
        self.assertEqual(twin_table.compare(text, text, "case"), [])
        # a slack may move by 2% of the period (34.8 ps at 1.74 ns), another figure by 2% of itself
        near = twin_table.table([block("avrow block", slow="0.0760"), block("kit-only twin", slow="0.0821")], CAPACITANCE)
        self.assertEqual(twin_table.compare(text, near, "case"), [])
        for slow in ("0.0765", "0.0059"):
            far = twin_table.table([block("avrow block", slow=slow), block("kit-only twin", slow="0.0821")], CAPACITANCE)
            self.assertEqual(len(twin_table.compare(text, far, "case")), 1, slow)
        for power, moved in (("2.450", 0), ("2.451", 1), ("2.354", 0), ("2.353", 1)):
            other = twin_table.table([block("avrow block", power=power), block("kit-only twin", slow="0.0821")],
                                     CAPACITANCE)
            self.assertEqual(len(twin_table.compare(text, other, "case")), moved, power)

    def test_rows_in_one_table_only(self):
        text = twin_table.table([block("avrow block"), block("kit-only twin")], CAPACITANCE)
        cut = "\n".join(line for line in text.splitlines() if not line.startswith("| vias"))
        self.assertEqual(twin_table.compare(cut, text, "case"), ["vias: in one table only"])

    def test_different_periods(self):
        with self.assertRaisesRegex(TableError, "different periods"):
            twin_table.table([block("avrow block"), block("kit-only twin", period="1.75")], CAPACITANCE)

    def test_garbled_committed_table(self):
        text = twin_table.table([block("avrow block"), block("kit-only twin")], CAPACITANCE)
        with self.assertRaisesRegex(TableError, "cannot read the row"):
            twin_table.read_table(text.replace("| 842 |", "| 8x2 |", 1), "case")
        with self.assertRaisesRegex(TableError, "0 tables of the block and its twin"):
            twin_table.read_table("no table here\n", "case")


class AgainstSignoff(unittest.TestCase):
    FIGURES = {"power_mw": 2.3817, "cell_area_um2": 0, "wire_length_um": 3116.17, "period_ns": 1.74,
               "setup_slack_func_slow_1p08V_125C_ns": 0.093965}

    def check(self, figures, **changes):
        folder = fresh(self.id().rsplit(".", 1)[-1])
        report = folder / "report.json"
        values = dict(self.FIGURES, cell_area_um2=float(figures.cell_um2), **changes)
        report.write_text(json.dumps({"figures": values}))
        return twin_table.against_signoff(figures, report)

    def test_agrees(self):
        self.assertEqual(self.check(block("avrow block")), [])

    def test_power_off_by_more_than_10_percent_either_way(self):
        for power, faults in (("2.619", 0), ("2.621", 1), ("2.144", 0), ("2.143", 1)):
            self.assertEqual(len(self.check(block("avrow block", power=power))), faults, power)

    def test_slack_above_signoff_by_more_than_the_margin(self):
        self.assertEqual(self.check(block("avrow block", slow="0.1439")), [])
        self.assertEqual(len(self.check(block("avrow block", slow="0.1441"))), 1)
        # a project slack below signoff's is the safe side
        self.assertEqual(self.check(block("avrow block", slow="-0.2")), [])

    def test_missing_or_garbled_report(self):
        figures = block("avrow block")
        folder = fresh("garbled_report")
        report = folder / "report.json"
        report.write_text("{not json")
        with self.assertRaisesRegex(TableError, "not JSON"):
            twin_table.against_signoff(figures, report)
        report.write_text(json.dumps({"figures": {"power_mw": 1.0}}))
        with self.assertRaisesRegex(TableError, "no figure cell_area_um2"):
            twin_table.against_signoff(figures, report)
        with self.assertRaises(Exception):
            twin_table.against_signoff(figures, folder / "none.json")


class HandSum(unittest.TestCase):
    def test_twin_decap_capacitance(self):
        text = (ROOT / "block" / "dds" / "README.md").read_text()
        _, rows = twin_table.read_table(text, "README")
        counts = {name: rows[f"{name} instances"][1] for name in HAND_FF if f"{name} instances" in rows}
        self.assertEqual(set(counts), set(HAND_FF))
        hand = sum(float(counts[name]) * HAND_FF[name] for name in HAND_FF) / 1000
        table = float(rows["decap capacitance (pF)"][1])
        self.assertAlmostEqual(table / hand, 1.0, delta=0.03, msg=f"{table} pF in the table, {hand:.3f} pF by hand")


if __name__ == "__main__":
    unittest.main()
