# ----------------------------------------------------------------------------
# test_loop.py         Known answers for the loop and model stages
# ----------------------------------------------------------------------------
import math
import tempfile
import unittest
from pathlib import Path

import loop


def band_frequencies(top=4.35e9, bottom=3.70e9, bands=16):
    """Bands whose capacitance rises linearly with the code, so 1/f^2 does too."""
    return {b: (top ** -2 + (bottom ** -2 - top ** -2) * b / (bands - 1)) ** -0.5 for b in range(bands)}


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------
class BandSearch(unittest.TestCase):
    def test_guess_from_end_bands(self):
        bands = band_frequencies()
        nearest = min(bands, key=lambda b: abs(bands[b] - 4e9))
        self.assertEqual(loop.band_guess(bands[0], bands[15]), nearest)

    def test_guess_is_clamped(self):
        self.assertEqual(loop.band_guess(3.9e9, 3.5e9), 0)
        self.assertEqual(loop.band_guess(4.6e9, 4.2e9), 15)

    def test_guess_without_range_fails(self):
        with self.assertRaises(ValueError):
            loop.band_guess(4e9, 4e9)
        with self.assertRaises(ValueError):
            loop.band_guess(float("nan"), 4e9)

    def test_neighbours_requested(self):
        self.assertEqual(loop.next_bands({0: 4.4e9, 15: 3.7e9, 7: 4.01e9}), [6, 8])

    def test_settled_when_neighbours_known(self):
        self.assertEqual(loop.next_bands({6: 4.06e9, 7: 4.01e9, 8: 3.96e9}), [])

    def test_search_walks_past_a_wrong_guess(self):
        bands = band_frequencies()
        measured = {0: bands[0], 15: bands[15], 3: bands[3]}
        while missing := loop.next_bands(measured):
            measured |= {b: bands[b] for b in missing}
        nearest = min(measured, key=lambda b: abs(measured[b] - 4e9))
        self.assertEqual(nearest, min(bands, key=lambda b: abs(bands[b] - 4e9)))

    def test_end_band_has_one_neighbour(self):
        self.assertEqual(loop.next_bands({0: 4.02e9, 15: 3.7e9}), [1])


# ----------------------------------------------------------------------------
# Tuning fits
# ----------------------------------------------------------------------------
class Fits(unittest.TestCase):
    def test_quadratic_known_answer(self):
        points = [0.7, 0.9, 1.1]
        values = [3.9e9 + 150e6 * (v - 0.9) + 40e6 * (v - 0.9) ** 2 for v in points]
        fit = loop.quadratic(points, values)
        self.assertAlmostEqual(fit["b"], 150e6, delta=1)
        self.assertAlmostEqual(fit["c"], 40e6, delta=1)
        self.assertAlmostEqual(fit["a"], 3.9e9, delta=1)

    def test_points_must_rise(self):
        with self.assertRaises(ValueError):
            loop.quadratic([0.9, 0.7, 1.1], [1, 2, 3])
        with self.assertRaises(ValueError):
            loop.quadratic([0.7, 0.9], [1, 2])
        with self.assertRaises(ValueError):
            loop.quadratic([0.7, 0.9, 1.1], [1, float("nan"), 3])

    def test_lock_voltage_on_rising_curve(self):
        fit = loop.quadratic([0.7, 0.9, 1.1], [3.97e9, 3.99e9, 4.01e9])
        lock = loop.solve(fit, 4e9)
        self.assertAlmostEqual(lock["x"], 1.0, delta=1e-9)
        self.assertAlmostEqual(lock["slope"], 100e6, delta=1)

    def test_lock_voltage_on_falling_curve(self):
        fit = loop.quadratic([0.7, 0.9, 1.1], [4.01e9, 3.99e9, 3.97e9])
        self.assertAlmostEqual(loop.solve(fit, 4e9)["x"], 0.8, delta=1e-9)

    def test_root_nearest_the_middle(self):
        points = [0.7, 0.9, 1.1]
        values = [4e9 + 200e6 * (v - 0.9) - 300e6 * (v - 0.9) ** 2 for v in points]
        lock = loop.solve(loop.quadratic(points, values), 4.01e9)
        self.assertLess(abs(lock["x"] - 0.9), 0.1)
        self.assertAlmostEqual(4e9 + 200e6 * (lock["x"] - 0.9) - 300e6 * (lock["x"] - 0.9) ** 2, 4.01e9, delta=1)

    def test_unreachable_target_fails(self):
        fit = loop.quadratic([0.7, 0.9, 1.1], [3.9e9, 3.95e9, 3.9e9])
        with self.assertRaises(ValueError):
            loop.solve(fit, 4.1e9)


