import copy
import json
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests"))
from run_folders import fresh_folder  # noqa: E402

import stretch_rows  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stretch_rows"
RUNS = ROOT / "build" / "tests" / "stretch_rows"
REPORT = json.loads((CASES / "report.json").read_text())
PENDING = (CASES / "pending").read_text()


def fresh(name):
    return fresh_folder(RUNS / name)


class Check(unittest.TestCase):
    def run_check(self, report=None, pending=None, limits=CASES / "limits.toml", report_path=None, pending_path=None):
        folder = fresh(self.id().rsplit(".", 1)[-1])
        if report_path is None:
            report_path = folder / "report.json"
            report_path.write_text(json.dumps(REPORT if report is None else report))
        if pending_path is None:
            pending_path = folder / "pending"
            pending_path.write_text(PENDING if pending is None else pending)
        result = subprocess.run([sys.executable, str(ROOT / "checks" / "stretch_rows.py"), "--report", str(report_path),
                                 "--limits", str(limits), "--pending", str(pending_path)], capture_output=True, text=True)
        return result.returncode, result.stdout, result.stderr

    def report_with(self, name, value, note=None):
        report = copy.deepcopy(REPORT)
        spec = report["checks"]["spec"]
        spec["figures"][f"spec.{name}"]["value"] = value
        spec["notes"] = [n for n in spec["notes"] if not n.startswith(f"stretch row {name},")]
        if note:
            spec["notes"].append(note)
        return report

    def test_missed_rows_that_are_listed_pass(self):
        code, out, error = self.run_check()
        self.assertEqual(code, 0, error)
        self.assertEqual(out.splitlines()[-1], "STRETCH PASS")

    def test_a_missed_row_not_listed_fails(self):
        pending = "\n".join(line for line in PENDING.splitlines() if "leak_stretch" not in line) + "\n"
        code, out, error = self.run_check(pending=pending)
        self.assertEqual(code, 1)
        self.assertIn("leak_stretch is missed at 1.04118 at fast_1p32V_m40C, and", error)
        self.assertIn("has no row stretch:leak_stretch", error)
        self.assertEqual(out.splitlines()[-1], "STRETCH FAIL")

    # just inside and just past each limit
    def test_a_minimum_met_exactly_must_leave_the_list(self):
        code, _, error = self.run_check(self.report_with("density_stretch", 1.5))
        self.assertEqual(code, 1)
        self.assertIn("density_stretch is met at 1.5, so its row", error)

    def test_a_minimum_just_missed_stays(self):
        note = "stretch row density_stretch, missed: 1.4999 (at least 1.5) at slow_1p08V_125C; 1 outside"
        pending = PENDING.replace("missed: 1.448 at", "missed: 1.500 at")
        code, _, error = self.run_check(self.report_with("density_stretch", 1.4999, note), pending)
        self.assertEqual(code, 0, error)

    def test_a_maximum_met_exactly_must_leave_the_list(self):
        code, _, error = self.run_check(self.report_with("leak_stretch", 1.0))
        self.assertEqual(code, 1)
        self.assertIn("leak_stretch is met at 1, so its row", error)

    def test_a_maximum_just_missed_stays(self):
        note = "stretch row leak_stretch, missed: 1.0001 (at most 1) at fast_1p32V_m40C; 1 outside"
        pending = PENDING.replace("missed: 1.041 at", "missed: 1.000 at")
        code, _, error = self.run_check(self.report_with("leak_stretch", 1.0001, note), pending)
        self.assertEqual(code, 0, error)

    def test_a_stale_value_or_corner_fails(self):
        for old, new in (("missed: 1.448", "missed: 1.450"), ("1.448 at slow_1p08V_125C", "1.448 at typ_1p20V_25C")):
            with self.subTest(new=new):
                code, _, error = self.run_check(pending=PENDING.replace(old, new))
                self.assertEqual(code, 1)
                self.assertIn("but signoff measured 1.44813 at slow_1p08V_125C", error)

    def test_a_row_without_its_value_fails(self):
        code, _, error = self.run_check(pending=PENDING.replace("missed: 1.448 at slow_1p08V_125C", "below the goal"))
        self.assertEqual(code, 1)
        self.assertIn("gives no 'missed: VALUE at CORNER'", error)

    def test_a_row_for_no_stretch_row_fails(self):
        code, _, error = self.run_check(pending=PENDING + "stretch:cap   missed: 50 at typ_1p20V_25C\n")
        self.assertEqual(code, 1)
        self.assertIn("cap is no stretch row of the limits", error)

    def test_a_note_that_disagrees_with_the_limits_fails(self):
        note = "stretch row density_stretch, met: 1.6 (at least 1.5) at slow_1p08V_125C; 3 values"
        code, _, error = self.run_check(self.report_with("density_stretch", 1.44813, note))
        self.assertEqual(code, 1)
        self.assertIn("signoff's note says met", error)

    def test_a_missed_row_without_a_corner_fails(self):
        code, _, error = self.run_check(self.report_with("density_stretch", 1.44813))
        self.assertEqual(code, 1)
        self.assertIn("names no corner", error)

    # inputs that cannot be read
    def test_missing_or_garbled_inputs_fail(self):
        no_spec = {"checks": {"drc": {}}}
        listed_checks = {"checks": [{"spec": {}}]}
        bad_note = self.report_with("density_stretch", 1.44813, "stretch row density_stretch, missed: 1.4.4 (at least 1.5) at slow_1p08V_125C; 1 outside")
        no_value = self.report_with("leak_stretch", "high")
        cases = [
            (dict(report_path=CASES / "no_such.json"), "cannot read signoff's report"),
            (dict(report_path=CASES / "garbled.json"), "signoff's report does not parse"),
            (dict(report=no_spec), "has no spec check with figures"),
            (dict(report=no_value), "gives no value for the stretch row leak_stretch"),
            (dict(report=listed_checks), "has no spec check with figures"),
            (dict(report=bad_note), "cannot read the value of the note"),
            (dict(pending_path=CASES / "no_such_pending"), "cannot read the pending list"),
            (dict(pending_path=CASES / "not_utf8_pending"), "line 2: the pending list is not UTF-8"),
            (dict(limits=CASES / "no_such.toml"), "cannot read the limits"),
            (dict(limits=CASES / "garbled.json"), "cannot read the limits"),
        ]
        for arguments, says in cases:
            with self.subTest(says=says):
                code, out, error = self.run_check(**arguments)
                self.assertEqual(code, 2, error)
                self.assertIn(says, error)
                self.assertEqual(out.splitlines()[-1], "STRETCH FAIL")

    def test_the_project_limits_have_the_two_stretch_rows(self):
        self.assertEqual(set(stretch_rows.stretch_rows(ROOT / "signoff" / "avrow.limits.toml")),
                         {"decap12_density_stretch", "decap12_leak_per_ff_stretch"})


if __name__ == "__main__":
    unittest.main()
