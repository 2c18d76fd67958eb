# ----------------------------------------------------------------------------
# test_spur.py         Known answers for the spur bench
# ----------------------------------------------------------------------------
import math
import unittest

import blocks
import spur
from ngspice import Failure

LEVELS = {"vcm": 0.9, "v_mid": 0.9, "vp_lo": 0.5, "vp_hi": 1.3}


def oscillator(kvi=120e6, kvp=200e6, lock=0.83, bend=60e6):
    """Frequency of a made-up band: 4 GHz at (lock, vcm), bent on vtune_p."""
    def frequency(vi, vp):
        x = vp - LEVELS["vcm"]
        return 4.0e9 + kvi * (vi - lock) + kvp * x + bend * x * x
    return frequency


def staircase(estimate, **shape):
    frequency = oscillator(**shape)
    return [frequency(vi, vp) for vi, vp in spur.staircase_levels(estimate, LEVELS)]


# ----------------------------------------------------------------------------
# Gain about lock
# ----------------------------------------------------------------------------
class LockGain(unittest.TestCase):
    def test_slope_at_vcm_despite_the_bend(self):
        pairs = spur.gain_levels(0.83, LEVELS)
        frequency = oscillator()
        self.assertAlmostEqual(spur.lock_gain(pairs, [frequency(*p) for p in pairs]) / 200e6, 1.0, places=9)

    def test_twice_the_gain_reads_twice(self):
        pairs = spur.gain_levels(0.83, LEVELS)
        frequency = oscillator(kvp=400e6)
        self.assertAlmostEqual(spur.lock_gain(pairs, [frequency(*p) for p in pairs]) / 400e6, 1.0, places=9)

    def test_levels_about_the_lock_point(self):
        self.assertEqual([(vi, round(vp, 6)) for vi, vp in spur.gain_levels(0.83, LEVELS)],
                         [(0.83, 0.8), (0.83, 0.9), (0.83, 1.0)])

    def test_falling_or_garbled_curve_fails(self):
        pairs = spur.gain_levels(0.83, LEVELS)
        with self.assertRaises(Failure):
            spur.lock_gain(pairs, [4.02e9, 4.0e9, 3.98e9])
        with self.assertRaises(Failure):
            spur.lock_gain(pairs, [3.98e9, math.nan, 4.02e9])
        with self.assertRaises(Failure):
            spur.lock_gain(pairs[:2], [3.98e9, 4.0e9])
        with self.assertRaises(Failure):
            spur.lock_gain([(0.83, 0.8), (0.9, 0.9), (0.83, 1.0)], [3.98e9, 4.0e9, 4.02e9])


# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------
class Staircase(unittest.TestCase):
    def test_small_steps_of_vtune_p(self):
        pairs = spur.staircase_levels(0.8, {"vcm": 0.855, "v_mid": 0.855, "vp_lo": 0.475, "vp_hi": 1.235})
        steps = [abs(b[1] - a[1]) for a, b in zip(pairs, pairs[1:])]
        self.assertLessEqual(max(steps), 0.3 + 1e-9)
        self.assertEqual((pairs[0], pairs[-1]), ((0.855, 0.475), (0.855, 1.235)))

    def test_known_lock_gain_and_codes(self):
        # trim at v_mid: 200 MHz/V over 0.8 V is 160 MHz, 20 counts, so Kp 40 and Ki 20
        gain = spur.oscillator_gain(0.8, LEVELS, staircase(0.8))
        self.assertAlmostEqual(gain["vtune_i"], 0.83, places=9)
        self.assertAlmostEqual(gain["kvi"] / 120e6, 1.0, places=9)
        self.assertAlmostEqual(gain["kvp"] / 200e6, 1.0, places=9)
        self.assertEqual((gain["dn"], gain["kp"], gain["ki"]), (20, 40, 20))

    def test_twice_the_gain_halves_kp(self):
        gain = spur.oscillator_gain(0.8, LEVELS, staircase(0.8, kvp=400e6))
        self.assertAlmostEqual(gain["kvp"] / 400e6, 1.0, places=9)
        self.assertEqual((gain["dn"], gain["kp"], gain["ki"]), (41, 20, 10))

    def test_missing_or_garbled_frequency_fails(self):
        frequencies = staircase(0.8)
        with self.assertRaises(Failure):
            spur.oscillator_gain(0.8, LEVELS, frequencies[:-1])
        for bad in (math.nan, 0.0, -4e9):
            broken = list(frequencies)
            broken[3] = bad
            with self.assertRaises(Failure):
                spur.oscillator_gain(0.8, LEVELS, broken)

    def test_lock_beyond_the_fit_fails(self):
        with self.assertRaises(Failure):
            spur.oscillator_gain(0.8, LEVELS, staircase(0.8, lock=1.2))


# ----------------------------------------------------------------------------
# Spur from ripple and gain
# ----------------------------------------------------------------------------
class SpurFromGain(unittest.TestCase):
    def test_known_spur(self):
        # beta = 200 MHz/V * 5 mV / 125 MHz = 8e-3, beta/2 at 4 GHz, 6 dB less at 2 GHz
        self.assertAlmostEqual(blocks.spur_dbc(200e6, 5e-3), 20 * math.log10(4e-3 / 2), places=9)

    def test_twice_the_gain_is_6_db_more(self):
        self.assertAlmostEqual(blocks.spur_dbc(400e6, 5e-3) - blocks.spur_dbc(200e6, 5e-3), 20 * math.log10(2),
                               places=9)

    def test_garbled_gain_fails(self):
        for gain in (math.nan, math.inf, 0.0):
            with self.assertRaises(Failure):
                blocks.spur_dbc(gain, 5e-3)
        with self.assertRaises(Failure):
            blocks.spur_dbc(200e6, math.nan)


if __name__ == "__main__":
    unittest.main()
