# ----------------------------------------------------------------------------
# test_vco.py          Known answers for the oscillator bench figures
# ----------------------------------------------------------------------------
import math
import tempfile
import unittest
from pathlib import Path

import vco
from ngspice import Failure, simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "vco"
F0 = 4.0e9


def integrals(amplitudes, cycles=8, points=4000):
    """Sine and cosine integrals of v = sum(a_k cos(k w t + phi_k)) over whole cycles, as the probe deck takes them."""
    w = 2 * math.pi * F0
    dt = cycles / F0 / points
    out = {}
    for name, k in (("d1", 1), ("h2", 2)):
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
            vco.second_harmonic({"d1_sin": 0.0, "d1_cos": 0.0, "h2_sin": 0.1, "h2_cos": 0.0}, "case")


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


PROBE = {"f": 4.01e9, "swing": 1.3, "settle": 0.001, "gain": 2.3, "g2_lead": 12.0, "g1_lead": 11.0,
         "drain": (0.05, 2.4), "gate": (-1.2, 3.6), "clip": 0.4, "low": 0.45, "h2": 0.3, "itank": 8e-3, "band": 7}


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

    def test_start_swing_of_the_end_bands(self):
        bands = sweeps()
        bands[0]["swing"], bands[15]["swing"] = 1.2, 0.4
        figures = self.figures(bands)
        self.assertEqual(figures["dual_b0_swing_min_v"], 1.2)
        self.assertEqual(figures["dual_b15_swing_min_v"], 0.4)
        self.assertNotIn("dual_b0_swing_min_v", self.figures(sweeps()))

    def test_trim_error_against_the_chord_ratio(self):
        local = 300e6
        figures = vco.mode_figures("dual", sweeps(), PROBE, 7, vco.CHORD_RATIO * local, local, {7: 1.0})
        self.assertAlmostEqual(figures["dual_kvp_trim_error_pct"], 0.0, places=9)
        figures = vco.mode_figures("dual", sweeps(), PROBE, 7, vco.CHORD_RATIO * local * 1.05, local, {7: 1.0})
        self.assertAlmostEqual(figures["dual_kvp_trim_error_pct"], 5.0, places=6)

    def test_least_span_of_the_bands(self):
        low = [4.4e9 - 60e6 * band for band in range(16)]
        spans = [150e6] * 16
        spans[11] = 95e6
        bands = {b: {"f": [low[b] + spans[b] * k / 10 for k in range(11)], "gain": [2.0] * 11, "thick": 3.0,
                     "thin": 1.5} for b in range(16)}
        figures = vco.mode_figures("dual", bands, PROBE, 7, 300e6, 290e6, {})
        self.assertAlmostEqual(figures["dual_kvi_min_span_mhz"], 95.0, places=6)

    def test_even_mode_of_the_probed_band(self):
        # fallback is probed in the dual-tank band, which need not be its own nearest
        figures = vco.mode_figures("fallback", sweeps(), PROBE | {"band": 5}, 7, 300e6, 290e6, {5: 1.02})
        self.assertEqual(figures["fallback_even_over_2f0"], 1.02)
        self.assertEqual(figures["fallback_band_4ghz"], 7)
        self.assertNotIn("fallback_even_over_2f0", vco.mode_figures("fallback", sweeps(), PROBE, 7, 300e6, 290e6, {}))

    def test_nearest_band(self):
        self.assertEqual(vco.nearest_band({0: 4.3e9, 1: 4.05e9, 2: 3.98e9}), 2)
        self.assertEqual(vco.nearest_band({0: 3.96e9, 1: 4.05e9}), 0)


class CombinedFigures(unittest.TestCase):
    base = {"dual_peak_thick_v": 4.4, "fallback_peak_thick_v": 3.3, "dual_peak_thin_v": 1.5, "fallback_peak_thin_v": 1.9}

    base |= {"dual_kvi_min_span_mhz": 130.0, "fallback_kvi_min_span_mhz": 140.0,
             "dual_kvp_trim_error_pct": -4.0, "fallback_kvp_trim_error_pct": 3.0}

    def test_known_ratios(self):
        figures = vco.combined_figures(self.base, 1.89)
        self.assertAlmostEqual(figures["peak_thick_over_rating"], 0.8, places=12)
        self.assertAlmostEqual(figures["peak_thin_over_rating"], 1.9 / 1.89, places=12)

    def test_least_kvi_and_worst_trim_error_in_either_order(self):
        swapped = self.base | {"dual_kvi_min_span_mhz": 140.0, "fallback_kvi_min_span_mhz": 130.0,
                               "dual_kvp_trim_error_pct": 3.0, "fallback_kvp_trim_error_pct": -4.0}
        for figures in (vco.combined_figures(self.base, 1.8), vco.combined_figures(swapped, 1.8)):
            self.assertAlmostEqual(figures["kvi_min_mhz_v"], 130.0, places=9)
            self.assertAlmostEqual(figures["kvp_trim_error_max_pct"], 4.0, places=9)

    def test_missing_mode_fails(self):
        base = dict(self.base)
        del base["fallback_kvi_min_span_mhz"]
        with self.assertRaises(KeyError):
            vco.combined_figures(base, 1.8)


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