# ----------------------------------------------------------------------------
# Trim rule
# ----------------------------------------------------------------------------
class Trim(unittest.TestCase):
    def test_count_difference(self):
        # 242 MHz over the trim steps is 31 counts of 7.8125 MHz
        self.assertEqual(loop.count_difference(3.9e9, 3.9e9 + 242.2e6), 31)
        self.assertEqual(loop.count_difference(3.9e9 + 242.2e6, 3.9e9), -31)

    def test_nominal_codes(self):
        self.assertEqual(loop.trim_codes(31), (32, 16))

    def test_double_gain_halves_kp(self):
        self.assertEqual(loop.trim_codes(62), (16, 8))

    def test_ki_held_at_31(self):
        self.assertEqual(loop.trim_codes(16), (62, 31))

    def test_low_count_is_cal_fail(self):
        with self.assertRaises(ValueError):
            loop.trim_codes(7)
        with self.assertRaises(ValueError):
            loop.trim_codes(0)
        with self.assertRaises(ValueError):
            loop.trim_codes(-31)

    def test_kp_range(self):
        self.assertEqual(loop.trim_codes(130)[0], 8)
        with self.assertRaises(ValueError):
            loop.trim_codes(140)
        with self.assertRaises(ValueError):
            loop.trim_codes(12)


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------
class ChainDelay(unittest.TestCase):
    def test_stage_delays_add(self):
        stages = [([1.00e-9, 1.125e-9], 1.05e-9), ([0.5e-9, 1.05e-9], 1.15e-9), ([1.15e-9], 1.45e-9)]
        self.assertAlmostEqual(loop.chain_delay(stages), 0.45e-9, delta=1e-15)

    def test_last_crossing_before_edge_is_taken(self):
        stages = [([0.9e-9, 1.0e-9, 1.2e-9], 1.1e-9)]
        self.assertAlmostEqual(loop.chain_delay(stages), 0.1e-9, delta=1e-15)

    def test_untimed_stage_fails(self):
        with self.assertRaises(ValueError):
            loop.chain_delay([([2e-9], 1e-9)])

    def test_crossings_both_ways(self):
        samples = [(0.0, 0.0), (1.0, 1.0), (2.0, 0.0), (3.0, 1.0)]
        self.assertEqual(loop.crossings(samples, 0.5), [0.5, 1.5, 2.5])
        self.assertEqual(loop.crossings(samples, 0.5, rising_only=True), [0.5, 2.5])


# ----------------------------------------------------------------------------
# Model comparison and parameter file
# ----------------------------------------------------------------------------
class ModelDifference(unittest.TestCase):
    def test_known_difference(self):
        transistor = [-200e-12, -150e-12, -110e-12]
        model = [-190e-12, -150e-12, -120e-12]
        # responses from their first cycles: 0, 50, 90 against 0, 40, 70 ps
        self.assertAlmostEqual(loop.model_difference(transistor, model, -200e-12), 10.0, places=6)

    def test_either_order(self):
        a = [100e-12, 60e-12, 30e-12]
        b = [100e-12, 70e-12, 20e-12]
        self.assertAlmostEqual(loop.model_difference(a, b, 100e-12), loop.model_difference(b, a, 100e-12))

    def test_offsets_drop_out(self):
        transistor = [-190e-12, -100e-12]
        model = [-200e-12, -110e-12]
        self.assertAlmostEqual(loop.model_difference(transistor, model, -200e-12), 0.0, places=9)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            loop.model_difference([0.0, 1.0], [0.0], 1.0)
        with self.assertRaises(ValueError):
            loop.model_difference([0.0, 1.0], [0.0, 1.0], 0.0)
        with self.assertRaises(ValueError):
            loop.model_difference([0.0, math.nan], [0.0, 1.0], 1.0)


