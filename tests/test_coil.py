# ----------------------------------------------------------------------------
# test_coil.py         Differential Q of the coil cells alone
# ----------------------------------------------------------------------------
import unittest
from pathlib import Path

import coil
from ngspice import Failure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "coil"


class CoilCells(unittest.TestCase):
    def test_drain_coil(self):
        self.assertAlmostEqual(coil.check_q(ROOT / "cells" / "coil_p.sp", "coil_p"), 10.0, delta=0.2)

    def test_gate_coil(self):
        self.assertAlmostEqual(coil.check_q(ROOT / "cells" / "coil_s.sp", "coil_s"), 10.0, delta=0.2)


class CoilMeasurement(unittest.TestCase):
    def test_known_impedance(self):
        # 4 nH and 8.24 ohm in series, the substrate branches across: 8.49 + j101.5 ohm, Q 11.96
        q, real, imaginary = coil.differential_q(CASES / "coil_q12.sp", "coil_q12")
        self.assertAlmostEqual(real, 8.490, delta=0.02)
        self.assertAlmostEqual(imaginary, 101.53, delta=0.1)
        self.assertAlmostEqual(q, 11.958, delta=0.01)

    def test_coil_of_q_12_fails(self):
        with self.assertRaises(Failure):
            coil.check_q(CASES / "coil_q12.sp", "coil_q12")

    def test_capacitor_fails(self):
        with self.assertRaises(Failure):
            coil.differential_q(CASES / "not_a_coil.sp", "not_a_coil")

    def test_missing_cell_fails(self):
        with self.assertRaises(Failure):
            coil.differential_q(CASES / "no_such_coil.sp", "coil_p")

    def test_wrong_name_fails(self):
        with self.assertRaises(Failure):
            coil.differential_q(ROOT / "cells" / "coil_p.sp", "coil_q")


if __name__ == "__main__":
    unittest.main()
