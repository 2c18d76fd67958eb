# ----------------------------------------------------------------------------
# test_tuning.py       Known answers for the band walk and the gain about lock
# ----------------------------------------------------------------------------
import math
import unittest

import tuning
from ngspice import Failure

LEVELS = {"vcm": 0.9, "v_mid": 0.9, "vp_lo": 0.5, "vp_hi": 1.3}


def law(top, bottom):
    """Made-up bank: 1/f^2 linear in the code from band 0 at top to band 15 at bottom."""
    return {band: (top ** -2 + band * (bottom ** -2 - top ** -2) / 15) ** -0.5 for band in range(16)}


def weighted(top=4.3e9, unit=0.0187, weights=(0.92, 2.2, 4.0, 8.8)):
    """Made-up bank whose binary bits are off their weights, so the steps between codes vary."""
    return {band: top / (1 + unit * sum(w for bit, w in enumerate(weights) if band >> bit & 1)) ** 0.5
            for band in range(16)}


SHAPES = {
    "linear":        law(4.3e9, 3.6e9),
    "steep":         law(4.7e9, 3.3e9),
    "shallow":       law(4.15e9, 3.83e9),
    "bits":          weighted(),
    "top":           law(4.01e9, 3.4e9),
    "below_band_0":  law(3.99e9, 3.4e9),
    "bottom":        law(4.6e9, 4.005e9),
    "above_band_15": law(4.8e9, 4.02e9),
}


class Ramps:
    """A walk's ramp on a made-up table, keeping the order of the bands ramped."""

    def __init__(self, table):
        self.table, self.order = table, []

    def __call__(self, band):
        self.order.append(band)
        return self.table[band]


def oscillator(kvi=120e6, kvp=200e6, lock=0.83, bend=60e6):
    """Frequency of a made-up band: 4 GHz at (lock, vcm), bent on vtune_p."""
    def frequency(vi, vp):
        x = vp - LEVELS["vcm"]
        return 4.0e9 + kvi * (vi - lock) + kvp * x + bend * x * x
    return frequency


