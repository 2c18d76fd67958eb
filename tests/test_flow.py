# ----------------------------------------------------------------------------
# test_flow.py         Known answers for the flow bench's report reading
# ----------------------------------------------------------------------------
import json
import shutil
import tempfile
import unittest
from pathlib import Path

import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SLOW = (CASES / "corner_slow.rpt").read_text()
FAST = (CASES / "corner_fast.rpt").read_text()
FINAL = json.loads((CASES / "report.json").read_text())
ROUTE = json.loads((CASES / "route.json").read_text())

DRC_ENTRY = """violation type: Short
    srcs: net412 net97
    bbox = ( 61.2, 40.4 ) - ( 61.4, 40.6) on Layer met1
"""


class CornerSlack(unittest.TestCase):
    def test_known_answer(self):
        corner, setup, hold = flow.corner_slack(SLOW)
        self.assertEqual(corner, "slow")
        self.assertAlmostEqual(setup, 0.214, places=6)
        self.assertAlmostEqual(hold, -0.104, places=6)

    def test_corners_in_either_order(self):
        expected = {"slow": (0.214, -0.104), "fast": (2.979, -0.034)}
        self.assertEqual(flow.corner_slacks([SLOW, FAST]), expected)
        self.assertEqual(flow.corner_slacks([FAST, SLOW]), expected)

    def test_missing_corner_fails(self):
        with self.assertRaises(flow.Failure):
            flow.corner_slacks([SLOW])
        with self.assertRaises(flow.Failure):
            flow.corner_slacks([SLOW, SLOW])
        with self.assertRaises(flow.Failure):
            flow.corner_slacks([SLOW, FAST.replace("corner fast", "corner typical")])

    def test_missing_section_fails(self):
        for line in ("worst slack max 0.214\n", "worst slack min -0.104\n", "corner slow\n"):
            with self.subTest(line=line), self.assertRaises(flow.Failure):
                flow.corner_slack(SLOW.replace(line, ""))

    def test_garbled_line_fails(self):
        for line in ("worst slack max 0.2x4\n", "worst slack max\n", "worst slack max INF\n",
                     "worst slack max 0.214 ns\n"):
            with self.subTest(line=line), self.assertRaises(flow.Failure):
                flow.corner_slack(SLOW.replace("worst slack max 0.214\n", line))

    def test_repeated_line_fails(self):
        with self.assertRaises(flow.Failure):
            flow.corner_slack(SLOW + "worst slack min 0.500\n")


class RouteViolations(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(flow.route_violations(ROUTE, (CASES / "route_drc.rpt").read_text()), 0)

    def test_count_must_match_report(self):
        self.assertEqual(flow.route_violations(dict(ROUTE, **{flow.ROUTE_METRIC: 2}), DRC_ENTRY * 2), 2)
        with self.assertRaises(flow.Failure):
            flow.route_violations(ROUTE, DRC_ENTRY)

    def test_missing_or_garbled_metric_fails(self):
        metrics = dict(ROUTE)
        del metrics[flow.ROUTE_METRIC]
        for bad in (metrics, dict(ROUTE, **{flow.ROUTE_METRIC: "0"}), dict(ROUTE, **{flow.ROUTE_METRIC: 1.5}),
                    dict(ROUTE, **{flow.ROUTE_METRIC: float("nan")})):
            with self.assertRaises(flow.Failure):
                flow.route_violations(bad, "")


class DesignFigures(unittest.TestCase):
    def test_known_answer(self):
        figures = flow.design_figures(FINAL)
        self.assertEqual(figures["cell_count"], 2360)
        self.assertAlmostEqual(figures["area_um2"], 19179.6, places=3)
        self.assertAlmostEqual(figures["die_area_um2"], 38134.3, places=3)

    def test_missing_metric_fails(self):
        for key in flow.DESIGN_METRICS.values():
            metrics = dict(FINAL)
            del metrics[key]
            with self.subTest(key=key), self.assertRaises(flow.Failure):
                flow.design_figures(metrics)


class Folder(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        logs = self.work / "logs" / flow.STAGE
        reports = self.work / "reports" / flow.STAGE
        logs.mkdir(parents=True)
        reports.mkdir(parents=True)
        shutil.copy(CASES / "route.json", logs / "5_2_route.json")
        shutil.copy(CASES / "report.json", logs / "6_report.json")
        shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
        shutil.copy(CASES / "corner_slow.rpt", reports / "6_corner_slow.rpt")
        shutil.copy(CASES / "corner_fast.rpt", reports / "6_corner_fast.rpt")

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_every_figure(self):
        figures = flow.figures(self.work)
        self.assertEqual(list(figures), ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                                         "setup_slack_fast_ns", "hold_slack_fast_ns", "cell_count", "area_um2",
                                         "die_area_um2"])
        self.assertEqual(figures["setup_slack_fast_ns"], 2.979)
        self.assertEqual(figures["hold_slack_slow_ns"], -0.104)

    def test_missing_report_fails(self):
        for path in ("logs/{}/5_2_route.json", "logs/{}/6_report.json", "reports/{}/5_route_drc.rpt",
                     "reports/{}/6_corner_slow.rpt", "reports/{}/6_corner_fast.rpt"):
            path = self.work / path.format(flow.STAGE)
            saved = path.read_bytes()
            path.unlink()
            with self.subTest(path=path.name), self.assertRaises(flow.Failure):
                flow.figures(self.work)
            path.write_bytes(saved)

    def test_garbled_metrics_file_fails(self):
        (self.work / "logs" / flow.STAGE / "6_report.json").write_text('{"finish__design__die__area": 38134.3,')
        with self.assertRaises(flow.Failure):
            flow.figures(self.work)


if __name__ == "__main__":
    unittest.main()
