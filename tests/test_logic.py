# ----------------------------------------------------------------------------
# test_logic.py        Known answers for the logic bench's result reading
# ----------------------------------------------------------------------------
import unittest

import logic

PASSING = """# case lock_tt: nominal
lock = 1
band = 7
check lock = 1: pass (1)
check band = 7: pass (7)
check kp in 30 34: pass (32)
failures = 0
cpu_s = 0.07
"""

FAILING = """lock = 0
check lock = 1: FAIL (0)
check band = 7: pass (7)
check lock_time_us <= 12: FAIL (nan)
failures = 2
cpu_s = 0.07
"""


class CaseOutcome(unittest.TestCase):
    def test_all_checks_pass(self):
        self.assertEqual(logic.case_outcome(PASSING, 0, 3), (0, []))

    def test_failed_checks_are_counted_and_listed(self):
        failures, lines = logic.case_outcome(FAILING, 1, 3)
        self.assertEqual(failures, 2)
        self.assertEqual(lines, ["lock read 0, expected equal to 1", "lock_time_us read nan, expected at most 12"])
        self.assertFalse(any("=" in line for line in lines))

    def test_crash_fails_every_check(self):
        self.assertEqual(logic.case_outcome("pll_model: band 15 out of range\n", 2, 5)[0], 5)
        self.assertEqual(logic.case_outcome(PASSING, -11, 3)[0], 3)

    def test_missing_count_fails_every_check(self):
        self.assertEqual(logic.case_outcome(PASSING.replace("failures = 0\n", ""), 0, 3)[0], 3)

    def test_count_that_disagrees_fails_every_check(self):
        self.assertEqual(logic.case_outcome(FAILING.replace("failures = 2", "failures = 1"), 1, 3)[0], 3)
        self.assertEqual(logic.case_outcome(PASSING, 1, 3)[0], 3)
        self.assertEqual(logic.case_outcome(FAILING, 0, 3)[0], 3)

    def test_lost_checks_fail_every_check(self):
        self.assertEqual(logic.case_outcome(PASSING, 0, 4)[0], 4)

    def test_case_with_no_checks_still_fails_on_a_crash(self):
        self.assertEqual(logic.case_outcome("", 2, 0)[0], 1)


class CaseFile(unittest.TestCase):
    def test_expect_lines_are_counted(self):
        text = "# expect nothing here\nparams x\nexpect lock = 1\n  expect band = 7\nat 3 write 1 0x86\n"
        self.assertEqual(logic.expected_checks(text), 2)


class ResetCount(unittest.TestCase):
    def test_count_is_read(self):
        self.assertEqual(logic.reset_unknown_bits("reset_unknown_bits = 3\nreset_cpu_s = 0.20\n"), 3)
        self.assertEqual(logic.reset_unknown_bits("reset_unknown_bits = 0\n"), 0)

    def test_missing_or_repeated_count_fails(self):
        with self.assertRaises(logic.Failure):
            logic.reset_unknown_bits("reset_cpu_s = 0.20\n")
        with self.assertRaises(logic.Failure):
            logic.reset_unknown_bits("reset_unknown_bits = 0\nreset_unknown_bits = 0\n")
        with self.assertRaises(logic.Failure):
            logic.reset_unknown_bits("reset_unknown_bits = x\n")


if __name__ == "__main__":
    unittest.main()
