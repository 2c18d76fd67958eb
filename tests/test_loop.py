# ----------------------------------------------------------------------------
# test_loop.py         Known answers for the loop and model stages
# ----------------------------------------------------------------------------
import math
import tempfile
import unittest
from pathlib import Path

import loop
from ngspice import Failure
import tuning


# ----------------------------------------------------------------------------
# Tuning fits
# ----------------------------------------------------------------------------
class Fits(unittest.TestCase):
    def test_quadratic_known_answer(self):
        points = [0.7, 0.9, 1.1]
        values = [3.9e9 + 150e6 * (v - 0.9) + 40e6 * (v - 0.9) ** 2 for v in points]
        fit = tuning.quadratic(points, values)
        self.assertAlmostEqual(fit["b"], 150e6, delta=1)
        self.assertAlmostEqual(fit["c"], 40e6, delta=1)
        self.assertAlmostEqual(fit["a"], 3.9e9, delta=1)

    def test_points_must_rise(self):
        with self.assertRaises(ValueError):
            tuning.quadratic([0.9, 0.7, 1.1], [1, 2, 3])
        with self.assertRaises(ValueError):
            tuning.quadratic([0.7, 0.9], [1, 2])
        with self.assertRaises(ValueError):
            tuning.quadratic([0.7, 0.9, 1.1], [1, float("nan"), 3])

    def test_lock_voltage_on_rising_curve(self):
        fit = tuning.quadratic([0.7, 0.9, 1.1], [3.97e9, 3.99e9, 4.01e9])
        lock = tuning.solve(fit, 4e9)
        self.assertAlmostEqual(lock["x"], 1.0, delta=1e-9)
        self.assertAlmostEqual(lock["slope"], 100e6, delta=1)

    def test_lock_voltage_on_falling_curve(self):
        fit = tuning.quadratic([0.7, 0.9, 1.1], [4.01e9, 3.99e9, 3.97e9])
        self.assertAlmostEqual(tuning.solve(fit, 4e9)["x"], 0.8, delta=1e-9)

    def test_root_nearest_the_middle(self):
        points = [0.7, 0.9, 1.1]
        values = [4e9 + 200e6 * (v - 0.9) - 300e6 * (v - 0.9) ** 2 for v in points]
        lock = tuning.solve(tuning.quadratic(points, values), 4.01e9)
        self.assertLess(abs(lock["x"] - 0.9), 0.1)
        self.assertAlmostEqual(4e9 + 200e6 * (lock["x"] - 0.9) - 300e6 * (lock["x"] - 0.9) ** 2, 4.01e9, delta=1)

    def test_unreachable_target_fails(self):
        fit = tuning.quadratic([0.7, 0.9, 1.1], [3.9e9, 3.95e9, 3.9e9])
        with self.assertRaises(ValueError):
            tuning.solve(fit, 4.1e9)


# ----------------------------------------------------------------------------
# Trim rule
# ----------------------------------------------------------------------------
class Trim(unittest.TestCase):
    def test_count_difference(self):
        # 242 MHz over the trim steps is 31 counts of 7.8125 MHz
        self.assertEqual(tuning.count_difference(3.9e9, 3.9e9 + 242.2e6), 31)
        self.assertEqual(tuning.count_difference(3.9e9 + 242.2e6, 3.9e9), -31)

    def test_nominal_codes(self):
        self.assertEqual(tuning.trim_codes(31, n0=31), (32, 16))

    def test_logic_n0(self):
        # the logic's n0 of 25 at the measured 21 counts of the tt oscillator
        self.assertEqual(tuning.N0, 25)
        self.assertEqual(tuning.trim_codes(21), (38, 19))

    def test_double_gain_halves_kp(self):
        self.assertEqual(tuning.trim_codes(50), (16, 8))
        self.assertEqual(tuning.trim_codes(25), (32, 16))

    def test_ki_held_at_31(self):
        self.assertEqual(tuning.trim_codes(13), (62, 31))

    def test_low_count_is_cal_fail(self):
        with self.assertRaises(ValueError):
            tuning.trim_codes(6)
        with self.assertRaises(ValueError):
            tuning.trim_codes(0)
        with self.assertRaises(ValueError):
            tuning.trim_codes(-25)

    def test_kp_range(self):
        self.assertEqual(tuning.trim_codes(100)[0], 8)
        with self.assertRaises(ValueError):
            tuning.trim_codes(110)
        with self.assertRaises(ValueError):
            tuning.trim_codes(12)