# ----------------------------------------------------------------------------
# Probe window, through the probe's own measures in ngspice
# ----------------------------------------------------------------------------
class Folder:
    def __init__(self, folder):
        self.folder = Path(folder)


W = "2*pi*4e9*time"
NETS = {"d1": "v(d1)", "d2": "v(d2)", "g1": "v(g1)", "g2": "v(g2)", "itank": "i(Vit)"}
VECTORS = {drain: {"vgs": f"v(vgs{k})", "vds": f"v(vds{k})", "vth": f"v(vth{k})", "vdsat": f"v(vdsat{k})"}
           for k, drain in ((1, "d1"), (2, "d2"))}

# A settled 0.6 V sine on each drain, each gate 0.5 V leading its driving
# drain by 30 degrees, the pair in saturation
SETTLED = {
    "d1": f"0.9 + 0.6*cos({W})",
    "d2": f"0.9 - 0.6*cos({W})",
    "g1": f"1.15 - 0.5*cos({W} + pi/6)",
    "g2": f"1.15 + 0.5*cos({W} + pi/6)",
    "vgs1": f"1.15 - 0.5*cos({W} + pi/6)",
    "vgs2": f"1.15 + 0.5*cos({W} + pi/6)",
    "vds1": "v(d1)",
    "vds2": "v(d2)",
    "vth1": "0.84",
    "vth2": "0.84",
    "vdsat1": f"0.05 - 0.01*cos({W})",
    "vdsat2": f"0.05 + 0.01*cos({W})",
}