class Tables(unittest.TestCase):
    def test_interpolate(self):
        self.assertAlmostEqual(loop.interpolate([0.4, 0.5, 0.6], [1.0, 3.0, 4.0], 0.45), 2.0, places=9)

    def test_interpolate_outside_fails(self):
        with self.assertRaises(ValueError):
            loop.interpolate([0.4, 0.5], [1.0, 3.0], 0.6)

    def test_lock_on_rising_and_falling_curves(self):
        points = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
        rising = [3.90e9, 3.94e9, 3.98e9, 4.02e9, 4.06e9, 4.10e9]
        self.assertAlmostEqual(loop.table_lock(points, rising), 0.9, places=9)
        self.assertAlmostEqual(loop.table_lock(points, list(reversed(rising))), 0.9, places=9)

    def test_lock_nearest_the_middle(self):
        points = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
        folded = [3.99e9, 4.01e9, 4.02e9, 4.03e9, 4.01e9, 3.99e9]
        self.assertAlmostEqual(loop.table_lock(points, folded), 0.5, places=9)

    def test_lock_out_of_reach_fails(self):
        with self.assertRaises(ValueError):
            loop.table_lock([0.4, 1.4], [3.8e9, 3.9e9])


class NoiseEntries(unittest.TestCase):
    def test_entries_in_order(self):
        pumps = {"prop_on_white_a2_per_hz": 1e-22, "prop_on_flicker_corner_hz": 1e6,
                 "int_on_white_a2_per_hz": 2e-23, "int_on_flicker_corner_hz": 2e5,
                 "bias_relative_white_per_hz": 1e-15, "bias_flicker_corner_hz": 3e5}
        oscillators = {"dual": {"pn_1mhz_dbc": -115.0, "flicker_corner_hz": 1e5},
                       "fallback": {"pn_1mhz_dbc": -112.0, "flicker_corner_hz": 2e5}}
        dividers = {"div_noise_dbc": -150.0, "out_noise_dbc": -155.0}
        entries = [e for e in loop.noise_entries(pumps, oscillators, dividers) if not isinstance(e, str)]
        self.assertEqual(entries, [("vco_pn_dual", -115.0, 1e5), ("vco_pn_fallback", -112.0, 2e5),
                                   ("cp_prop_noise", 1e-22, 1e6), ("cp_int_noise", 2e-23, 2e5),
                                   ("bias_noise", 1e-15, 3e5), ("div_noise", -150.0), ("out_noise", -155.0)])

    def test_missing_figure_fails(self):
        with self.assertRaises(KeyError):
            loop.noise_entries({}, {}, {})


class ParameterFile(unittest.TestCase):
    def test_lines(self):
        text = loop.param_lines(["header", ("corner", "tt_27C_1v80"), ("n_div", 32), ("r_p", 10.7e3),
                                 ("cp_prop_up", 0, 6.25e-6, 6.3e-6), ""])
        self.assertEqual(text.splitlines(), ["# header", "corner tt_27C_1v80", "n_div 32", "r_p 10700",
                                             "cp_prop_up 0 6.25e-06 6.3e-06", ""])

    def test_full_precision(self):
        text = loop.param_lines([("tune_v", 0.123456789)])
        self.assertEqual(text.strip(), "tune_v 0.123456789")

    def test_empty_or_garbled_entry_fails(self):
        with self.assertRaises(ValueError):
            loop.param_lines([("c_p",)])
        with self.assertRaises(ValueError):
            loop.param_lines([("c_p", math.nan)])

    def test_model_output_read(self):
        values = loop.model_values("error_ps_0 = -190.5\nnote: estimate\nerror_ps_1 = -150\n")
        self.assertEqual(values, {"error_ps_0": -190.5, "error_ps_1": -150.0})

    def test_wrdata_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "data.txt"
            path.write_text(" 1.0e-9 0.5 1.0e-9 1.5\n 2.0e-9 0.7 2.0e-9 1.6\n")
            columns = loop.read_columns(path, 2)
            self.assertEqual(columns[1], [(1e-9, 1.5), (2e-9, 1.6)])
            path.write_text(" 1.0e-9 0.5\n")
            with self.assertRaises(Exception):
                loop.read_columns(path, 2)


if __name__ == "__main__":
    unittest.main()