# ----------------------------------------------------------------------------
# Settled lock point
# ----------------------------------------------------------------------------
class Settled(unittest.TestCase):
    levels = {"vcm": 0.9, "v_mid": 0.901, "vp_lo": 0.5, "vp_hi": 1.3}

    def test_staircase_levels(self):
        pairs = tuning.settled_levels(0.8, self.levels)
        self.assertEqual([round(vi, 6) for vi, _ in pairs], [0.7, 0.8, 0.9, 0.901, 0.901, 0.901])
        self.assertEqual([vp for _, vp in pairs], [0.9, 0.9, 0.9, 0.5, 0.9, 1.3])

    def test_frequencies_from_crossings(self):
        # 40 cycles at 4.0 and at 3.9 GHz
        values = {"ta0": 20e-9, "tb0": 30e-9, "ta1": 44e-9, "tb1": 44e-9 + 40 / 3.9e9}
        frequencies = tuning.settled_frequencies(values, 2)
        self.assertAlmostEqual(frequencies[0], 4.0e9, delta=1)
        self.assertAlmostEqual(frequencies[1], 3.9e9, delta=1)

    def test_missing_or_reversed_crossing_fails(self):
        with self.assertRaises(Exception):
            tuning.settled_frequencies({"ta0": 20e-9}, 1)
        with self.assertRaises(Exception):
            tuning.settled_frequencies({"ta0": 30e-9, "tb0": 20e-9}, 1)

    def test_lock_fit(self):
        points = [0.7, 0.8, 0.9]
        curve = [3.98e9 + 200e6 * (v - 0.7) for v in points]
        lock = tuning.lock_fit(points, curve)
        self.assertAlmostEqual(lock["x"], 0.8, delta=1e-9)
        self.assertAlmostEqual(lock["slope"], 200e6, delta=1)

    def test_trim_from_held_steps(self):
        # 206 MHz/V over vp_lo to vp_hi is 164.8 MHz, 21 counts, so Kp 38 and Ki 19
        pairs = tuning.trim_levels(self.levels)
        frequencies = [4.0e9 + 206e6 * (vp - 0.9) for _, vp in pairs]
        codes = tuning.trim_from("dual", 6, pairs, frequencies)
        self.assertEqual((codes["dn"], codes["kp"], codes["ki"]), (21, 38, 19))
        self.assertAlmostEqual(codes["kvp"], 206e6, delta=1)
        self.assertEqual(codes["levels"], [0.5, 0.9, 1.3])

    def test_table_merges_steps_in_order(self):
        # the trim's three steps and the four table steps give one rising table;
        # the codes and the fitted gain stay the trim's
        pairs = tuning.trim_levels(self.levels)
        codes = tuning.trim_from("dual", 6, pairs, [4.0e9 + 206e6 * (vp - 0.9) for _, vp in pairs])
        extra = tuning.table_levels(self.levels)
        bent = [4.0e9 + 300e6 * (vp - 0.9) for _, vp in extra]
        table = tuning.with_table(codes, extra, bent)
        self.assertEqual([round(v, 3) for v in table["levels"]], [0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3])
        self.assertAlmostEqual(table["curve"][2], 4.0e9 - 30e6, delta=1)
        self.assertAlmostEqual(table["curve"][0], 4.0e9 - 82.4e6, delta=1)
        self.assertEqual((table["kp"], table["kvp"]), (codes["kp"], codes["kvp"]))
        self.assertEqual(codes["levels"], [0.5, 0.9, 1.3])

    def test_trim_out_of_range_fails(self):
        pairs = tuning.trim_levels(self.levels)
        with self.assertRaises(Exception):
            tuning.trim_from("dual", 6, pairs, [4.0e9 + 30e6 * (vp - 0.9) for _, vp in pairs])

    def test_lock_beyond_the_levels_fails(self):
        points = [0.7, 0.8, 0.9]
        with self.assertRaises(ValueError):
            tuning.lock_fit(points, [3.90e9 + 200e6 * (v - 0.7) for v in points])


