# ----------------------------------------------------------------------------
# test_divider.py      Known answers for the divider bench's quadrature
# ----------------------------------------------------------------------------
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from divider import quadrature_error  # noqa: E402

PERIOD = 500e-12


def edges(q=90.0, ib=180.0, qb=270.0, start=3e-9):
    """Rising edges with I at start and the others at the given phases."""
    return {"i": start, "q": start + q / 360 * PERIOD, "ib": start + ib / 360 * PERIOD,
            "qb": start + qb / 360 * PERIOD}


class Quadrature(unittest.TestCase):

    def test_ideal_phases_read_zero(self):
        self.assertAlmostEqual(quadrature_error(edges(), PERIOD), 0.0, places=6)

    def test_one_late_phase_reads_its_shift(self):
        self.assertAlmostEqual(quadrature_error(edges(q=95.0), PERIOD), 5.0, places=6)

    def test_period_taken_at_face_value(self):
        # Half the true period doubles every phase, so the error cannot stay small
        self.assertGreater(quadrature_error(edges(q=95.0), PERIOD / 2), 80.0)

    def test_worst_gap_in_either_order(self):
        self.assertAlmostEqual(quadrature_error(edges(q=93.0, qb=264.0), PERIOD), 6.0, places=6)
        self.assertAlmostEqual(quadrature_error(edges(q=84.0, qb=273.0), PERIOD), 6.0, places=6)

    def test_swapped_i_and_q_fail(self):
        self.assertAlmostEqual(quadrature_error(edges(q=-90.0), PERIOD), 180.0, places=6)

    def test_reversed_sequence_fails(self):
        self.assertAlmostEqual(quadrature_error(edges(q=270.0, qb=90.0), PERIOD), 180.0, places=6)

    def test_edges_a_period_apart_read_the_same(self):
        shifted = edges()
        shifted["ib"] += PERIOD
        self.assertAlmostEqual(quadrature_error(shifted, PERIOD), 0.0, places=6)

    def test_missing_or_garbled_input_fails(self):
        missing = edges()
        del missing["qb"]
        with self.assertRaises(ValueError):
            quadrature_error(missing, PERIOD)
        garbled = edges()
        garbled["q"] = math.nan
        with self.assertRaises(ValueError):
            quadrature_error(garbled, PERIOD)
        with self.assertRaises(ValueError):
            quadrature_error(edges(), 0.0)


if __name__ == "__main__":
    unittest.main()
