# ----------------------------------------------------------------------------
# test_vco.py          Known answers for the oscillator bench figures
# ----------------------------------------------------------------------------
import math
import tempfile
import unittest
from pathlib import Path

import vco
from ngspice import Failure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "vco"
F0 = 4.0e9


def integrals(amplitudes, cycles=8, points=4000):
    """Sine and cosine integrals of v = sum(a_k cos(k w t + phi_k)) over whole cycles, as the probe deck takes them."""
    w = 2 * math.pi * F0
    dt = cycles / F0 / points
    out = {}
    for name, k in (("h1", 1), ("h2", 2)):
        s = c = 0.0
        for n in range(points):
            t = (n + 0.5) * dt
            v = sum(a * math.cos(h * w * t + phi) for h, (a, phi) in amplitudes.items())
            s += v * math.sin(k * w * t) * dt
            c += v * math.cos(k * w * t) * dt
        out[f"{name}_sin"], out[f"{name}_cos"] = s, c
    return out


def windows(levels, slope=150e6, start=3.8e9, bias=0.9):
    """Measured values of one ramp: window k at equivalent voltage levels[k], frequency linear in it."""
    values = {}
    for k, v in enumerate(levels):
        f = start + slope * (v - 0.4)
        values[f"ta{k}"] = 20e-9 + k * 1.6e-9
        values[f"tb{k}"] = values[f"ta{k}"] + vco.CYCLES / f
        values[f"bias{k}"] = bias
        values[f"var{k}"] = bias - v
        values |= {f"d_sin{k}": 1.0, f"d_cos{k}": 0.0, f"g_sin{k}": 0.0, f"g_cos{k}": 2.0 + v}
    return values


# ----------------------------------------------------------------------------
# Tuning curve from a ramp
# ----------------------------------------------------------------------------
class RampCurve(unittest.TestCase):
    levels = [0.25, 0.33, 0.45, 0.56, 0.7, 0.81, 0.93, 1.02, 1.18, 1.29, 1.41, 1.5]

    def test_known_line(self):
        points = vco.window_points(windows(self.levels), len(self.levels))
        frequency, gain = vco.curve(points, [0.4, 0.9, 1.4])
        for got, want in zip(frequency, [3.8e9, 3.875e9, 3.95e9]):
            self.assertAlmostEqual(got / want, 1.0, places=9)
        for got, want in zip(gain, [2.4, 2.9, 3.4]):
            self.assertAlmostEqual(got, want, places=9)

    def test_bias_drift_cancels(self):
        # the varactor bias node moves during a ramp, and only the voltage across the varactor counts
        points = vco.window_points(windows(self.levels, bias=0.95), len(self.levels))
        frequency, _ = vco.curve(points, [0.4, 1.4])
        self.assertAlmostEqual(frequency[0] / 3.8e9, 1.0, places=9)
        self.assertAlmostEqual(frequency[1] / 3.95e9, 1.0, places=9)

    def test_level_outside_the_ramp_fails(self):
        points = vco.window_points(windows(self.levels), len(self.levels))
        with self.assertRaises(Failure):
            vco.curve(points, [1.6])

    def test_swapped_crossings_fail(self):
        values = windows(self.levels)
        values["ta3"], values["tb3"] = values["tb3"], values["ta3"]
        with self.assertRaises(Failure):
            vco.window_points(values, len(self.levels))

    def test_missing_window_fails(self):
        values = windows(self.levels)
        del values["var5"]
        with self.assertRaises(KeyError):
            vco.window_points(values, len(self.levels))

    def test_repeated_voltage_fails(self):
        with self.assertRaises(Failure):
            vco.interpolate([(0.4, 1.0), (0.4, 2.0), (0.6, 3.0)], 0.5)


# ----------------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------------
class GateGain(unittest.TestCase):
    def test_known_ratio(self):
        # drain amplitude 1 with phase 0, gate amplitude 2.5 with phase 60 degrees
        values = {"d_sin": 1.0, "d_cos": 0.0, "g_sin": 1.25, "g_cos": 2.165063509}
        self.assertAlmostEqual(vco.gate_gain(values, "case"), 2.5, places=6)

    def test_no_drain_swing_fails(self):
        with self.assertRaises(Failure):
            vco.gate_gain({"d_sin": 0.0, "d_cos": 0.0, "g_sin": 1.0, "g_cos": 0.0}, "case")