# ----------------------------------------------------------------------------
# Band walk
# ----------------------------------------------------------------------------
class Bands(unittest.TestCase):
    def test_closest_band_in_either_order(self):
        self.assertEqual(tuning.closest_band({6: 4.031e9, 7: 3.975e9}), 7)
        self.assertEqual(tuning.closest_band({7: 3.975e9, 6: 4.031e9}), 7)
        self.assertEqual(tuning.closest_band({8: 3.98e9, 9: 4.02e9}), 8)
        self.assertEqual(tuning.closest_band({9: 4.02e9, 8: 3.98e9}), 8)

    def test_garbled_bands_fail(self):
        with self.assertRaises(ValueError):
            tuning.closest_band({})
        with self.assertRaises(ValueError):
            tuning.closest_band({3: math.nan, 4: 4e9})

    def test_target_between_two_bands(self):
        # 4.012 and 3.971 GHz about 4 GHz: band 3 is 12 MHz off, band 4 29 MHz
        table = {3: 4.012e9, 4: 3.971e9}
        self.assertEqual(tuning.band_steps(table), [])
        self.assertEqual(tuning.lock_band(table), 3)
        self.assertEqual(tuning.lock_band({3: 4.029e9, 4: 3.988e9}), 4)
        # equally far: the lower band, as the model bench takes it
        self.assertEqual(tuning.lock_band({3: 4.02e9, 4: 3.98e9}), 3)

    def test_only_the_neighbour_towards_the_target_is_needed(self):
        self.assertEqual(tuning.band_steps({4: 4.009e9}), [5])
        self.assertEqual(tuning.band_steps({4: 3.991e9}), [3])
        self.assertEqual(tuning.band_steps({4: 4.009e9, 5: 3.969e9}), [])
        self.assertEqual(tuning.band_steps({4: 4.031e9, 5: 3.991e9}), [])
        self.assertEqual(tuning.band_steps({4: 4.071e9, 5: 4.031e9}), [6])
        with self.assertRaises(ValueError):
            tuning.lock_band({4: 4.009e9})

    def test_either_neighbour_nearer_in_both_orders(self):
        # the nearer band above the target, then below it
        above = {4: 4.009e9, 5: 3.969e9}
        below = {4: 4.031e9, 5: 3.991e9}
        for table, band in ((above, 4), (below, 5)):
            self.assertEqual(tuning.lock_band(table), band)
            self.assertEqual(tuning.lock_band(dict(reversed(table.items()))), band)

    def test_walk_reaches_the_band_of_a_full_table(self):
        # 1/f^2 linear in the code from 4.30 to 3.60 GHz; all sixteen bands pick band 5
        full = {band: (4.3e9 ** -2 + band * (3.6e9 ** -2 - 4.3e9 ** -2) / 15) ** -0.5 for band in range(16)}
        self.assertEqual(tuning.closest_band(full), 5)
        for start, ramps in ((4, 3), (5, 2), (6, 2), (0, 7), (15, 11)):
            measured = {start: full[start]}
            while steps := tuning.band_steps(measured):
                measured |= {band: full[band] for band in steps}
            self.assertEqual(tuning.lock_band(measured), 5)
            self.assertEqual(len(measured), ramps)

    def test_walk_ends_in_the_band_of_the_full_table_from_every_start(self):
        for name, full in SHAPES.items():
            for start in range(16):
                band, measured = tuning.walk(Ramps(full), start)
                self.assertEqual(band, tuning.closest_band(full), f"{name} from band {start}")
                self.assertEqual(tuning.band_steps(measured), [])

    def test_walk_ramps_the_predicted_band_then_its_neighbour(self):
        # (shape, start, bands ramped in order, band)
        cases = (("linear", 8, [8, 5, 6], 5), ("linear", 0, [0, 7, 5, 6], 5), ("linear", 15, [15, 3, 5, 6], 5),
                 ("shallow", 8, [8, 7, 6], 7), ("steep", 8, [8, 2, 6, 5], 6), ("bits", 8, [8, 7], 8),
                 ("bits", 15, [15, 9, 8, 7], 8))
        for name, start, order, band in cases:
            ramp = Ramps(SHAPES[name])
            self.assertEqual(tuning.walk(ramp, start)[0], band, name)
            self.assertEqual(ramp.order, order, name)

    def test_lock_band_at_either_end_of_the_bank(self):
        cases = (("top", [8, 0, 1], 0), ("below_band_0", [8, 0], 0), ("bottom", [8, 14, 15], 15),
                 ("above_band_15", [8, 15], 15))
        for name, order, band in cases:
            ramp = Ramps(SHAPES[name])
            self.assertEqual(tuning.walk(ramp)[0], band, name)
            self.assertEqual(ramp.order, order, name)

    def test_walk_of_the_loop_bench_bands(self):
        # dual-tank bands 3 to 8 at vdd/2, tt_27C_1v80: 3 ramps against 5 from band 3
        table = {3: 4.1224e9, 4: 4.0769e9, 5: 4.0427e9, 6: 4.0049e9, 7: 3.9727e9, 8: 3.9258e9}
        ramp = Ramps(table)
        self.assertEqual(tuning.walk(ramp), (6, {band: table[band] for band in (6, 7, 8)}))
        self.assertEqual(ramp.order, [8, 6, 7])

    def test_prediction_from_one_band_and_from_two(self):
        one = {8: 4.0e9 / (1 + 2 * tuning.BAND_STEP) ** 0.5}
        self.assertEqual(tuning.predicted_band(one), 6)
        self.assertEqual(tuning.predicted_band({8: 4.0e9 / (1 - 2 * tuning.BAND_STEP) ** 0.5}), 10)
        # a secant of 0.04 a code from bands 8 and 10 puts the target at band 5, not 6
        two = {8: 4.0e9 / 1.12 ** 0.5, 10: 4.0e9 / 1.2 ** 0.5}
        self.assertEqual(tuning.predicted_band(two), 5)
        self.assertEqual(tuning.predicted_band(dict(reversed(two.items()))), 5)
        self.assertEqual(tuning.predicted_band({8: 3.0e9}), 0)
        self.assertEqual(tuning.predicted_band({8: 5.0e9}), 15)

    def test_walk_fails_on_a_garbled_ramp(self):
        with self.assertRaises(ValueError):
            tuning.walk(lambda band: math.nan)
        with self.assertRaises(ValueError):
            tuning.walk(lambda band: -4.0e9)
        with self.assertRaises(ValueError):
            tuning.walk(lambda band: 4.1e9 + band * 1e7)
        with self.assertRaises(ValueError):
            tuning.walk(lambda band: 4.1e9)
        garbled = dict(SHAPES["linear"]) | {5: math.inf}
        with self.assertRaises(ValueError):
            tuning.walk(Ramps(garbled))

    def test_walk_fails_on_a_rising_table(self):
        # band 6 reads above band 5, so the table cannot be trusted
        rising = dict(SHAPES["linear"]) | {6: 4.03e9}
        with self.assertRaises(ValueError):
            tuning.walk(Ramps(rising))
        with self.assertRaises(ValueError):
            tuning.predicted_band({5: 4.02e9, 6: 4.03e9})

    def test_end_band_needs_no_band_beyond(self):
        self.assertEqual(tuning.lock_band({0: 3.99e9}), 0)
        self.assertEqual(tuning.lock_band({15: 4.02e9}), 15)
        self.assertEqual(tuning.band_steps({15: 3.98e9}), [14])

    def test_missing_band_fails(self):
        table = {2: 4.055e9, 3: 4.021e9, 5: 3.930e9}
        self.assertEqual(tuning.band_steps(table), [4])
        with self.assertRaises(ValueError):
            tuning.lock_band(table)

    def test_rising_frequency_fails(self):
        with self.assertRaises(ValueError):
            tuning.lock_band({3: 4.012e9, 4: 4.015e9, 5: 3.95e9})
        with self.assertRaises(ValueError):
            tuning.band_steps({3: 4.012e9, 4: 4.012e9})


