# ----------------------------------------------------------------------------
# test_tuning.py       Known answers for the band walk and the gain about lock
# ----------------------------------------------------------------------------
import math
import unittest

import tuning
from ngspice import Failure

LEVELS = {"vcm": 0.9, "v_mid": 0.9, "vp_lo": 0.5, "vp_hi": 1.3}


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

    def test_walk_ramps_one_band_at_a_time_from_its_start(self):
        full = {band: (4.3e9 ** -2 + band * (3.6e9 ** -2 - 4.3e9 ** -2) / 15) ** -0.5 for band in range(16)}
        for start, order in ((tuning.START_BAND, [3, 4, 5, 6]), (8, [8, 7, 6, 5])):
            ramped = []

            def ramp(band):
                ramped.append(band)
                return full[band]

            band, measured = tuning.walk(ramp, start)
            self.assertEqual((band, ramped, sorted(measured)), (5, order, sorted(order)))

    def test_walk_fails_on_a_garbled_ramp(self):
        with self.assertRaises(ValueError):
            tuning.walk(lambda band: math.nan)
        with self.assertRaises(ValueError):
            tuning.walk(lambda band: 4.1e9 + band * 1e7)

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
