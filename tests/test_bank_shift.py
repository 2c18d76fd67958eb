# ----------------------------------------------------------------------------
# test_bank_shift.py   Known answers of tools/bank_shift.py
# ----------------------------------------------------------------------------
import unittest
from pathlib import Path

import bank_shift

CASES = Path(__file__).resolve().parent / "cases" / "bank_shift"


class BankShift(unittest.TestCase):
    def test_known_change(self):
        # the extracted run is the schematic's frequencies times 0.97
        text = bank_shift.table(CASES / "schematic", CASES / "extracted", "tt_27C_1v80")
        rows = text.split("   * - ")[2:]
        self.assertEqual(len(rows), 32)
        band0 = rows[0].split("- ")
        self.assertIn("4.3000", band0[2])
        self.assertIn("4.1710", band0[3])
        self.assertIn("-129.0", band0[4])
        self.assertIn("-3.00", band0[5])

    def test_order_of_runs(self):
        # swapped runs give a rise, not a fall
        text = bank_shift.table(CASES / "extracted", CASES / "schematic", "tt_27C_1v80")
        self.assertIn("+129.0", text.split("   * - ")[2])

    def test_garbled_run_fails(self):
        with self.assertRaises(SystemExit):
            bank_shift.table(CASES / "schematic", CASES / "garbled", "tt_27C_1v80")

    def test_missing_run_fails(self):
        with self.assertRaises(OSError):
            bank_shift.table(CASES / "schematic", CASES / "no_such_run", "tt_27C_1v80")


if __name__ == "__main__":
    unittest.main()
