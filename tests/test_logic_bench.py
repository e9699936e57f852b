# ==============================================================================
# test_logic_bench.py  Figure parsing of the logic bench
# ==============================================================================

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

MAIN_LOG = """seed = 1
FAIL 18416.704 ns  code 528 read, expected 524 (kind 0)
codes_read = 2408
checks = 435316
failures = 3
ronta_control_tb.sv:494: $finish called at 4982926633 (1ps)
"""

RESET_LOG = """reset_checks = 1218
unknown_outputs_after_reset = 2
"""


class Counts(unittest.TestCase):

    def test_known_counts(self):
        self.assertEqual(logic.main_figures(MAIN_LOG), (3, 435316))
        self.assertEqual(logic.reset_figures(RESET_LOG), 2)

    def test_missing_failures_line(self):
        text = MAIN_LOG.replace("failures = 3\n", "")
        with self.assertRaises(logic.BenchError):
            logic.main_figures(text)

    def test_missing_reset_line(self):
        with self.assertRaises(logic.BenchError):
            logic.reset_figures("reset_checks = 1218\n")

    def test_empty_log(self):
        with self.assertRaises(logic.BenchError):
            logic.main_figures("")

    def test_garbled_count(self):
        for line in ("failures = x3", "failures = 3 4", "failures = -1", "failures =", "failures = 2.5"):
            with self.subTest(line=line), self.assertRaises(logic.BenchError):
                logic.main_figures(MAIN_LOG.replace("failures = 3", line))

    def test_repeated_line(self):
        with self.assertRaises(logic.BenchError):
            logic.main_figures(MAIN_LOG + "failures = 0\n")

    def test_no_checks(self):
        with self.assertRaises(logic.BenchError):
            logic.main_figures(MAIN_LOG.replace("checks = 435316", "checks = 0"))


if __name__ == "__main__":
    unittest.main()
