# ----------------------------------------------------------------------------
# test_logic_reset.py  Known answers for the logic's reset test
# ----------------------------------------------------------------------------
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from logic_reset import Failure, directed_failures, reset_test, unknown_bits  # noqa: E402

CASES = ROOT / "tests" / "logic"


class ResultLine(unittest.TestCase):

    def test_count_read(self):
        self.assertEqual(unknown_bits("start\nreset_unknown_bits = 12\n"), 12)

    def test_missing_line_fails(self):
        with self.assertRaises(Failure):
            unknown_bits("reset_tb.sv:80: $finish called\n")

    def test_repeated_line_fails(self):
        with self.assertRaises(Failure):
            unknown_bits("reset_unknown_bits = 0\nreset_unknown_bits = 0\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(Failure):
            unknown_bits("reset_unknown_bits = x\n")


class DirectedResult(unittest.TestCase):

    def test_failures_counted(self):
        output = "PASS a band\nFAIL a kp\nctrl_tb checks = 2\nctrl_tb failures = 1\n"
        self.assertEqual(directed_failures(output), 1)

    def test_clean_run_reads_zero(self):
        output = "PASS a band\nctrl_tb checks = 1\nctrl_tb failures = 0\n"
        self.assertEqual(directed_failures(output), 0)

    def test_unlisted_failure_fails(self):
        with self.assertRaises(Failure):
            directed_failures("PASS a band\nctrl_tb checks = 1\nctrl_tb failures = 1\n")

    def test_missing_summary_fails(self):
        with self.assertRaises(Failure):
            directed_failures("PASS a band\nctrl_tb checks = 1\n")

    def test_no_checks_fails(self):
        with self.assertRaises(Failure):
            directed_failures("ctrl_tb checks = 0\nctrl_tb failures = 0\n")


class Simulation(unittest.TestCase):

    def test_one_undriven_bit_reads_one(self):
        count, cpu_s = reset_test([CASES / "undriven_ctrl.sv"])
        self.assertEqual(count, 1)
        self.assertGreater(cpu_s, 0.0)

    def test_missing_source_fails(self):
        with self.assertRaises(Failure):
            reset_test([CASES / "nothing_here.sv"])

    def test_compile_error_fails(self):
        # the testbench alone cannot elaborate: pll_ctrl is undefined
        with self.assertRaises(Failure):
            reset_test([])

    def test_missing_icarus_fails(self):
        with mock.patch.dict(os.environ, {"PATH": "/nonexistent"}):
            with self.assertRaises(Failure):
                reset_test([CASES / "undriven_ctrl.sv"])


if __name__ == "__main__":
    unittest.main()