class SecondHarmonic(unittest.TestCase):
    def test_known_ratio_any_phase(self):
        for phase in (0.0, 1.0, math.pi):
            values = integrals({1: (0.8, 0.3), 2: (0.2, phase)})
            self.assertAlmostEqual(vco.second_harmonic(values, "case"), 0.25, places=4)

    def test_third_harmonic_ignored(self):
        values = integrals({1: (1.0, 0.0), 3: (0.3, 0.0)})
        self.assertLess(vco.second_harmonic(values, "case"), 1e-4)

    def test_no_fundamental_fails(self):
        with self.assertRaises(Failure):
            vco.second_harmonic({"h1_sin": 0.0, "h1_cos": 0.0, "h2_sin": 0.1, "h2_cos": 0.0}, "case")


class ClipFraction(unittest.TestCase):
    def test_known_share(self):
        self.assertAlmostEqual(vco.clip_fraction(0.6e-9, 10e-9, 12e-9, "case"), 0.3, places=12)

    def test_swapped_span_fails(self):
        with self.assertRaises(Failure):
            vco.clip_fraction(0.6e-9, 12e-9, 10e-9, "case")

    def test_share_above_one_fails(self):
        with self.assertRaises(Failure):
            vco.clip_fraction(2.5e-9, 10e-9, 12e-9, "case")


class EvenPeak(unittest.TestCase):
    def write(self, rows):
        path = Path(tempfile.mkdtemp()) / "even.txt"
        path.write_text("\n".join(rows) + "\n")
        return path

    def test_peak_inside_window(self):
        rows = [f"{f:.6e} {z:.6e}" for f, z in ((5e9, 10), (7.6e9, 300), (8.0e9, 250), (12.5e9, 900))]
        self.assertEqual(vco.even_peak(self.write(rows), F0), 7.6e9)

    def test_peak_below_window_ignored(self):
        rows = [f"{f:.6e} {z:.6e}" for f, z in ((3e9, 900), (6e9, 100), (9e9, 200), (10e9, 150))]
        self.assertEqual(vco.even_peak(self.write(rows), F0), 9e9)

    def test_falling_edge_is_not_a_peak(self):
        # the tail of a resonance below the window is highest at the window's edge
        pairs = ((4e9, 900), (5.8e9, 400), (6.5e9, 150), (7.5e9, 100), (8e9, 120), (8.5e9, 90), (12.5e9, 10))
        rows = [f"{f:.6e} {z:.6e}" for f, z in pairs]
        self.assertEqual(vco.even_peak(self.write(rows), F0), 8e9)

    def test_highest_of_two_peaks(self):
        pairs = ((6e9, 10), (7e9, 80), (7.5e9, 20), (9e9, 60), (10e9, 20))
        self.assertEqual(vco.even_peak(self.write([f"{f:.6e} {z:.6e}" for f, z in pairs]), F0), 7e9)
        pairs = ((6e9, 10), (7e9, 60), (7.5e9, 20), (9e9, 80), (10e9, 20))
        self.assertEqual(vco.even_peak(self.write([f"{f:.6e} {z:.6e}" for f, z in pairs]), F0), 9e9)

    def test_no_peak_in_window_fails(self):
        rows = [f"{f:.6e} {z:.6e}" for f, z in ((4e9, 900), (6e9, 300), (9e9, 100), (12e9, 50))]
        with self.assertRaises(Failure):
            vco.even_peak(self.write(rows), F0)

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            vco.even_peak(self.write(["8.0e9 abc"]), F0)

    def test_empty_window_fails(self):
        with self.assertRaises(Failure):
            vco.even_peak(self.write(["1.0e9 5.0"]), F0)


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------
class StressPairs(unittest.TestCase):
    ports = {"a": "d1", "b": "d2", "g": "gnet", "vdd": "vdd", "vss": "vss"}

    def test_classes_and_nets(self):
        pairs = vco.device_pairs((CASES / "stress_cell.sp").read_text(), "xs", self.ports)
        self.assertEqual(pairs["thick"], [("gnet", "d1"), ("gnet", "0"), ("d1", "0")])
        self.assertEqual(len(pairs["thin"]), 7)
        self.assertIn(("gnet", "xs.x"), pairs["thin"])
        self.assertIn(("xs.x", "xs.y"), pairs["thin"])
        self.assertIn(("xs.x", "xs.w"), pairs["thin"])

    def test_unrated_device_fails(self):
        text = "XQ a g vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5\n"
        with self.assertRaises(Failure):
            vco.device_pairs(text, "xs", self.ports)

    def test_peak_takes_magnitude(self):
        values = {"lvhi0": 1.2, "lvlo0": -0.4, "lvhi1": 0.3, "lvlo1": -1.7}
        self.assertEqual(vco.peak(values, "lv", 2), 1.7)

    def test_rating_worst_in_either_order(self):
        self.assertAlmostEqual(vco.rating_ratio([1.62, 1.98], 1.8), 1.1, places=12)
        self.assertAlmostEqual(vco.rating_ratio([1.98, 1.62], 1.8), 1.1, places=12)

    def test_zero_rating_fails(self):
        with self.assertRaises(Failure):
            vco.rating_ratio([1.0], 0.0)

    def test_deck_pairs_cover_both_classes(self):
        pairs = vco.stress_pairs()
        self.assertIn(("xv.g1", "d1"), pairs["thick"])
        self.assertTrue(any(a.startswith("xv.xcore.vi") for a, _ in pairs["thin"]))


