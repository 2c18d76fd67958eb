# ----------------------------------------------------------------------------
# test_vco.py          Known answers for the oscillator bench figures
# ----------------------------------------------------------------------------
import tempfile
import unittest
from pathlib import Path

import vco
from ngspice import Failure

F0 = 4.0e9


def timing(frequencies, start=50e-9):
    values = {}
    for k, f in enumerate(frequencies):
        values[f"ta{k}"] = start + k * 30e-9
        values[f"tb{k}"] = values[f"ta{k}"] + vco.CYCLES / f
    return values


def band_table(low, slope=150e6, probes=None):
    """Sixteen bands, f at 0.4, 0.9 and 1.4 V from the 0.4 V values given."""
    bands = {}
    for band, f in enumerate(low):
        bands[band] = {"f": [f, f + 0.5 * slope, f + slope], "gain": 1.1, "even_ratio": 1.0,
                       "drain_pp": 1.5, "gate_pp": 1.7, "itank": 8e-3, "thick": 2.0, "thin": 1.5}
        bands[band].update((probes or {}).get(band, {}))
    return bands


class Frequencies(unittest.TestCase):
    def test_known_periods(self):
        found = vco.frequencies(timing([3.9e9, 4.0e9, 4.1e9]), 3, "case")
        for got, want in zip(found, [3.9e9, 4.0e9, 4.1e9]):
            self.assertAlmostEqual(got / want, 1.0, places=9)

    def test_swapped_crossings_fail(self):
        values = timing([4.0e9])
        values["ta0"], values["tb0"] = values["tb0"], values["ta0"]
        with self.assertRaises(Failure):
            vco.frequencies(values, 1, "case")

    def test_missing_crossing_fails(self):
        values = timing([4.0e9, 4.1e9])
        del values["tb1"]
        with self.assertRaises(KeyError):
            vco.frequencies(values, 2, "case")


class GateGain(unittest.TestCase):
    def test_known_ratio(self):
        # drain amplitude 1 with phase 0, gate amplitude 2.5 with phase 60 degrees
        values = {"d_sin": 1.0, "d_cos": 0.0, "g_sin": 1.25, "g_cos": 2.165063509}
        self.assertAlmostEqual(vco.gate_gain(values, "case"), 2.5, places=6)

    def test_no_drain_swing_fails(self):
        with self.assertRaises(Failure):
            vco.gate_gain({"d_sin": 0.0, "d_cos": 0.0, "g_sin": 1.0, "g_cos": 0.0}, "case")


class EvenPeak(unittest.TestCase):
    def write(self, rows):
        folder = Path(tempfile.mkdtemp())
        path = folder / "even.txt"
        path.write_text("\n".join(rows) + "\n")
        return path

    def test_peak_inside_window(self):
        rows = [f"{f:.6e} {z:.6e}" for f, z in ((5e9, 10), (7.6e9, 300), (8.0e9, 250), (12.5e9, 900))]
        self.assertEqual(vco.even_peak(self.write(rows), F0), 7.6e9)

    def test_peak_below_window_ignored(self):
        rows = [f"{f:.6e} {z:.6e}" for f, z in ((3e9, 900), (6e9, 100), (9e9, 200))]
        self.assertEqual(vco.even_peak(self.write(rows), F0), 9e9)

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            vco.even_peak(self.write(["8.0e9 abc"]), F0)

    def test_empty_window_fails(self):
        with self.assertRaises(Failure):
            vco.even_peak(self.write(["1.0e9 5.0"]), F0)


class Figures(unittest.TestCase):
    def low(self, tight):
        """Bands 60 MHz apart at 0.4 V, one pair 140 MHz apart so its overlap is 10 MHz."""
        low, f = [], 4.4e9
        for band in range(16):
            low.append(f)
            f -= 140e6 if band == tight else 60e6
        return low

    def test_overlap_and_range(self):
        figures = vco.figures_for("dual", band_table(self.low(3)), 300e6, 290e6)
        self.assertAlmostEqual(figures["dual_overlap_mhz"], 10.0, places=6)
        self.assertAlmostEqual(figures["dual_fmax_ghz"], 4.55, places=9)
        self.assertAlmostEqual(figures["dual_fmin_ghz"], self.low(3)[15] / 1e9, places=9)

    def test_overlap_worst_in_either_order(self):
        early = vco.figures_for("dual", band_table(self.low(2)), 300e6, 290e6)
        late = vco.figures_for("dual", band_table(self.low(12)), 300e6, 290e6)
        self.assertAlmostEqual(early["dual_overlap_mhz"], 10.0, places=6)
        self.assertAlmostEqual(late["dual_overlap_mhz"], 10.0, places=6)

    def test_proportional_error_sign(self):
        figures = vco.figures_for("dual", band_table(self.low(3)), 315e6, 300e6)
        self.assertAlmostEqual(figures["dual_kvp_chord_error_pct"], 5.0, places=6)
        figures = vco.figures_for("dual", band_table(self.low(3)), 285e6, 300e6)
        self.assertAlmostEqual(figures["dual_kvp_chord_error_pct"], -5.0, places=6)

    def test_even_worst_in_either_order(self):
        one = band_table(self.low(3), probes={4: {"even_ratio": 0.8}, 9: {"even_ratio": 1.15}})
        two = band_table(self.low(3), probes={4: {"even_ratio": 1.15}, 9: {"even_ratio": 0.8}})
        self.assertEqual(vco.figures_for("dual", one, 1, 1)["dual_even_over_2f0_worst"], 0.8)
        self.assertEqual(vco.figures_for("dual", two, 1, 1)["dual_even_over_2f0_worst"], 0.8)

    def test_peaks_take_the_largest(self):
        bands = band_table(self.low(3), probes={2: {"thin": 1.7}, 11: {"thick": 3.1}})
        figures = vco.figures_for("dual", bands, 1, 1)
        self.assertEqual(figures["dual_peak_thin_v"], 1.7)
        self.assertEqual(figures["dual_peak_thick_v"], 3.1)

    def test_band_nearest_target(self):
        figures = vco.figures_for("dual", band_table(self.low(3)), 1, 1)
        mid = [f + 75e6 for f in self.low(3)]
        want = min(range(16), key=lambda band: abs(mid[band] - 4.0e9))
        self.assertEqual(figures["dual_band_4ghz"], want)


if __name__ == "__main__":
    unittest.main()
