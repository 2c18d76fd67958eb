# ----------------------------------------------------------------------------
# test_phase.py        Known answers for the detector phase figures
# ----------------------------------------------------------------------------
import unittest

import phase

PERIOD = 8e-9


def edges(count, offset=0.0, step=0.0):
    reference = [k * PERIOD for k in range(count)]
    feedback = [k * PERIOD + offset + step * k for k in range(count)]
    return reference, feedback


class PairEdges(unittest.TestCase):
    def test_late_feedback_is_positive(self):
        reference, feedback = edges(50, offset=30e-12)
        errors = phase.pair_edges(reference, feedback, PERIOD)
        self.assertAlmostEqual(errors[10], 30e-12, delta=1e-15)

    def test_early_feedback_is_negative(self):
        reference, feedback = edges(50, offset=-30e-12)
        errors = phase.pair_edges(reference, feedback, PERIOD)
        self.assertAlmostEqual(errors[10], -30e-12, delta=1e-15)

    def test_nearest_edge_is_taken(self):
        reference = [8e-9, 16e-9]
        feedback = [0.5e-9, 8.2e-9, 15.1e-9, 24.0e-9]
        errors = phase.pair_edges(reference, feedback, PERIOD)
        self.assertAlmostEqual(errors[0], 0.2e-9, delta=1e-15)
        self.assertAlmostEqual(errors[1], -0.9e-9, delta=1e-15)

    def test_missing_edge_fails(self):
        reference, feedback = edges(50)
        del feedback[20:30]
        with self.assertRaises(ValueError):
            phase.pair_edges(reference, feedback, PERIOD)

    def test_no_edges_fail(self):
        with self.assertRaises(ValueError):
            phase.pair_edges([], [1e-9], PERIOD)
        with self.assertRaises(ValueError):
            phase.pair_edges([1e-9], [], PERIOD)

    def test_garbled_time_fails(self):
        with self.assertRaises(ValueError):
            phase.pair_edges([0.0, float("nan")], [0.0, 8e-9], PERIOD)


class LockFigures(unittest.TestCase):
    def test_largest_error_over_window(self):
        errors = [1e-9] * 60 + [10e-12] * 39 + [-25e-12]
        figures = phase.lock_figures(errors)
        self.assertAlmostEqual(figures["phase_error_ps"], 25.0, places=6)

    def test_largest_error_either_order(self):
        first = [40e-12] + [5e-12] * 39
        second = [5e-12] * 39 + [40e-12]
        self.assertAlmostEqual(phase.lock_figures(first)["phase_error_ps"], 40.0, places=6)
        self.assertAlmostEqual(phase.lock_figures(second)["phase_error_ps"], 40.0, places=6)

    def test_early_cycles_are_left_out(self):
        errors = [2e-9] * 10 + [3e-12] * 40
        self.assertAlmostEqual(phase.lock_figures(errors)["phase_error_ps"], 3.0, places=6)

    def test_drift_between_halves(self):
        errors = [10e-12] * 20 + [16e-12] * 20
        self.assertAlmostEqual(phase.lock_figures(errors)["phase_drift_ps"], 6.0, places=6)
        errors.reverse()
        self.assertAlmostEqual(phase.lock_figures(errors)["phase_drift_ps"], 6.0, places=6)

    def test_ramp_drift(self):
        _, feedback = edges(40, offset=0.0, step=0.5e-12)
        errors = [time - k * PERIOD for k, time in enumerate(feedback)]
        self.assertAlmostEqual(phase.lock_figures(errors)["phase_drift_ps"], 10.0, places=6)

    def test_too_few_cycles_fail(self):
        with self.assertRaises(ValueError):
            phase.lock_figures([0.0] * 39)


if __name__ == "__main__":
    unittest.main()
