# ==============================================================================
# test_flow_report.py  Flow bench parser on known reports
# ==============================================================================

import json
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

KNOWN = """\
slow   setup_slack_ns 61.2040
slow   hold_slack_ns  0.3120
fast   setup_slack_ns 64.9010
fast   hold_slack_ns  0.1480
"""


class Reports(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        for kind in ("logs", "reports", "results"):
            (self.work / kind / flow.STAGES).mkdir(parents=True)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, slacks=KNOWN, violations=0, netlist=True):
        if slacks is not None:
            (self.work / "reports" / flow.STAGES / "6_corner_slack.rpt").write_text(slacks)
        if violations is not None:
            metrics = {flow.VIOLATIONS_KEY: violations, "detailedroute__route__wirelength": 5210}
            (self.work / "logs" / flow.STAGES / "5_2_route.json").write_text(json.dumps(metrics))
        if netlist:
            (self.work / "results" / flow.STAGES / "6_final.v").write_text("module ronta_control;\nendmodule\n")

    def test_known_report(self):
        self.write()
        figures = flow.read_work(self.work)
        self.assertEqual(figures["routing_violations"], 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], 61.204)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.148)

    def test_slow_worse(self):
        self.write(slacks="slow setup_slack_ns -0.5\nslow hold_slack_ns 0.4\n"
                          "fast setup_slack_ns 2.0\nfast hold_slack_ns 0.9\n")
        figures = flow.read_work(self.work)
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.5)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.4)

    def test_fast_worse(self):
        self.write(slacks="slow setup_slack_ns 3.0\nslow hold_slack_ns 0.7\n"
                          "fast setup_slack_ns 1.5\nfast hold_slack_ns -0.02\n")
        figures = flow.read_work(self.work)
        self.assertAlmostEqual(figures["setup_slack_ns"], 1.5)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.02)

    def test_violations_counted(self):
        self.write(violations=3)
        self.assertEqual(flow.read_work(self.work)["routing_violations"], 3)

    def test_missing_slack_report(self):
        self.write(slacks=None)
        with self.assertRaises(flow.ReportError):
            flow.read_work(self.work)

    def test_missing_routing_metrics(self):
        self.write(violations=None)
        with self.assertRaises(flow.ReportError):
            flow.read_work(self.work)

    def test_missing_netlist(self):
        self.write(netlist=False)
        with self.assertRaises(flow.ReportError):
            flow.read_work(self.work)

    def test_missing_corner(self):
        self.write(slacks="slow setup_slack_ns 3.0\nslow hold_slack_ns 0.7\nfast setup_slack_ns 1.5\n")
        with self.assertRaises(flow.ReportError):
            flow.read_work(self.work)

    def test_garbled_line(self):
        self.write(slacks=KNOWN.replace("fast   hold_slack_ns  0.1480", "fast   hold_slack_ns  0.14.80"))
        with self.assertRaises(flow.ReportError):
            flow.read_work(self.work)

    def test_stray_line(self):
        self.write(slacks=KNOWN + "Error: no such corner\n")
        with self.assertRaises(flow.ReportError):
            flow.read_work(self.work)

    def test_untimed_corner(self):
        self.write(slacks=KNOWN.replace("64.9010", "100000000000000000000.0000"))
        with self.assertRaises(flow.ReportError):
            flow.read_work(self.work)

    def test_garbled_metrics(self):
        self.write()
        (self.work / "logs" / flow.STAGES / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
        with self.assertRaises(flow.ReportError):
            flow.read_work(self.work)


if __name__ == "__main__":
    unittest.main()