def probe_values(**changes):
    """Measured values of the probe's timed window over synthetic sources, 4 GHz, window from 1 ns."""
    nodes = SETTLED | changes
    lines = ["* synthetic probe window", *(f"B{node} {node} 0 V = {value}" for node, value in nodes.items()),
             "Iit 0 it DC 8m", "Vit it 0 0",
             ".control", "set num_threads=1", "tran 0.25p 3.6n 0 0.25p",
             *vco.probe_measures(1e-9, NETS, VECTORS), ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        _, values = simulate(Folder(folder), "probe", "\n".join(lines) + "\n", minutes=1)
    return values


class ProbeWindow(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.settled = vco.probe_figures(probe_values(), "settled")

    def test_known_figures(self):
        figures = self.settled
        self.assertAlmostEqual(figures["f"] / F0, 1.0, places=5)
        self.assertAlmostEqual(figures["swing"], 1.2, delta=1e-3)
        self.assertAlmostEqual(figures["settle"], 0.0, delta=1e-4)
        self.assertAlmostEqual(figures["gain"], 0.5 / 0.6, delta=1e-3)
        self.assertAlmostEqual(figures["itank"], 8e-3, places=9)
        self.assertAlmostEqual(figures["drain"][0], 0.3, delta=1e-3)
        self.assertAlmostEqual(figures["gate"][1], 1.65, delta=1e-3)

    def test_phase_keeps_its_sign(self):
        self.assertAlmostEqual(self.settled["g2_lead"], 30.0, delta=0.1)
        self.assertAlmostEqual(self.settled["g1_lead"], 30.0, delta=0.1)
        lagging = vco.probe_figures(probe_values(g1=f"1.15 - 0.5*cos({W} - pi/6)", g2=f"1.15 + 0.5*cos({W} - pi/6)"),
                                    "lagging")
        self.assertAlmostEqual(lagging["g2_lead"], -30.0, delta=0.1)
        self.assertAlmostEqual(lagging["g1_lead"], -30.0, delta=0.1)

    def test_each_gate_against_its_own_drain(self):
        # g1 leads d2 by 60 degrees and g2 leads d1 by 30
        figures = vco.probe_figures(probe_values(g1=f"1.15 - 0.5*cos({W} + pi/3)"), "case")
        self.assertAlmostEqual(figures["g1_lead"], 60.0, delta=0.1)
        self.assertAlmostEqual(figures["g2_lead"], 30.0, delta=0.1)

    def test_second_harmonic(self):
        figures = vco.probe_figures(probe_values(d1=f"0.9 + 0.6*cos({W}) + 0.12*cos(2*{W} + 1)"), "case")
        self.assertAlmostEqual(figures["h2"], 0.2, delta=1e-3)
        self.assertLess(self.settled["h2"], 1e-3)

    def test_decaying_ring_refused(self):
        ring = {"d1": f"0.9 + 0.6*exp(-time/10n)*cos({W})", "d2": f"0.9 - 0.6*exp(-time/10n)*cos({W})"}
        with self.assertRaisesRegex(Failure, "not settled"):
            vco.probe_figures(probe_values(**ring), "ring")

    def test_growing_envelope_refused(self):
        growing = {"d1": f"0.9 + 0.6*(0.5 + 0.2e9*time)*cos({W})", "d2": f"0.9 - 0.6*(0.5 + 0.2e9*time)*cos({W})"}
        with self.assertRaisesRegex(Failure, "not settled"):
            vco.probe_figures(probe_values(**growing), "growing")

    def test_settling_limit_is_two_percent(self):
        # a decay of 1.0% from half to half passes and one of 3.0% fails
        for tau, passes in (("100n", True), ("33n", False)):
            drains = {"d1": f"0.9 + 0.6*exp(-time/{tau})*cos({W})", "d2": f"0.9 - 0.6*exp(-time/{tau})*cos({W})"}
            values = probe_values(**drains)
            if passes:
                self.assertAlmostEqual(vco.probe_figures(values, "slow decay")["settle"], -0.00995, delta=2e-4)
            else:
                with self.assertRaises(Failure):
                    vco.probe_figures(values, "decay")

    def test_swing_floor(self):
        # differential fundamental 0.22 V passes and 0.18 V fails
        small = {"d1": f"0.9 + 0.11*cos({W})", "d2": f"0.9 - 0.11*cos({W})"}
        self.assertAlmostEqual(vco.probe_figures(probe_values(**small), "small")["swing"], 0.22, delta=1e-3)
        smaller = {"d1": f"0.9 + 0.09*cos({W})", "d2": f"0.9 - 0.09*cos({W})"}
        with self.assertRaisesRegex(Failure, "under 0.2 V"):
            vco.probe_figures(probe_values(**smaller), "smaller")

    def test_sine_bottoming_in_saturation_counts_nothing(self):
        # 0.3 V about 0.39 V dips to 0.09 V, below 0.2 V for 0.282 of the cycle, while vdsat stays under 0.07 V
        low = {"d1": f"0.39 + 0.3*cos({W})", "d2": f"0.39 - 0.3*cos({W})"}
        figures = vco.probe_figures(probe_values(**low), "bottoming")
        self.assertAlmostEqual(figures["low"], math.acos(0.19 / 0.3) / math.pi, delta=2e-3)
        self.assertAlmostEqual(figures["clip"], 0.0, delta=1e-3)

    def test_clipped_drain_in_triode(self):
        # each drain clamps at 0.1 V and lies below 0.2 V for acos(0.7)/pi = 0.2532 of the cycle; the device on
        # d2 leaves triode above about 0.15 V, so that drain clips for about 0.2297, and the lesser share is printed
        clipped = {"d1": f"max(0.1, 0.9 + cos({W}))", "d2": f"max(0.1, 0.9 - cos({W}))",
                   "vgs1": f"1.2 - 0.4*cos({W})", "vgs2": f"1.2 + 0.4*cos({W})"}
        triode = {"vdsat1": f"0.3 - 0.1*cos({W})", "vdsat2": f"0.15 - 0.001*cos({W})"}
        figures = vco.probe_figures(probe_values(**clipped, **triode), "clipped")
        self.assertAlmostEqual(figures["low"], math.acos(0.7) / math.pi, delta=1e-3)
        self.assertAlmostEqual(figures["clip"], math.acos(0.75 / 0.999) / math.pi, delta=1e-3)
        swapped = {"vdsat1": f"0.15 - 0.001*cos({W})", "vdsat2": f"0.3 + 0.1*cos({W})"}
        figures = vco.probe_figures(probe_values(**clipped, **swapped), "swapped")
        self.assertAlmostEqual(figures["clip"], math.acos(0.75 / 1.001) / math.pi, delta=1e-3)

    def test_device_off_counts_nothing(self):
        off = {"d1": f"max(0.1, 0.9 + cos({W}))", "d2": f"max(0.1, 0.9 - cos({W}))",
               "vgs1": f"0.5 - 0.1*cos({W})", "vgs2": f"0.5 + 0.1*cos({W})",
               "vdsat1": f"0.3 - 0.1*cos({W})", "vdsat2": f"0.3 + 0.1*cos({W})"}
        self.assertAlmostEqual(vco.probe_figures(probe_values(**off), "off")["clip"], 0.0, delta=1e-3)

    def test_constant_device_vector_refused(self):
        with self.assertRaisesRegex(Failure, "constant"):
            vco.probe_figures(probe_values(vdsat2="0.3"), "unsaved")

    def test_missing_or_disordered_crossings_fail(self):
        values = dict(probe_values())
        swapped = values | {"tm": values["tb"], "tb": values["tm"]}
        with self.assertRaises(Failure):
            vco.probe_figures(swapped, "swapped")
        del values["tm"]
        with self.assertRaises(KeyError):
            vco.probe_figures(values, "missing")


class GateLead(unittest.TestCase):
    def test_wraps_across_half_a_turn(self):
        # gate at +170 degrees, drain at -170: the gate lags by 20
        values = {"g_sin": -math.sin(math.radians(170)), "g_cos": math.cos(math.radians(170)),
                  "d_sin": -math.sin(math.radians(-170)), "d_cos": math.cos(math.radians(-170))}
        self.assertAlmostEqual(vco.gate_lead(values, "g", "d", "case"), -20.0, places=9)
        self.assertAlmostEqual(vco.gate_lead(values, "d", "g", "case"), 20.0, places=9)

    def test_no_gate_fundamental_fails(self):
        with self.assertRaises(Failure):
            vco.gate_lead({"g_sin": 0.0, "g_cos": 0.0, "d_sin": 0.0, "d_cos": 1.0}, "g", "d", "case")


# ----------------------------------------------------------------------------
# Operating point and pair devices
# ----------------------------------------------------------------------------
class PairCurrent(unittest.TestCase):
    def test_pair_carrying_the_tank(self):
        self.assertAlmostEqual(vco.pair_current(7.959e-3, 7.96e-3, "case"), 0.99987, places=4)

    def test_bias_off_fails(self):
        with self.assertRaisesRegex(Failure, "bias is off"):
            vco.pair_current(4e-11, 8.4e-11, "case")

    def test_starved_pair_fails(self):
        for pair in (4e-3, 0.0, -8e-3):
            with self.assertRaises(Failure):
                vco.pair_current(pair, 8e-3, "case")


def operating_values(tank="8m", leak=None):
    """Pair and tank current printed by the bench's operating-point lines, over a pair of level-1 nfets."""
    lines = ["* pair at its operating point", "Ib vdd itank_bias DC " + tank, "Vitank itank_bias itank 0",
             "Vdd vdd 0 1.8", "Vg g 0 1.2", "R1 itank d1 5", "R2 itank d2 5",
             "M1 d1 g 0 0 npair w=200u l=0.5u", "M2 d2 g 0 0 npair w=200u l=0.5u",
             ".model npair nmos level=1 vto=0.7 kp=200u", *([f"Rleak itank 0 {leak}"] if leak else []),
             ".control", "set num_threads=1",
             *vco.operating_lines({"d1": {"id": "@m1[id]"}, "d2": {"id": "@m2[id]"}}), ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        _, values = simulate(Folder(folder), "op", "\n".join(lines) + "\n", minutes=1,
                             expect=["op_pair_a", "op_tank_a"])
    return values


class OperatingPoint(unittest.TestCase):
    def test_pair_carries_the_tank_current(self):
        values = operating_values()
        self.assertAlmostEqual(values["op_tank_a"], 8e-3, places=9)
        self.assertAlmostEqual(vco.pair_current(values["op_pair_a"], values["op_tank_a"], "case"), 1.0, places=4)

    def test_current_lost_beside_the_pair_fails(self):
        # 100 ohm from the tap to ground takes 1.1 mA of the 8 mA
        values = operating_values(leak="100")
        with self.assertRaisesRegex(Failure, "the pair carries"):
            vco.pair_current(values["op_pair_a"], values["op_tank_a"], "case")

    def test_disabled_bias_fails(self):
        values = operating_values(tank="0")
        with self.assertRaisesRegex(Failure, "bias is off"):
            vco.pair_current(values["op_pair_a"], values["op_tank_a"], "case")


class PairDevices(unittest.TestCase):
    path = CASES / "pair_core.sp"

    def test_schematic_names(self):
        self.assertEqual(vco.pair_devices(self.path), {"d1": "m.xv.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5",
                                                       "d2": "m.xv.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5"})

    def test_renumbered_and_split_pair(self):
        devices = vco.pair_devices(self.path, "core_extracted", "xpll.xvco.xcore")
        self.assertEqual(devices["d1"], "m.xpll.xvco.xcore.x2.msky130_fd_pr__nfet_g5v0d10v5")
        self.assertEqual(devices["d2"], "m.xpll.xvco.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5")

    def test_drain_without_device_fails(self):
        with self.assertRaisesRegex(Failure, "d2"):
            vco.pair_devices(self.path, "core_half")

    def test_other_nfet_on_a_drain_left_out(self):
        devices = vco.pair_devices(self.path, "core_mixed")
        self.assertEqual(devices["d1"], "m.xv.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5")

    def test_pair_devices_of_different_source_fail(self):
        with self.assertRaisesRegex(Failure, "source or body"):
            vco.pair_devices(self.path, "core_split")

    def test_no_device_driven_from_its_gate_fails(self):
        with self.assertRaisesRegex(Failure, "d1"):
            vco.pair_devices(self.path, "core_swapped")

    def test_missing_cell_fails(self):
        with self.assertRaises(Failure):
            vco.pair_devices(self.path, "nokit_core")

    def test_project_core(self):
        devices = vco.pair_devices(ROOT / "cells" / "vco_core.sp")
        for drain in ("d1", "d2"):
            self.assertTrue(devices[drain].startswith("m.xv.xcore.x"))
            self.assertTrue(devices[drain].endswith(".msky130_fd_pr__nfet_g5v0d10v5"))
        self.assertNotEqual(devices["d1"], devices["d2"])


class RampDeck(unittest.TestCase):
    class Corner:
        name = "tt_known"
        vdd = 1.8
        header = Path("header.spice")
        netlist = Path("cells.spice")

    def setUp(self):
        vco.GATE_BIAS[self.Corner.name] = 1.15

    def tearDown(self):
        vco.GATE_BIAS.pop(self.Corner.name, None)

    def test_operating_point_at_vcm(self):
        devices = vco.pair_devices(CASES / "pair_core.sp")
        text, _ = vco.sweep_deck(self.Corner(), "dual", 4, "i", tag="case", devices=devices)
        self.assertIn("Vti vti_src 0 DC 0.9000 PWL(0.000000e+00 0.20000", text)
        self.assertIn("Vtp vtp_src 0 DC 0.9000 PWL(", text)
        self.assertLess(text.index("\nop\n"), text.index("\nac lin"))
        self.assertLess(text.index("\nac lin"), text.index("\ntran "))
        self.assertIn("wrdata case_cm.txt mag(v(d1)+v(d2))/2", text)

    def test_walk_ramp_text_does_not_name_its_bench(self):
        # the model and loop benches run the same walk decks, which the deck runner then runs once
        span = (0.3, 1.7)
        model, _ = vco.sweep_deck(self.Corner(), "dual", 8, "i", tag="model_lock_dual_b8_i", span=span)
        loop, _ = vco.sweep_deck(self.Corner(), "dual", 8, "i", tag="loop_lock_dual_b8_i", span=span)
        self.assertEqual(model, loop)
        self.assertNotEqual(model, vco.sweep_deck(self.Corner(), "dual", 7, "i", tag="x", span=span)[0])

    def test_plain_ramp_unchanged(self):
        text, _ = vco.sweep_deck(self.Corner(), "dual", 4, "i", tag="case")
        self.assertIn("Vti vti_src 0 PWL(", text)
        self.assertNotIn("ac lin", text)

    def test_newton_tolerances_in_ramps_alone(self):
        devices = vco.pair_devices(CASES / "pair_core.sp")
        for text in (vco.sweep_deck(self.Corner(), "fallback", 4, "p", tag="case")[0],
                     vco.sweep_deck(self.Corner(), "dual", 4, "i", tag="case", devices=devices)[0]):
            self.assertEqual(text.count(vco.RAMP_OPTIONS), 1)
            self.assertIn(f"\n{vco.RAMP_OPTIONS}\ntran ", text)
            self.assertNotIn("reltol", text.split(vco.RAMP_OPTIONS)[0])
        self.assertNotIn("reltol", vco.probe_deck(self.Corner(), "dual", 4, "case", 4e9, devices))


class StaircaseLevels(unittest.TestCase):
    class Corner:
        name = "tt_known"
        vdd = 1.8
        header = Path("header.spice")
        netlist = Path("cells.spice")

    def setUp(self):
        vco.GATE_BIAS[self.Corner.name] = 1.15

    def tearDown(self):
        vco.GATE_BIAS.pop(self.Corner.name, None)

    def test_short_levels_after_small_steps(self):
        times, stop = vco.level_times([0.8, 0.9, 1.0, 1.0], [0.9, 0.9, 0.9, 0.3])
        starts = [start * 1e9 for start, _ in times]
        settles = [settle * 1e9 for _, settle in times]
        for got, want in zip(starts + settles + [stop * 1e9], [8, 32, 52, 72, 12, 8, 8, 8, 92]):
            self.assertAlmostEqual(got, want, places=6)

    def test_large_steps_keep_full_levels(self):
        # vtune_i by 0.5 V either way, or vtune_p by 0.8 V
        for vtune_i, vtune_p in (([0.9, 0.4, 0.4], [0.9] * 3), ([0.4, 0.9, 0.9], [0.9] * 3),
                                 ([0.9] * 3, [0.5, 1.3, 1.3])):
            times, stop = vco.level_times(vtune_i, vtune_p)
            self.assertAlmostEqual(times[1][0], 32e-9, places=15)
            self.assertAlmostEqual(times[1][1], 12e-9, places=15)
            self.assertAlmostEqual(times[2][0], 56e-9, places=15)
            self.assertAlmostEqual(times[2][1], 8e-9, places=15)
            self.assertAlmostEqual(stop, 76e-9, places=15)

    def test_single_level_keeps_its_length(self):
        times, stop = vco.level_times([0.9], [0.9])
        self.assertEqual(len(times), 1)
        self.assertAlmostEqual(times[0][1], 12e-9, places=15)
        self.assertAlmostEqual(stop, 32e-9, places=15)

    def test_garbled_levels_fail(self):
        for vtune_i, vtune_p in (([], []), ([0.9, 1.0], [0.9]), ([0.9, math.nan], [0.9, 0.9])):
            with self.assertRaises(Failure):
                vco.level_times(vtune_i, vtune_p)

    def test_deck_times_each_level(self):
        text = vco.oscillator_deck(self.Corner(), "dual", 4, [0.8, 0.9, 1.4], [0.9], tag="case")
        self.assertIn("Vti vti_src 0 PWL(0.000000e+00 0.80000 3.200000e-08 0.80000 3.250000e-08 0.90000 "
                      "5.200000e-08 0.90000 5.250000e-08 1.40000 7.600000e-08 1.40000)", text)
        self.assertIn("tran 5.000e-12 7.6000e-08 0 5.000e-12", text)
        for k, begin in enumerate(("2.0000e-08", "4.0000e-08", "6.4000e-08")):
            self.assertIn(f"meas tran ta{k} when vdif=0 rise=1 from={begin}", text)
            self.assertIn(f"meas tran tb{k} when vdif=0 rise=41 from={begin}", text)
        self.assertNotIn(vco.RAMP_OPTIONS, text)


# ----------------------------------------------------------------------------
# Common-mode impedance
# ----------------------------------------------------------------------------
class CommonModeDeck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        lines = ["* common-mode drive of a known tank", f'.include "{CASES / "cm_tank.sp"}"', "Xt d1 d2 cm_tank",
                 *vco.CM_DRIVE, ".control", "set num_threads=1",
                 *vco.cm_lines("tank", vco.sweep_grid(F0, vco.CM_SWEEP, vco.CM_STEP_HZ)), ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            simulate(Folder(folder), "tank", "\n".join(lines) + "\n", minutes=1)
            cls.points = vco.read_curve(Path(folder) / "tank_cm.txt")

    def test_grid(self):
        vco.check_grid(self.points, 0.8 * F0, 3.2 * F0, 5e6, "tank")
        self.assertLessEqual(self.points[0][0], 3.0e9)
        self.assertGreaterEqual(self.points[-1][0], 13.2e9)

    def test_known_resonance(self):
        self.assertAlmostEqual(vco.even_peak(self.points, F0), 8.0e9, delta=5e6)
        self.assertAlmostEqual(vco.curve_at(self.points, 2 * F0, "tank"), 50.0, delta=0.2)
        w = 2 * math.pi * 4e9
        below = 1 / math.hypot(1 / 50, 1 / (w * 0.5e-9) - w * 0.7916e-12)
        self.assertAlmostEqual(vco.curve_at(self.points, 4.0e9, "tank"), below, delta=0.05)

    def test_peak_counts(self):
        self.assertEqual(vco.peak_count(self.points, 2 * F0), 1)
        self.assertEqual(vco.peak_count(self.points, F0), 0)


def resonance(f, centre, r=100.0, q=8.0):
    """|Z| of a parallel RLC of resistance r and quality q at centre."""
    x = q * (f / centre - centre / f)
    return r / math.sqrt(1 + x * x)


def curve_points(*resonances, f0=F0, step=5e6):
    first, last = 0.75 * f0, 3.3 * f0
    count = int((last - first) / step) + 1
    return [(first + k * step, sum(resonance(first + k * step, *r) for r in resonances)) for k in range(count)]


def probe_pair(dual_curve, fallback_curve, dual_h2=0.3, fallback_h2=0.1):
    dual = {"band": 4, "vtune_i": 0.9, "vtune_p": 0.9, "f": F0, "h2": dual_h2, "cm": dual_curve}
    fallback = {"band": 4, "vtune_i": 0.9, "vtune_p": 0.9, "f": F0, "h2": fallback_h2, "cm": fallback_curve}
    return dual, fallback


class PairedProbes(unittest.TestCase):
    dual = curve_points((2.02 * F0,))
    fallback = curve_points((2.6 * F0, 100.0, 20.0))

    def test_fallback_over_dual(self):
        figures = vco.pair_figures(*probe_pair(self.dual, self.fallback))
        want = resonance(2 * F0, 2.6 * F0, 100.0, 20.0) / resonance(2 * F0, 2.02 * F0)
        self.assertAlmostEqual(figures["fallback_cm_ratio"], want, delta=1e-4)
        self.assertLess(figures["fallback_cm_ratio"], 0.5)
        inverted = vco.pair_figures(*probe_pair(self.fallback, self.dual))
        self.assertAlmostEqual(inverted["fallback_cm_ratio"], 1 / want, delta=1e-3)

    def test_peak_near_2f0_in_fallback(self):
        self.assertEqual(vco.pair_figures(*probe_pair(self.dual, self.fallback))["fallback_cm_peaks_2f0"], 0)
        self.assertEqual(vco.pair_figures(*probe_pair(self.fallback, self.dual))["fallback_cm_peaks_2f0"], 1)

    def test_peaks_near_f0_of_both_modes(self):
        dual = curve_points((2.02 * F0,), (1.05 * F0, 30.0))
        fallback = curve_points((2.6 * F0,), (0.9 * F0, 30.0), (1.1 * F0, 20.0, 30.0))
        figures = vco.pair_figures(*probe_pair(dual, fallback))
        self.assertEqual((figures["dual_cm_peaks_f0"], figures["fallback_cm_peaks_f0"], figures["cm_peaks_f0"]),
                         (1, 2, 3))
        figures = vco.pair_figures(*probe_pair(fallback, dual))
        self.assertEqual((figures["dual_cm_peaks_f0"], figures["fallback_cm_peaks_f0"], figures["cm_peaks_f0"]),
                         (2, 1, 3))
        self.assertEqual(vco.pair_figures(*probe_pair(self.dual, self.fallback))["cm_peaks_f0"], 0)

    def test_impedance_interpolated_at_2f0(self):
        # |Z| rising 1 ohm per 100 MHz, with 2 f0 between grid points
        line = [(3.0e9 + k * 5e6, (3.0e9 + k * 5e6) / 1e8) for k in range(2041)]
        dual, fallback = probe_pair(line, line)
        dual["f"] = fallback["f"] = 4.00123e9
        figures = vco.pair_figures(dual, fallback)
        self.assertAlmostEqual(figures["dual_cm_2f0_ohm"], 80.0246, places=6)
        self.assertAlmostEqual(figures["fallback_cm_ratio"], 1.0, places=12)

    def test_second_harmonic_dual_over_fallback(self):
        self.assertAlmostEqual(vco.pair_figures(*probe_pair(self.dual, self.fallback, 0.3, 0.1))
                               ["h2_dual_over_fallback"], 3.0, places=12)
        self.assertAlmostEqual(vco.pair_figures(*probe_pair(self.dual, self.fallback, 0.1, 0.3))
                               ["h2_dual_over_fallback"], 1 / 3, places=12)

    def test_no_fallback_harmonic_fails(self):
        with self.assertRaises(Failure):
            vco.pair_figures(*probe_pair(self.dual, self.fallback, 0.3, 0.0))

    def test_different_bands_refused(self):
        dual, fallback = probe_pair(self.dual, self.fallback)
        fallback["band"] = 5
        with self.assertRaisesRegex(Failure, "same band"):
            vco.pair_figures(dual, fallback)

    def test_different_tuning_refused(self):
        for key in ("vtune_i", "vtune_p"):
            dual, fallback = probe_pair(self.dual, self.fallback)
            fallback[key] = 0.95
            with self.assertRaises(Failure):
                vco.pair_figures(dual, fallback)

    def test_probe_without_band_refused(self):
        dual, fallback = probe_pair(self.dual, self.fallback)
        del dual["band"]
        with self.assertRaises(Failure):
            vco.pair_figures(dual, fallback)

    def test_coarse_or_short_sweep_refused(self):
        for curve in (curve_points((2.02 * F0,), step=10e6), [p for p in self.dual if p[0] >= 0.9 * F0],
                      [p for p in self.dual if p[0] <= 3.0 * F0]):
            with self.assertRaises(Failure):
                vco.pair_figures(*probe_pair(curve, self.fallback))


class PeakWindow(unittest.TestCase):
    def test_edge_peak_counted_when_a_local_maximum(self):
        points = [(3.3e9, 5.0), (3.4e9, 9.0), (3.5e9, 4.0), (4.0e9, 3.0), (4.7e9, 2.0)]
        self.assertEqual(vco.peak_count(points, F0), 1)

    def test_falling_tail_at_the_edge_not_counted(self):
        points = [(3.1e9, 5.0), (3.2e9, 9.0), (3.4e9, 7.0), (3.5e9, 6.0), (4.0e9, 3.0), (4.7e9, 2.0)]
        self.assertEqual(vco.peak_count(points, F0), 0)

    def test_peak_just_outside_not_counted(self):
        points = [(3.3e9, 5.0), (3.39e9, 9.0), (3.5e9, 4.0), (4.0e9, 3.0), (4.7e9, 2.0)]
        self.assertEqual(vco.peak_count(points, F0), 0)


class ReadCurve(unittest.TestCase):
    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "cm.txt"
        path.write_text(text)
        return path

    def test_reads_rows(self):
        points = vco.read_curve(self.write(" 1e9 2.0 \n 2e9 3.0\n3e9 1.0\n"))
        self.assertEqual(points, [(1e9, 2.0), (2e9, 3.0), (3e9, 1.0)])

    def test_missing_file_fails(self):
        with self.assertRaises(Failure):
            vco.read_curve(Path(tempfile.mkdtemp()) / "none.txt")

    def test_bad_rows_fail(self):
        for text in ("1e9 2\n2e9 nan\n3e9 1\n", "1e9 2\n2e9\n3e9 1\n", "1e9 2\n3e9 3\n2e9 1\n",
                     "1e9 2\n2e9 -1\n3e9 1\n"):
            with self.assertRaises(Failure):
                vco.read_curve(self.write(text))

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            vco.read_curve(self.write("1e9 2\n2e9 x3\n3e9 1\n"))


if __name__ == "__main__":
    unittest.main()


# ----------------------------------------------------------------------------
# Divider load as placed in the top level
# ----------------------------------------------------------------------------
class DividerLoad(unittest.TestCase):
    def test_top_level(self):
        load = vco.divider_load()
        buffers = [line for line in load if line.startswith("X")]
        wires = {line.split()[0]: line.split()[1] for line in load if line.startswith("C")}
        self.assertEqual(len(buffers), 6)
        self.assertTrue(all(line.split()[-1] == "cml2cmos" for line in buffers))
        self.assertEqual(set(wires), {"Cw_nb_cml", "Cw_d1", "Cw_d2", "Cw_ip", "Cw_in", "Cw_qp", "Cw_qn",
                                      "Cw_fb_2g", "Cw_dummy_2g"})
        # the loop filter's and the feedback chain's wires are no load of the divider
        self.assertNotIn("Cw_vtune_p", wires)
        self.assertNotIn("Cw_fb_1g", wires)

    def test_in_every_oscillator_deck(self):
        lines = vco.circuit(RampDeck.Corner(), "dual", 4, "DC 0.9", "DC 0.9", kick=False)
        self.assertLess(lines.index("Xdiv d1 d2 ip in qp qn nb_cml vdd vss div_cml"),
                        lines.index(vco.divider_load()[0]))
        self.assertTrue(set(vco.divider_load()) <= set(lines))

    def test_five_buffers_fail(self):
        with self.assertRaisesRegex(Failure, "5 cml2cmos buffers, not 6"):
            vco.divider_load(CASES / "top_five_buffers.sp")

    def test_missing_top_fails(self):
        with self.assertRaisesRegex(Failure, "missing"):
            vco.divider_load(CASES / "no_such_top.sp")