# ----------------------------------------------------------------------------
# Pump charge beyond the tables
# ----------------------------------------------------------------------------
class Leaks(unittest.TestCase):
    # every bit at 6.25 uA (prop) or 1.25 uA (int) times its weight, flat in voltage
    pumps = {"v": [0.3, 1.5],
             "prop_up": [[6.25e-6 * 2 ** b] * 2 for b in range(6)],
             "prop_dn": [[6.25e-6 * 2 ** b] * 2 for b in range(6)],
             "int_up": [[1.25e-6 * 2 ** b] * 2 for b in range(5)],
             "int_dn": [[1.3e-6 * 2 ** b] * 2 for b in range(5)]}
    codes = {"kp": 32, "ki": 16}

    def settled(self, offset):
        return {"offset": offset, "mean": {"vtune_p": 0.879, "vtune_i": 0.8, "vcm": 0.9}}

    def test_code_current(self):
        self.assertAlmostEqual(loop.table_current(self.pumps["v"], self.pumps["prop_up"], 38, 0.9), 237.5e-6,
                               delta=1e-12)
        with self.assertRaises(ValueError):
            loop.table_current(self.pumps["v"], self.pumps["prop_up"], 64, 0.9)

    def test_feedback_early(self):
        # 21 mV over 10.5 kohm is 2 uA from vcm; the longer dn pulse sinks 0.2 uA of it
        leaks = loop.pump_leaks(self.pumps, self.codes, self.settled(-8e-12), 10.5e3, 200e-12)
        self.assertAlmostEqual(leaks["prop"], -2e-6 + 200e-6 * 8e-12 / 8e-9, delta=1e-12)
        net_int = (20e-6 * 200e-12 - 20.8e-6 * 208e-12) / 8e-9
        self.assertAlmostEqual(leaks["int"], -net_int, delta=1e-13)

    def test_feedback_late(self):
        leaks = loop.pump_leaks(self.pumps, self.codes, self.settled(8e-12), 10.5e3, 200e-12)
        self.assertAlmostEqual(leaks["prop"], -2e-6 - 200e-6 * 8e-12 / 8e-9, delta=1e-12)
        net_int = (20e-6 * 208e-12 - 20.8e-6 * 200e-12) / 8e-9
        self.assertAlmostEqual(leaks["int"], -net_int, delta=1e-13)

    def test_missing_state_fails(self):
        with self.assertRaises(KeyError):
            loop.pump_leaks(self.pumps, self.codes, {"offset": 0.0}, 10.5e3, 200e-12)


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
        self.assertAlmostEqual(tuning.interpolate([0.4, 0.5, 0.6], [1.0, 3.0, 4.0], 0.45), 2.0, places=9)

    def test_interpolate_outside_fails(self):
        with self.assertRaises(ValueError):
            tuning.interpolate([0.4, 0.5], [1.0, 3.0], 0.6)

    def test_lock_on_rising_and_falling_curves(self):
        points = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
        rising = [3.90e9, 3.94e9, 3.98e9, 4.02e9, 4.06e9, 4.10e9]
        self.assertAlmostEqual(tuning.table_lock(points, rising), 0.9, places=9)
        self.assertAlmostEqual(tuning.table_lock(points, list(reversed(rising))), 0.9, places=9)

    def test_lock_nearest_the_middle(self):
        points = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
        folded = [3.99e9, 4.01e9, 4.02e9, 4.03e9, 4.01e9, 3.99e9]
        self.assertAlmostEqual(tuning.table_lock(points, folded), 0.5, places=9)

    def test_lock_out_of_reach_fails(self):
        with self.assertRaises(ValueError):
            tuning.table_lock([0.4, 1.4], [3.8e9, 3.9e9])