# ----------------------------------------------------------------------------
# Figures over bands and modes
# ----------------------------------------------------------------------------
def sweeps(low=None, gains=None):
    """Sixteen bands 60 MHz apart at 0.4 V, each tuning 150 MHz over the grid."""
    low = low or [4.4e9 - 60e6 * band for band in range(16)]
    out = {}
    for band, f in enumerate(low):
        curve = [f + 15e6 * k for k in range(len(vco.GRID))]
        gain = [2.2] * len(vco.GRID)
        if gains and band in gains:
            gain[0], gain[-1] = gains[band]
        out[band] = {"f": curve, "gain": gain, "thick": 3.0, "thin": 1.5}
    return out


PROBE = {"gain": 2.3, "drain": (0.05, 2.4), "gate": (-1.2, 3.6), "clip": 0.4, "h2": 0.3, "itank": 8e-3}


class ModeFigures(unittest.TestCase):
    def figures(self, bands, evens=None):
        return vco.mode_figures("dual", bands, PROBE, 7, 300e6, 290e6, evens or {b: 1.0 for b in range(16)})

    def test_range_and_overlap(self):
        low = [4.4e9 - 60e6 * band for band in range(16)]
        low[9] = low[8] - 140e6          # band 9 starts 140 MHz below band 8, so the pair overlaps 10 MHz
        for band in range(10, 16):
            low[band] = low[9] - 60e6 * (band - 9)
        figures = self.figures(sweeps(low))
        self.assertAlmostEqual(figures["dual_overlap_mhz"], 10.0, places=6)
        self.assertAlmostEqual(figures["dual_fmax_ghz"], 4.55, places=9)
        self.assertAlmostEqual(figures["dual_fmin_ghz"], low[15] / 1e9, places=9)
        self.assertAlmostEqual(figures["dual_kvi_mhz_v"], 150.0, places=6)

    def test_gate_gain_worst_over_bands_and_ends(self):
        one = self.figures(sweeps(gains={3: (1.8, 2.5), 11: (2.6, 1.9)}))
        two = self.figures(sweeps(gains={3: (2.5, 1.9), 11: (1.8, 2.6)}))
        self.assertAlmostEqual(one["dual_gate_gain_min"], 1.8, places=12)
        self.assertAlmostEqual(two["dual_gate_gain_min"], 1.8, places=12)

    def test_even_range_in_either_order(self):
        one = {b: 1.0 for b in range(16)} | {4: 0.8, 9: 1.15}
        two = {b: 1.0 for b in range(16)} | {4: 1.15, 9: 0.8}
        for evens in (one, two):
            figures = self.figures(sweeps(), evens)
            self.assertEqual(figures["dual_even_over_2f0_min"], 0.8)
            self.assertEqual(figures["dual_even_over_2f0_max"], 1.15)
            self.assertEqual(figures["dual_even_over_2f0"], 1.0)

    def test_proportional_error_sign(self):
        figures = vco.mode_figures("dual", sweeps(), PROBE, 7, 315e6, 300e6, {7: 1.0})
        self.assertAlmostEqual(figures["dual_kvp_chord_error_pct"], 5.0, places=6)
        figures = vco.mode_figures("dual", sweeps(), PROBE, 7, 285e6, 300e6, {7: 1.0})
        self.assertAlmostEqual(figures["dual_kvp_chord_error_pct"], -5.0, places=6)
        self.assertNotIn("dual_even_over_2f0_min", figures)

    def test_nearest_band(self):
        self.assertEqual(vco.nearest_band({0: 4.3e9, 1: 4.05e9, 2: 3.98e9}), 2)
        self.assertEqual(vco.nearest_band({0: 3.96e9, 1: 4.05e9}), 0)