# ----------------------------------------------------------------------------
# Gain about lock
# ----------------------------------------------------------------------------
class LockGain(unittest.TestCase):
    def test_slope_at_vcm_despite_the_bend(self):
        pairs = tuning.gain_levels(0.83, LEVELS)
        frequency = oscillator()
        self.assertAlmostEqual(tuning.lock_gain(pairs, [frequency(*p) for p in pairs]) / 200e6, 1.0, places=9)

    def test_twice_the_gain_reads_twice(self):
        pairs = tuning.gain_levels(0.83, LEVELS)
        frequency = oscillator(kvp=400e6)
        self.assertAlmostEqual(tuning.lock_gain(pairs, [frequency(*p) for p in pairs]) / 400e6, 1.0, places=9)

    def test_levels_about_the_lock_point(self):
        self.assertEqual([(vi, round(vp, 6)) for vi, vp in tuning.gain_levels(0.83, LEVELS)],
                         [(0.83, 0.8), (0.83, 0.9), (0.83, 1.0)])

    def test_falling_or_garbled_curve_fails(self):
        pairs = tuning.gain_levels(0.83, LEVELS)
        with self.assertRaises(Failure):
            tuning.lock_gain(pairs, [4.02e9, 4.0e9, 3.98e9])
        with self.assertRaises(Failure):
            tuning.lock_gain(pairs, [3.98e9, math.nan, 4.02e9])
        with self.assertRaises(Failure):
            tuning.lock_gain(pairs[:2], [3.98e9, 4.0e9])
        with self.assertRaises(Failure):
            tuning.lock_gain([(0.83, 0.8), (0.9, 0.9), (0.83, 1.0)], [3.98e9, 4.0e9, 4.02e9])


if __name__ == "__main__":
    unittest.main()
