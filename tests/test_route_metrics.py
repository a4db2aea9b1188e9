import io
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "route_metrics"
sys.path.insert(0, str(ROOT / "checks"))
import route_metrics  # noqa: E402


def run(name):
    out = io.StringIO()
    with redirect_stdout(out):
        code = route_metrics.main([str(CASES / name)])
    return code, out.getvalue()


class RouteMetrics(unittest.TestCase):
    def test_clean_route_passes(self):
        code, out = run("clean.json")
        self.assertEqual(code, 0, out)
        self.assertIn("route: PASS", out)

    def test_one_violation_left_fails(self):
        # the last iteration's key says 0, the final count 1
        code, out = run("one_left.json")
        self.assertEqual(code, 1)
        self.assertIn("route: FAIL: 1 violations after detailed routing", out)

    def test_iterations_alone_fail(self):
        code, out = run("no_final.json")
        self.assertEqual(code, 1)
        self.assertIn("holds no detailedroute__route__drc_errors", out)

    def test_bad_counts_fail(self):
        for name in ("text_count.json", "negative.json"):
            with self.subTest(case=name):
                code, out = run(name)
                self.assertEqual(code, 1)
                self.assertIn("not a count", out)

    def test_garbled_and_missing_files_fail(self):
        for name, says in (("cut_short.json", "not JSON"), ("list.json", "holds no"),
                           ("missing.json", "cannot read route metrics")):
            with self.subTest(case=name):
                code, out = run(name)
                self.assertEqual(code, 1)
                self.assertIn(says, out)


if __name__ == "__main__":
    unittest.main()
