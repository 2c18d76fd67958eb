# ----------------------------------------------------------------------------
# test_phase.py        Known answers for the detector phase measurement
# ----------------------------------------------------------------------------
import math
import tempfile
import types
import unittest
from pathlib import Path

import ngspice
import phase

PERIOD = 8e-9
CYCLE = 250          # reference edge at 2.001 us


def run_pair(offset, feedback_period=PERIOD, count=3):
    """Two kit-free pulse trains, feedback offset from reference, measured from cycle CYCLE on."""
    first_window = 1e-9 + CYCLE * PERIOD - PERIOD / 2
    stop = 1e-9 + (CYCLE + count + 1) * PERIOD
    lines = [
        "phase measurement known answer",
        f"Vref ref 0 PULSE(0 1.8 1n 50p 50p 3.95n {PERIOD:.6e})",
        f"Vfb fb 0 PULSE(0 1.8 {1e-9 + offset:.12e} 50p 50p 3.95n {feedback_period:.6e})",
        "Rref ref 0 1k",
        "Rfb fb 0 1k",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:.6e} 0 10p",
        *phase.measures("e", "ref", "fb", 0.9, f"{first_window:.9e}", PERIOD, count,
                        vectors=[("level", "v(ref)")]),
        ".endc",
        ".end",
    ]
    with tempfile.TemporaryDirectory() as folder:
        runner = types.SimpleNamespace(folder=Path(folder))
        _, values = ngspice.simulate(runner, "pair", "\n".join(lines) + "\n", minutes=2)
    return values


# ----------------------------------------------------------------------------
# Measurement in ngspice
# ----------------------------------------------------------------------------
class Measures(unittest.TestCase):
    def test_sub_picosecond_offset_late_in_run(self):
        values = run_pair(0.37e-12)
        errors = phase.errors(values, "e", 3, PERIOD)
        for error in errors:
            self.assertAlmostEqual(error * 1e12, 0.37, delta=0.05)

    def test_early_feedback_reads_negative(self):
        values = run_pair(-30e-12)
        errors = phase.errors(values, "e", 3, PERIOD)
        self.assertAlmostEqual(errors[1] * 1e12, -30.0, delta=0.05)

    def test_reference_time_and_quiet_sample(self):
        values = run_pair(0.0)
        self.assertAlmostEqual(values["e_t0"], 1e-9 + CYCLE * PERIOD + 25e-12, delta=1e-12)
        self.assertAlmostEqual(values["e_level0"], 0.0, delta=1e-6)

    def test_missing_feedback_edge_fails(self):
        values = run_pair(10e-12, feedback_period=2 * PERIOD)
        with self.assertRaises(ValueError):
            phase.errors(values, "e", 3, PERIOD)


# ----------------------------------------------------------------------------
# Per-cycle errors
# ----------------------------------------------------------------------------
class Errors(unittest.TestCase):
    def test_values_in_order(self):
        values = {"e0": 12e-12, "e1": -3e-12}
        self.assertEqual(phase.errors(values, "e", 2, PERIOD), [12e-12, -3e-12])

    def test_unprinted_cycle_fails(self):
        with self.assertRaises(ValueError):
            phase.errors({"e0": 1e-12}, "e", 2, PERIOD)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            phase.errors({"e0": math.nan}, "e", 1, PERIOD)

    def test_lost_edge_fails(self):
        with self.assertRaises(ValueError):
            phase.errors({"e0": 0.0, "e1": PERIOD * 0.6}, "e", 2, PERIOD)


# ----------------------------------------------------------------------------
# Lock figures
# ----------------------------------------------------------------------------
class LockFigures(unittest.TestCase):
    def test_largest_error_over_window(self):
        errors = [1e-9] * 60 + [10e-12] * 39 + [-25e-12]
        self.assertAlmostEqual(phase.lock_figures(errors)["phase_error_ps"], 25.0, places=6)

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

    def test_offset_is_magnitude_of_mean(self):
        figures = phase.lock_figures([-8e-12] * 30 + [-4e-12] * 10)
        self.assertAlmostEqual(figures["phase_offset_ps"], 7.0, places=6)
        self.assertAlmostEqual(figures["phase_mean_ps"], -7.0, places=6)

    def test_too_few_cycles_fail(self):
        with self.assertRaises(ValueError):
            phase.lock_figures([0.0] * 39)


# ----------------------------------------------------------------------------
# Edge count and step correction
# ----------------------------------------------------------------------------
def square(edges, stop, step=10e-12):
    """Samples of a 0/1 wave that rises at each time in edges and falls 1 ns later."""
    samples, time = [], 0.0
    while time <= stop:
        high = any(edge <= time < edge + 1e-9 for edge in edges)
        samples.append((time, 1.0 if high else 0.0))
        time += step
    return samples


class RisingEdges(unittest.TestCase):
    def test_count_inside_window(self):
        samples = square([2e-9, 10e-9, 18e-9, 26e-9], 30e-9)
        self.assertEqual(phase.rising_edges(samples, 0.5, 5e-9, 27e-9), 3)

    def test_extra_edge_counted(self):
        samples = square([2e-9, 10e-9, 13e-9, 18e-9], 30e-9)
        self.assertEqual(phase.rising_edges(samples, 0.5, 5e-9, 27e-9), 3)

    def test_short_waveform_fails(self):
        with self.assertRaises(ValueError):
            phase.rising_edges(square([2e-9], 10e-9), 0.5, 0.0, 20e-9)

    def test_garbled_sample_fails(self):
        samples = square([2e-9], 10e-9)
        samples[5] = (samples[5][0], math.nan)
        with self.assertRaises(ValueError):
            phase.rising_edges(samples, 0.5, 0.0, 9e-9)


class StepFigures(unittest.TestCase):
    def test_known_correction(self):
        errors = [-190e-12, -150e-12, -120e-12, -100e-12, -50e-12]
        figures = phase.step_figures(errors, 10e-12)
        self.assertAlmostEqual(figures["step_ps"], -200.0, places=6)
        self.assertAlmostEqual(figures["step_correction_pct"], 70.0, places=6)

    def test_wrong_way_is_negative(self):
        errors = [-190e-12, -250e-12]
        self.assertLess(phase.step_figures(errors, 10e-12)["step_correction_pct"], 0)

    def test_positive_step(self):
        errors = [210e-12, 110e-12]
        figures = phase.step_figures(errors, 10e-12)
        self.assertAlmostEqual(figures["step_correction_pct"], 50.0, places=6)

    def test_no_step_fails(self):
        with self.assertRaises(ValueError):
            phase.step_figures([5e-12, 5e-12], 5e-12)


if __name__ == "__main__":
    unittest.main()