class LazyTables(unittest.TestCase):
    """reset_with_tables against a stand-in model that needs bands 8, 4 and 3 in turn."""

    NEEDS = (8, 4, 3)

    def run_search(self, tables, needs=NEEDS):
        written, ramped = [], []

        def write(current):
            written.append(sorted(current))
            return "params"

        def reset(_):
            missing = [band for band in needs if band not in tables]
            return {"missing_band": float(missing[0])} if missing else {"lock_time_us": 9.5}

        def ramp(band):
            ramped.append(band)
            return [float(band)]

        return loop.reset_with_tables(tables, write, reset, ramp), written, ramped

    def test_ramps_each_band_asked_for_once_in_order(self):
        tables = {2: [2.0]}
        values, written, ramped = self.run_search(tables)
        self.assertEqual(values, {"lock_time_us": 9.5})
        self.assertEqual(ramped, [8, 4, 3])
        self.assertEqual(written, [[2], [2, 8], [2, 4, 8], [2, 3, 4, 8]])
        self.assertEqual(sorted(tables), [2, 3, 4, 8])

    def test_no_ramp_when_every_band_is_given(self):
        values, written, ramped = self.run_search({8: [8.0], 4: [4.0], 3: [3.0]})
        self.assertEqual((ramped, len(written)), ([], 1))

    def test_band_asked_for_again_fails(self):
        with self.assertRaises(loop.ngspice.Failure):
            loop.reset_with_tables({8: [8.0]}, lambda _: "p", lambda _: {"missing_band": 8.0}, lambda b: [0.0])

    def test_band_outside_the_bank_fails(self):
        for band in (16.0, -1.0, 2.5):
            with self.assertRaises(loop.ngspice.Failure):
                loop.reset_with_tables({}, lambda _: "p", lambda _, b=band: {"missing_band": b}, lambda b: [0.0])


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



# ----------------------------------------------------------------------------
# Settled start
# ----------------------------------------------------------------------------
class SettledStart(unittest.TestCase):
    point = {"vtune_i": 0.86, "kvi": 230e6, "qvi": 0.0}
    codes = {"kp": 64, "kvp": 175e6, "qvp": 0.0}
    # -8 fC a cycle at the offset at Kp 32: -16 fC at Kp 64, -2 uA, 10 mV under vcm through 5 kohm
    detector = {"gain_prop_a": 2e-4, "offset_s": 1e-12, "offset_prop_s": 41e-12}

    def test_known_answer(self):
        start = loop.settled_start(self.point, self.codes, self.detector, 5e3, 0.9)
        self.assertAlmostEqual(start["vtune_p"], 0.89, delta=1e-9)
        self.assertAlmostEqual(start["vtune_i"], 0.86 + 0.01 * 175 / 230, delta=1e-9)

    def test_charge_of_the_other_sign(self):
        detector = self.detector | {"offset_s": 81e-12}
        start = loop.settled_start(self.point, self.codes, detector, 5e3, 0.9)
        self.assertAlmostEqual(start["vtune_p"], 0.91, delta=1e-9)
        self.assertLess(start["vtune_i"], 0.86)

    def test_curvature_taken(self):
        point = self.point | {"qvi": -2e9}
        start = loop.settled_start(point, self.codes, self.detector, 5e3, 0.9)
        shift = start["vtune_i"] - 0.86
        self.assertAlmostEqual(230e6 * shift - 2e9 * shift ** 2, 175e6 * 0.01, delta=1)

    def test_garbled_input_fails(self):
        with self.assertRaises(Failure):
            loop.settled_start(self.point, self.codes, self.detector | {"offset_s": math.nan}, 5e3, 0.9)
        with self.assertRaises(Failure):
            loop.settled_start(self.point, self.codes, self.detector, 0.0, 0.9)
        with self.assertRaises(Failure):
            loop.settled_start(self.point | {"kvi": 0.0}, self.codes, self.detector, 5e3, 0.9)

if __name__ == "__main__":
    unittest.main()