class CombinedFigures(unittest.TestCase):
    def base(self, dual_h2, fallback_h2):
        return {"dual_h2_over_h1": dual_h2, "fallback_h2_over_h1": fallback_h2,
                "dual_peak_thick_v": 4.4, "fallback_peak_thick_v": 3.3,
                "dual_peak_thin_v": 1.5, "fallback_peak_thin_v": 1.9}

    def test_known_ratios(self):
        figures = vco.combined_figures(self.base(0.3, 0.1), 1.89)
        self.assertAlmostEqual(figures["h2_dual_over_fallback"], 3.0, places=12)
        self.assertAlmostEqual(figures["peak_thick_over_rating"], 0.8, places=12)
        self.assertAlmostEqual(figures["peak_thin_over_rating"], 1.9 / 1.89, places=12)

    def test_ratio_not_inverted(self):
        self.assertAlmostEqual(vco.combined_figures(self.base(0.1, 0.3), 1.8)["h2_dual_over_fallback"], 1 / 3, places=12)

    def test_no_fallback_harmonic_fails(self):
        with self.assertRaises(Failure):
            vco.combined_figures(self.base(0.3, 0.0), 1.8)


class NodeSets(unittest.TestCase):
    class Corner:
        vdd = 1.8

    def guesses(self, band, mode, bank="xv.xbank"):
        words = vco.nodesets(self.Corner(), band, mode, bank)[0].split()[1:]
        return {word.split("=")[0]: float(word.split("=")[1]) for word in words}

    def test_bank_nodes_follow_the_bits(self):
        guesses = self.guesses(5, "dual")
        self.assertEqual(guesses["v(xv.xbank.da0)"], 0.0)
        self.assertEqual(guesses["v(xv.xbank.gb2)"], 0.0)
        self.assertEqual(guesses["v(xv.xbank.da1)"], 1.8)
        self.assertEqual(guesses["v(xv.xbank.nb3)"], 1.8)
        self.assertEqual(guesses["v(xv.xbank.cpm)"], 1.8)
        self.assertEqual(self.guesses(5, "fallback")["v(xv.xbank.cpm)"], 0.0)

    def test_varactor_gates_at_their_taps(self):
        guesses = self.guesses(0, "dual", "xpll.xvco.xbank")
        self.assertAlmostEqual(guesses["v(xpll.xvco.xcore.vi2)"], 1.08, places=4)
        self.assertAlmostEqual(guesses["v(xpll.xvco.xcore.vp01)"], 0.756, places=4)
        self.assertAlmostEqual(guesses["v(xpll.xvco.xcore.vp21)"], 1.404, places=4)
        self.assertAlmostEqual(guesses["v(xpll.xvco.xcore.wi)"], 0.9, places=4)


class StartLines(unittest.TestCase):
    class Corner:
        name = "tt_known"

    def setUp(self):
        vco.GATE_BIAS[self.Corner.name] = 1.0392

    def tearDown(self):
        vco.GATE_BIAS.pop(self.Corner.name, None)

    def test_symmetric_about_the_operating_bias(self):
        line = vco.start_lines("xpll.xvco", self.Corner())[0]
        values = [float(word.split("=")[1]) for word in line.split()[1:]]
        self.assertIn("v(xpll.xvco.g1)", line)
        self.assertAlmostEqual(sum(values) / 2, 1.0392, places=4)
        self.assertAlmostEqual(values[0] - values[1], 2 * vco.KICK_V, places=4)

    def test_bias_inside_the_supply(self):
        self.assertEqual(vco.operating_bias(1.15, 1.8), 1.15)

    def test_unstarted_or_railed_bias_fails(self):
        for value in (0.0, 0.2, 1.8, 1.95):
            with self.assertRaises(Failure):
                vco.operating_bias(value, 1.8)


class WindowSwing(unittest.TestCase):
    def test_known_amplitude(self):
        # v = 1.5 sin(w t) over 5 cycles: its sine integral is 1.5 * span / 2
        span = vco.CYCLES / F0
        self.assertAlmostEqual(vco.window_swing(1.5 * span / 2, 0.0, span), 1.5, places=9)
        self.assertAlmostEqual(vco.window_swing(0.0, -1.5 * span / 2, span), 1.5, places=9)

    def test_dead_oscillation_fails(self):
        levels = RampCurve.levels
        values = windows(levels)
        span = values["tb4"] - values["ta4"]
        values["d_sin4"], values["d_cos4"] = 1e-4 * span / 2, 0.0
        with self.assertRaises(Failure):
            vco.window_points(values, len(levels))


if __name__ == "__main__":
    unittest.main()
