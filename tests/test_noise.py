# ----------------------------------------------------------------------------
# test_noise.py        Known answers for the phase-noise estimate
# ----------------------------------------------------------------------------
import math
import unittest
from pathlib import Path

import numpy as np

import noise
from ngspice import Failure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
PERIOD = 250e-12
KT_300 = 4 * 1.380649e-23 * 300.0


def sinusoid_isf(x, a=4e11, b=1.5e11):
    """h(x) = a sin x + b cos 2x, rms sqrt((a^2 + b^2) / 2)."""
    return a * np.sin(x) + b * np.cos(2 * x)


def tail_shape(x, a=1.5e11, b=-0.8e11):
    """a(x) = a cos x + b sin 2x, the size of the decaying part of a kick's response."""
    return a * np.cos(x) + b * np.sin(2 * x)


def kicked_crossings(isf, count=24, half=0, drift=2e-15, ring=400e-15, tail=None, ratio=noise.TAIL_RATIO,
                     skew=30e-15):
    """Rising and falling crossings of an oscillator kicked by kick_schedule, with drift, ring and a decaying tail.

    A kick of charge q at mapped phase x shifts every later crossing by
    -isf(x) * q * T / (2 pi) once settled. Before that, the m-th crossing
    after it (rising and falling counted) carries a further
    -tail(x) * q * T / (2 pi) * ratio^(m/2), and the first two a large
    ringing that the fit must leave out. Falling crossings sit skew late.
    """
    kicks = noise.kick_schedule(PERIOD, count, half)
    span = 2 * int((kicks[-1][0] + 12 * PERIOD) / PERIOD)
    index = np.arange(span)
    times = index * PERIOD / 2 + drift * (index / 80.0) ** 2 + skew * (index % 2)
    truth, read = [], []
    for time, kind, node, charge, _ in kicks:
        first = int(np.searchsorted(times, time))
        rise = first - 1 - (first - 1) % 2
        phase = 2 * math.pi * (time - times[rise]) / (times[rise + 2] - times[rise])
        offset = math.pi if node in (noise.DRAINS[1], noise.GATES[1]) else 0.0
        mapped = (phase + offset) % (2 * math.pi)
        h = isf(mapped)
        times[first:] -= h * charge * PERIOD / (2 * math.pi)
        if tail is not None:
            times[first:] -= tail(mapped) * charge * PERIOD / (2 * math.pi) * ratio ** (np.arange(span - first) / 2)
        times[first] += ring * math.copysign(1, charge)
        times[first + 1] -= 0.5 * ring * math.copysign(1, charge)
        truth.append((phase, h))
        read.append((time, kind.split("_")[0], offset, charge))
    return times[0::2], times[1::2], kicks, truth, read


class Crossings(unittest.TestCase):
    def test_sine_crossings_at_known_times(self):
        time = np.arange(0, 2e-9, 1e-12)
        found = noise.rising_crossings(time, np.sin(2 * math.pi * (time - 37e-12) / PERIOD))
        expected = 37e-12 + PERIOD * np.arange(found.size)
        self.assertLess(np.max(np.abs(found - expected)), 1e-17)

    def test_falling_edges_are_not_taken(self):
        time = np.arange(0, 1e-9, 1e-12)
        rising = noise.rising_crossings(time, np.sin(2 * math.pi * time / PERIOD))
        falling = noise.rising_crossings(time, -np.sin(2 * math.pi * time / PERIOD))
        self.assertAlmostEqual((falling[0] - rising[0]) / PERIOD % 1.0, 0.5, places=6)

    def test_garbled_waveform_fails(self):
        time = np.arange(0, 1e-9, 1e-12)
        value = np.sin(2 * math.pi * time / PERIOD)
        value[100] = math.nan
        with self.assertRaises(ValueError):
            noise.rising_crossings(time, value)
        with self.assertRaises(ValueError):
            noise.rising_crossings(time[:-1], np.sin(time))


class KickJumps(unittest.TestCase):
    def check(self, rising, falling, truth, read, scale=4e11):
        jumps = noise.kick_jumps(rising, falling, read)
        for (phase, shift), (true_phase, h), (_, _, _, q) in zip(jumps, truth, read):
            self.assertAlmostEqual(phase, true_phase, places=3)
            self.assertAlmostEqual(shift / q / scale, h / scale, places=2)
        return jumps

    def test_sinusoidal_isf_recovered_with_its_rms(self):
        rising, falling, kicks, truth, read = kicked_crossings(sinusoid_isf)
        jumps = self.check(rising, falling, truth, read)
        samples = [((p + offset) % (2 * math.pi), s / q) for (p, s), (_, site, offset, q) in zip(jumps, read)
                   if site == "drain"]
        series, residual = noise.isf_from(samples, 6)
        self.assertAlmostEqual(noise.isf_rms(series) / math.sqrt((4e11 ** 2 + 1.5e11 ** 2) / 2), 1.0, places=2)
        self.assertLess(residual, 0.02)

    def test_decaying_tail_is_fitted_out(self):
        rising, falling, kicks, truth, read = kicked_crossings(sinusoid_isf, tail=tail_shape)
        self.check(rising, falling, truth, read)
        # read as if the tail had died within a crossing, part of it stays in the steps
        plain = noise.kick_jumps(rising, falling, read, ratio=1e-3)
        error = [abs(s / q - h) for (_, s), (_, h), (_, _, _, q) in zip(plain, truth, read)]
        self.assertGreater(max(error), 0.05 * 4e11)

    def test_doubled_isf_and_turned_sign_are_read(self):
        rising, falling, kicks, truth, read = kicked_crossings(lambda x: 2 * sinusoid_isf(x), tail=tail_shape)
        double = self.check(rising, falling, truth, read, scale=8e11)
        # the same kicks against the single ISF are a factor 2 apart
        single = [sinusoid_isf((p + offset) % (2 * math.pi)) for (p, _), (_, _, offset, _) in zip(double, read)]
        apart = [s / q / h for (_, s), (_, _, _, q), h in zip(double, read, single) if abs(h) > 2e11]
        self.assertTrue(apart)
        self.assertTrue(np.allclose(apart, 2.0, atol=0.02))
        rising, falling, kicks, truth, read = kicked_crossings(lambda x: -sinusoid_isf(x))
        self.check(rising, falling, truth, read)

    def test_delay_reads_as_a_negative_phase(self):
        times = np.arange(400) * PERIOD / 2
        times[200:] += 1e-15
        phase, shift = noise.kick_jumps(times[0::2], times[1::2], [(99.5 * PERIOD, "drain", 0.0, 1e-15)],
                                        ring=4, knots=80)[0]
        self.assertAlmostEqual(phase, math.pi, places=6)
        self.assertAlmostEqual(shift, -2 * math.pi * 1e-15 / PERIOD, places=9)

    def test_crossing_within_the_pulse_is_left_out(self):
        # a crossing 1 ps before the kick's time carries half of its shift, since the pulse starts 3 ps early
        times = np.arange(400) * PERIOD / 2
        kick = times[200] + 1e-12
        times[200] -= 100e-15
        times[201:] -= 200e-15
        phase, shift = noise.kick_jumps(times[0::2], times[1::2], [(kick, "drain", 0.0, 1e-15)], ring=4, knots=80)[0]
        self.assertAlmostEqual(shift / (2 * math.pi * 200e-15 / PERIOD), 1.0, places=6)
        self.assertAlmostEqual(phase, 2 * math.pi * 1e-12 / PERIOD, places=6)
        _, unguarded = noise.kick_jumps(times[0::2], times[1::2], [(kick, "drain", 0.0, 1e-15)], ring=4, knots=80,
                                        guard=0.0)[0]
        self.assertLess(unguarded / shift, 0.95)

    def test_kick_without_crossings_after_it_fails(self):
        times = np.arange(100) * PERIOD / 2
        with self.assertRaises(ValueError):
            noise.kick_jumps(times[0::2], times[1::2], [(48.5 * PERIOD, "drain", 0.0, 1e-15)])
        with self.assertRaises(ValueError):
            noise.kick_jumps(times[0::2][::-1], times[1::2], [(20.5 * PERIOD, "drain", 0.0, 1e-15)])

    def test_garbled_kicks_or_crossings_fail(self):
        times = np.arange(400) * PERIOD / 2
        rising, falling = times[0::2], times[1::2]
        kick = (99.5 * PERIOD, "drain", 0.0, 1e-15)
        for kicks in ([], [kick[:3] + (0.0,)], [(kick[0], "drain", math.nan, 1e-15)],
                      [kick, (60.5 * PERIOD, "drain", 0.0, 1e-15)]):
            with self.assertRaises(ValueError):
                noise.kick_jumps(rising, falling, kicks)
        with self.assertRaises(ValueError):
            noise.kick_jumps(rising, falling, [kick], ratio=1.0)
        # a falling crossing lost: the kinds no longer alternate
        with self.assertRaises(ValueError):
            noise.kick_jumps(rising, np.delete(falling, 150), [kick])
        bad = rising.copy()
        bad[150] = math.nan
        with self.assertRaises(ValueError):
            noise.kick_jumps(bad, falling, [kick])


def charge(points, start=-1.0, stop=1.0):
    """Integral of a PWL current between two times."""
    time, value = (np.array(x, dtype=float) for x in zip(*points))
    grid = np.union1d(time, [start, stop])
    grid = grid[(grid >= start) & (grid <= stop)]
    return float(np.trapezoid(np.interp(grid, time, value), grid))


class KickCurrents(unittest.TestCase):
    def test_each_kick_carries_its_charge_and_draws_it_back(self):
        kicks = noise.kick_schedule(PERIOD, 8, 0)
        shapes = noise.kick_currents(kicks, PERIOD, back=2)
        self.assertEqual(sorted(shapes), sorted(noise.DRAINS + noise.GATES))
        for time, _, node, q, _ in kicks:
            points = shapes[node]
            self.assertAlmostEqual(charge(points, time - 4e-12, time + 3e-12) / q, 1.0, delta=0.002)
            self.assertAlmostEqual(charge(points, time - 4e-12, time + 3 * PERIOD) / q, 0.0, places=9)
            # drawn back evenly over two whole cycles, not within one
            self.assertAlmostEqual(charge(points, time + 3e-12, time + PERIOD + 3e-12) / q, -0.5, delta=0.01)

    def test_overlapping_kicks_fail(self):
        kicks = [(1e-9, "drain", "d1", 1e-15, 0), (1.1e-9, "drain", "d1", -1e-15, 1)]
        with self.assertRaises(ValueError):
            noise.kick_currents(kicks, PERIOD, back=2)


class Probes(unittest.TestCase):
    def test_pulse_and_doublet_charges(self):
        pulse = noise.probe_shape(10e-9, 2e-6, "pulse")
        self.assertAlmostEqual(charge(pulse, 0, 1e-6) / (2e-6 * (noise.PROBE_WIDTH - noise.PROBE_EDGE)), 1.0, places=9)
        doublet = noise.probe_shape(10e-9, 2e-6, "doublet")
        self.assertAlmostEqual(charge(doublet, 0, 1e-6) / 1e-14, 0.0, places=9)
        self.assertGreater(charge(doublet, 0, 10e-9 + noise.PROBE_WIDTH / 2), 0.0)
        with self.assertRaises(ValueError):
            noise.probe_shape(10e-9, 2e-6, "ramp")

    def test_every_varactor_gate_and_well_is_read(self):
        read = {node for *_, reads in noise.PROBES for node, _ in reads}
        for node in ("vi1", "vi2", "vp01", "vp02", "vp11", "vp12", "vp21", "vp22", "wi", "wp"):
            self.assertIn(f"xv.xcore.{node}", read)
        for *_, reads in noise.PROBES:
            self.assertAlmostEqual(sum(share for _, share in reads), 1.0, places=12)


class Isf(unittest.TestCase):
    def test_fit_and_rms_of_known_series(self):
        x = np.linspace(0, 2 * math.pi, 24, endpoint=False)
        series = noise.fourier_fit(x, 1e10 + sinusoid_isf(x), 4)
        self.assertAlmostEqual(series[0] / 1e10, 1.0, places=6)
        amplitudes = noise.harmonic_amplitudes(series)
        self.assertAlmostEqual(amplitudes[1] / 4e11, 1.0, places=6)
        self.assertAlmostEqual(amplitudes[2] / 1.5e11, 1.0, places=6)
        rms = math.sqrt(1e20 + (16e22 + 2.25e22) / 2)
        self.assertAlmostEqual(noise.isf_rms(series) / rms, 1.0, places=6)
        doubled = noise.fourier_fit(x, 2 * (1e10 + sinusoid_isf(x)), 4)
        self.assertAlmostEqual(noise.isf_rms(doubled) / rms, 2.0, places=6)

    def test_samples_bunched_in_half_the_cycle_fail(self):
        x = np.linspace(0, math.pi, 16, endpoint=False)
        with self.assertRaises(ValueError):
            noise.isf_from(list(zip(x, sinusoid_isf(x))), 4)
        x = np.linspace(0, 2 * math.pi, 16, endpoint=False)
        series, residual = noise.isf_from(list(zip(x, sinusoid_isf(x))), 4)
        self.assertLess(residual, 1e-9)

    def test_too_few_samples_fail(self):
        with self.assertRaises(ValueError):
            noise.fourier_fit([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 2)

    def test_half_ratio_of_half_kicks(self):
        x = np.linspace(0, 2 * math.pi, 20, endpoint=False)
        series = noise.fourier_fit(x, sinusoid_isf(x), 4)
        half = [(4.4, sinusoid_isf(4.4)), (4.7, sinusoid_isf(4.7)), (1.2, sinusoid_isf(1.2))]
        self.assertAlmostEqual(noise.half_ratio(half, series), 1.0, places=6)
        self.assertAlmostEqual(noise.half_ratio([(p, 0.5 * h) for p, h in half], series), 0.5, places=6)
        self.assertAlmostEqual(noise.half_ratio([(p, -h) for p, h in half], series), -1.0, places=6)
        # each kick counts with the square of the fit: 2 at the peak and 0 near a zero
        mixed = [(math.pi / 2 - 0.05, 2 * sinusoid_isf(math.pi / 2 - 0.05)), (math.pi, 0.0)]
        expected = 2 * sinusoid_isf(math.pi / 2 - 0.05) ** 2 / (sinusoid_isf(math.pi / 2 - 0.05) ** 2
                                                                 + sinusoid_isf(math.pi) ** 2)
        self.assertAlmostEqual(noise.half_ratio(mixed, series), expected, places=6)

    def test_half_ratio_without_half_kicks_fails(self):
        x = np.linspace(0, 2 * math.pi, 20, endpoint=False)
        series = noise.fourier_fit(x, sinusoid_isf(x), 4)
        with self.assertRaises(ValueError):
            noise.half_ratio([], series)
        with self.assertRaises(ValueError):
            noise.half_ratio([(1.0, math.nan)], series)
        with self.assertRaises(ValueError):
            noise.half_ratio([(1.0, 1.0)], (0.0, [0.0], [0.0]))


class Schedule(unittest.TestCase):
    def test_mapped_phases_step_through_the_cycle(self):
        kicks = noise.kick_schedule(PERIOD, 16, 4)
        for side, nodes in (("drain", noise.DRAINS), ("gate", noise.GATES)):
            full = [k for k in kicks if k[1] == side]
            start = noise.KICK_START if side == "drain" else noise.KICK_START + noise.KICK_SPACING * PERIOD
            mapped = [((t - start) / PERIOD + (0.5 if node == nodes[1] else 0.0)) % 1 for t, _, node, _, _ in full]
            self.assertTrue(np.allclose(mapped, (np.arange(16) * (1 + noise.KICK_LAP) / 16) % 1))
            self.assertEqual([k[2] for k in full[:5]], [nodes[0], nodes[1], nodes[1], nodes[0], nodes[0]])
            self.assertEqual([math.copysign(1, k[3]) for k in full[:5]], [1, -1, 1, -1, 1])
            self.assertAlmostEqual(full[0][3], noise.KICK_CHARGE[side], places=24)

    def test_comb_laps_itself_when_the_period_is_off(self):
        # a run 30 fs off the period given moves the last of 46 site kicks by about 0.07 cycles
        def widest_gap(lap, error):
            saved, noise.KICK_LAP = noise.KICK_LAP, lap
            try:
                kicks = noise.kick_schedule(PERIOD, 40, 6)
            finally:
                noise.KICK_LAP = saved
            own = PERIOD + error
            crossings = np.arange(0, kicks[-1][0] / own + 2) * own
            widest = 0.0
            for side in ("drain", "gate"):
                phases = []
                for t, kind, node, _, _ in kicks:
                    if kind == side:
                        before = crossings[np.searchsorted(crossings, t) - 1]
                        second = node in (noise.DRAINS[1], noise.GATES[1])
                        phases.append(((t - before) / own + 0.5 * second) % 1)
                ordered = np.sort(phases)
                widest = max(widest, np.max(np.diff(np.append(ordered, ordered[0] + 1))) * len(phases))
            return widest

        for error in (-30e-15, 30e-15):
            self.assertLess(widest_gap(noise.KICK_LAP, error), 2.0)
        # without the lap, a run with a longer period opens a gap at the comb's end
        self.assertGreater(widest_gap(0.0, 30e-15), 2.5)

    def test_sites_alternate_every_spacing(self):
        kicks = noise.kick_schedule(PERIOD, 16, 4)
        self.assertEqual(len(kicks), 2 * (16 + 4))
        self.assertEqual([k[1].split("_")[0] for k in kicks[:4]], ["drain", "gate", "drain", "gate"])
        slots = [(t - noise.KICK_START) / (noise.KICK_SPACING * PERIOD) for t, *_ in kicks]
        self.assertTrue(np.allclose(np.floor(slots), np.arange(len(kicks))))
        self.assertTrue(np.all(np.diff([t for t, *_ in kicks]) > 0))

    def test_half_kicks_repeat_full_ones_at_half_charge(self):
        kicks = noise.kick_schedule(PERIOD, 16, 4)
        for side in ("drain", "gate"):
            mine = [k for k in kicks if k[1].split("_")[0] == side]
            halves = [j for j, k in enumerate(mine) if k[1].endswith("half")]
            self.assertEqual(len(halves), 4)
            self.assertEqual([mine[j][4] for j in halves], [0, 4, 8, 12])
            for j in halves:
                full = mine[j - 1]
                self.assertEqual(full[4], mine[j][4])
                self.assertEqual(full[2], mine[j][2])
                self.assertAlmostEqual(mine[j][3] / full[3], 0.5, places=12)
                phase = lambda k: ((k[0] - noise.KICK_START) / PERIOD) % 1
                self.assertAlmostEqual(phase(mine[j]), phase(full), places=9)
                self.assertEqual(math.copysign(1, mine[j][3]), math.copysign(1, full[3]))

    def test_unusable_counts_fail(self):
        for count, half in ((6, 0), (18, 2), (16, 17)):
            with self.assertRaises(ValueError):
                noise.kick_schedule(PERIOD, count, half)

    def test_trapezoidal_period(self):
        # 249.36 ps read at 5 ps is 249.051 ps at 1.246 ps, 0.124% shorter (the kick run read 249.051)
        self.assertAlmostEqual(noise.trap_period(249.36e-12, 5e-12, 1.246e-12) / 249.0511e-12, 1.0, places=6)
        self.assertAlmostEqual(noise.trap_period(PERIOD, 2e-12, 2e-12), PERIOD, places=24)
        # from 1 ps to 5 ps at 250 ps: 24 c / (1 + c), c = (2 pi / 250)^2 / 12
        self.assertAlmostEqual((noise.trap_period(PERIOD, 1e-12, 5e-12) / PERIOD - 1) / 1.26324e-3, 1.0, places=4)
        self.assertLess(noise.trap_period(PERIOD, 5e-12, 1e-12), PERIOD)
        with self.assertRaises(ValueError):
            noise.trap_period(PERIOD, 0.0, 1e-12)


class Worst(unittest.TestCase):
    def test_largest_residual_in_either_order(self):
        self.assertEqual(noise.worst_residual([0.04, 0.12, 0.07, 0.02]), 0.12)
        self.assertEqual(noise.worst_residual([0.02, 0.07, 0.12, 0.04][::-1]), 0.12)
        self.assertEqual(noise.worst_residual([0.3, 0.1]), 0.3)
        self.assertEqual(noise.worst_residual([0.1, 0.3]), 0.3)

    def test_ratio_span_in_either_order(self):
        self.assertEqual(noise.ratio_span([0.93, 1.08, 1.01, 0.97]), (0.93, 1.08))
        self.assertEqual(noise.ratio_span([0.97, 1.01, 1.08, 0.93]), (0.93, 1.08))
        self.assertEqual(noise.ratio_span([1.2, -0.4]), (-0.4, 1.2))

    def test_missing_or_not_a_number_fails(self):
        for bad in ([], [0.1, math.nan], [None, 0.1]):
            with self.assertRaises((ValueError, TypeError)):
                noise.worst_residual(bad)
            with self.assertRaises((ValueError, TypeError)):
                noise.ratio_span(bad)

    def test_mode_figures_pick_the_worst_site_and_mode(self):
        def result(drain_residual, gate_residual, drain_ratio, gate_ratio):
            return {"bank_devices": {}, "frequency": 4e9, "pn_1mhz_dbc": -118.0, "flicker_corner_hz": 1e5,
                    "replaced": [], "drain_isf_rms": 2e11, "gate_isf_rms": 2e11, "drain_kick_mean": 1e9,
                    "drain_fit_residual": drain_residual, "gate_fit_residual": gate_residual,
                    "drain_half_ratio": drain_ratio, "gate_half_ratio": gate_ratio, "gains": {}, "swings": {},
                    "sources": {"cross-coupled pair": -120.0, "varactors": -125.0},
                    "cpu": {"start": 1.0, "kick": 2.0}}
        figures = noise.mode_figures({"dual": result(0.05, 0.11, 0.97, 1.06),
                                      "fallback": result(0.13, 0.04, 0.91, 1.02)})
        self.assertEqual(figures["dual_gate_fit_residual"], 0.11)
        self.assertEqual(figures["fallback_drain_half_ratio"], 0.91)
        self.assertEqual(figures["isf_fit_residual_max"], 0.13)
        self.assertEqual(figures["isf_half_ratio_min"], 0.91)
        self.assertEqual(figures["isf_half_ratio_max"], 1.06)
        self.assertEqual(figures["dual_cpu_kick_s"], 2.0)
        with self.assertRaises(ValueError):
            noise.mode_figures({"dual": result(0.05, math.nan, 0.97, 1.06),
                                "fallback": result(0.13, 0.04, 0.91, 1.02)})


class PhaseNoise(unittest.TestCase):
    def test_white_source_known_level(self):
        # constant ISF of 1e11 rad/C and 1e-22 A^2/Hz: rate power 1, L = -10 log10(2 (2 pi 1 MHz)^2)
        power, flicker = noise.cyclostationary_power(np.full(8, 1e11), np.full(8, 1e-22), np.zeros(8))
        self.assertAlmostEqual(power, 1.0, places=9)
        self.assertEqual(flicker, 0.0)
        self.assertAlmostEqual(noise.phase_noise_dbc(power), -138.974, places=3)
        self.assertAlmostEqual(noise.phase_noise_dbc(2 * power) - noise.phase_noise_dbc(power), 3.0103, places=4)
        self.assertAlmostEqual(noise.phase_noise_dbc(power, 10e6) - noise.phase_noise_dbc(power), -20.0, places=6)

    def test_effective_isf_of_a_modulated_source(self):
        x = 2 * math.pi * np.arange(64) / 64
        # white: mean(sin^2 x * (1 + cos x)) = 1/2; flicker: mean((1 + sin x) * (1 + sin x))^2 = 9/4
        white, flicker = noise.cyclostationary_power(np.sin(x), 1 + np.cos(x), np.zeros(64))
        self.assertAlmostEqual(white, 0.5, places=9)
        _, flicker = noise.cyclostationary_power(1 + np.sin(x), np.zeros(64), (1 + np.sin(x)) ** 2)
        self.assertAlmostEqual(flicker, 2.25, places=9)
        _, shifted = noise.cyclostationary_power(1 + np.sin(x), np.zeros(64), (1 - np.sin(x)) ** 2)
        self.assertAlmostEqual(shifted, 0.25, places=9)

    def test_harmonic_weights(self):
        self.assertAlmostEqual(noise.harmonic_power([7.0, 2.0, 1.0], [3.0, 5.0]), 0.5 * (4 * 3 + 5), places=12)
        with self.assertRaises(ValueError):
            noise.harmonic_power([1.0, 1.0], [1.0, 1.0])
        with self.assertRaises(ValueError):
            noise.harmonic_power([1.0, 1.0], [-1.0])

    def test_fm_conversion_of_a_bias_resistor(self):
        # 10 kohm at 300 K on a node of 100 MHz/V: S_f = 1.6568 Hz^2/Hz, L = S_f / (2 f^2)
        density = KT_300 * 1e4
        level = noise.phase_noise_dbc(noise.fm_power(100e6, density))
        self.assertAlmostEqual(level, 10 * math.log10((1e8) ** 2 * density / 2e12), places=9)
        self.assertAlmostEqual(level, -120.818, places=3)
        self.assertAlmostEqual(noise.phase_noise_dbc(noise.fm_power(-100e6, density)), level, places=12)
        self.assertAlmostEqual(noise.phase_noise_dbc(noise.fm_power(200e6, density)) - level, 6.0206, places=4)

    def test_missing_or_garbled_power_fails(self):
        for bad in (0.0, -1.0, math.nan):
            with self.assertRaises(ValueError):
                noise.phase_noise_dbc(bad)
        with self.assertRaises(ValueError):
            noise.cyclostationary_power(np.ones(4), -np.ones(4), np.zeros(4))
        with self.assertRaises(ValueError):
            noise.cyclostationary_power(np.ones(4), np.ones(3), np.zeros(4))

    def test_flicker_corner(self):
        self.assertAlmostEqual(noise.flicker_corner(4.0, 1.0), 250e3, places=6)
        with self.assertRaises(ValueError):
            noise.flicker_corner(0.0, 1.0)


class Replacement(unittest.TestCase):
    def test_closed_switch_gives_4kt_over_ron(self):
        self.assertAlmostEqual(noise.replaced_thermal(1 / 250.0, 26.85) / (KT_300 / 250.0), 1.0, places=9)
        self.assertAlmostEqual(noise.replaced_thermal(1 / 250.0, 26.85), 6.6271e-23, delta=1e-27)

    def test_which_densities_are_replaced(self):
        self.assertTrue(noise.needs_replacing(-6.8e-21))
        self.assertTrue(noise.needs_replacing(math.nan))
        self.assertFalse(noise.needs_replacing(1.2e-21))
        with self.assertRaises(ValueError):
            noise.replaced_thermal(-1e-3, 27.0)


class BankBooking(unittest.TestCase):
    """Bank devices booked by model and nets, from the extraction and from the schematic."""

    EXTRACTED = {
        "x0": "bank bias", "x3": "bank bias", "x13": "bank bias", "x26": "bank bias", "x94": "bank bias",
        "x4": "bank switches", "x5": "bank switches", "x14": "bank switches", "x19": "bank switches",
        "x20": "mode switch", "x29": "mode switch", "x109": "cp midpoint bias",
    }

    def extracted(self, *extra):
        lines = noise.netlist_lines(CASES / "bank_extracted.spice")
        return lines[:-1] + list(extra) + lines[-1:]

    def test_each_extracted_device_in_its_group(self):
        self.assertEqual(noise.bank_groups(self.extracted()), self.EXTRACTED)

    def test_schematic_names_give_the_same_groups(self):
        lines = noise.netlist_lines(ROOT / "cells" / "bank.sp") + noise.netlist_lines(noise.KIT_CELLS)
        groups = noise.bank_groups(lines)
        self.assertEqual(groups["xmmode"], "mode switch")
        self.assertEqual(groups["xrcpm"], "cp midpoint bias")
        for bit in range(4):
            self.assertEqual(groups[f"xmd{bit}"], "bank switches")
            self.assertEqual(groups[f"xmg{bit}"], "bank switches")
            self.assertEqual(groups[f"xrsd{bit}"], "bank bias")
            self.assertEqual(groups[f"xrg{bit}b"], "bank bias")
            self.assertEqual(groups[f"xinv{bit}.x0"], "bank bias")
            self.assertEqual(groups[f"xinv{bit}.x1"], "bank bias")
        self.assertEqual(groups["xrsmode"], "bank bias")
        self.assertEqual(set(groups.values()), set(self.EXTRACTED.values()))
        self.assertEqual(list(groups.values()).count("mode switch"), 1)
        self.assertEqual(list(groups.values()).count("bank switches"), 8)

    def test_noise_names_land_in_their_groups(self):
        extracted = noise.bank_groups(self.extracted())
        for device, group in (("m.xv.xbank.x20.msky130_fd_pr__nfet_g5v0d10v5", "mode switch"),
                              ("m.xv.xbank.x29.msky130_fd_pr__nfet_g5v0d10v5", "mode switch"),
                              ("m.xv.xbank.x4.msky130_fd_pr__nfet_g5v0d10v5", "bank switches"),
                              ("m.xv.xbank.x19.msky130_fd_pr__nfet_g5v0d10v5", "bank switches"),
                              ("r.xv.xbank.x109.x0.rbody", "cp midpoint bias"),
                              ("r.xv.xbank.x0.x0.rhead", "bank bias"),
                              ("m.xv.xbank.x26.msky130_fd_pr__nfet_01v8", "bank bias")):
            self.assertEqual(noise.group_of(device, extracted), group, device)
        schematic = noise.bank_groups(noise.netlist_lines(ROOT / "cells" / "bank.sp") + noise.netlist_lines(noise.KIT_CELLS))
        for device, group in (("m.xv.xbank.xmmode.msky130_fd_pr__nfet_g5v0d10v5", "mode switch"),
                              ("m.xv.xbank.xmg3.msky130_fd_pr__nfet_g5v0d10v5", "bank switches"),
                              ("r.xv.xbank.xrcpm.rbody", "cp midpoint bias"),
                              ("m.xv.xbank.xinv2.x1.msky130_fd_pr__pfet_01v8_hvt", "bank bias")):
            self.assertEqual(noise.group_of(device, schematic), group, device)
        # x1 is a capacitor and x2 is not in the cut netlist; x10 must not be read as x1
        for device in ("m.xv.xbank.x2.msky130_fd_pr__nfet_g5v0d10v5", "r.xv.xbank.x1.x0.rbody",
                       "r.xv.xbank.x1090.x0.rbody"):
            with self.assertRaises(Failure):
                noise.group_of(device, extracted)

    def test_unknown_device_fails_with_its_name(self):
        for line, name in (("X300 sd1 band1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5", "x300"),
                           ("X301 da1 sd1 db2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5", "x301"),
                           ("X302 ga0 da0 vss sky130_fd_pr__pnp_05v5_w0p68l0p68", "x302"),
                           ("R303 da1 nb1 5", "r303"),
                           ("X304 band0 vss vss vdd vdd nb0 sky130_fd_sc_hd__inv_1", "x304")):
            with self.assertRaises(Failure) as caught:
                noise.bank_groups(self.extracted(line))
            self.assertIn(name, str(caught.exception))

    def test_missing_bank_fails(self):
        with self.assertRaises(Failure):
            noise.bank_groups(noise.netlist_lines(CASES / "bank_extracted.spice"), "vco_core")


class CoreBooking(unittest.TestCase):
    """Core devices booked by instance name, the pair by its own two names only."""

    def test_pair_switch_and_passives_in_their_groups(self):
        for device, group in (("m.xv.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5", "cross-coupled pair"),
                              ("m.xv.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5", "cross-coupled pair"),
                              ("m.xv.xcore.xmct.msky130_fd_pr__nfet_g5v0d10v5", "centre-tap switch"),
                              ("m.xv.xcore.xm12.msky130_fd_pr__nfet_g5v0d10v5", "core passives"),
                              ("r.xv.xcore.xrgct.rbody", "core passives"),
                              ("r.xv.xcore.xrcts.rbody", "core passives"),
                              ("m.xv.xcore.xinvc.x0.msky130_fd_pr__nfet_01v8", "core passives"),
                              ("r.xv.xcore.xrbi1.rbody", "varactor gate bias")):
            self.assertEqual(noise.group_of(device, {}), group, device)

    def test_switch_counts_in_the_core(self):
        self.assertIn("centre-tap switch", noise.FAMILIES["core"])

    def test_switches_of_the_core_are_found(self):
        body = ["XM1 d1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5",
                "XMct cts sct vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5",
                "XCcts itank cts sky130_fd_pr__cap_mim_m3_1 w=16 l=16",
                "Xinvc mode vss vss vdd vdd nmode_c sky130_fd_sc_hd__inv_1"]
        self.assertEqual(noise.mosfets(body[1:], "xv.xcore"),
                         [("xv.xcore.xmct", "cts", "vss", "sky130_fd_pr__nfet_g5v0d10v5")])
        self.assertEqual(len(noise.mosfets(body, "xv.xcore")), 2)

    def test_core_switch_takes_4kt_gds_through_its_probe(self):
        # the probe's output density times gds times the probe resistance: 2e-30 * 0.08 * 1e9
        switches = [("xv.xbank.xmmode", "xv.xbank.cpm", "vss", noise.PAIR_MODEL),
                    ("xv.xcore.xmct", "xv.xcore.cts", "vss", noise.PAIR_MODEL)]
        device = f"m.xv.xcore.xmct.m{noise.PAIR_MODEL}"
        output = f"@{device}[gds] = 8.0e-02\n@m.xv.xbank.xmmode.m{noise.PAIR_MODEL}[gds] = 4.0e-02\n"
        terms = {"rprobe0": {"thermal": [5e-30]}, "rprobe1": {"thermal": [2e-30]}}
        self.assertAlmostEqual(noise.replacement(device, terms, output, switches) / 1.6e-22, 1.0, places=9)
        with self.assertRaises(Failure):
            noise.replacement(device, {"rprobe0": terms["rprobe0"]}, output, switches)
        with self.assertRaises(Failure):
            noise.replacement(device, terms, output, switches[:1])


class Sums(unittest.TestCase):
    def test_families_add_in_power(self):
        sources = {"cross-coupled pair": -120.0, "drain coil and substrate": -120.0, "varactor well feeds": -126.0,
                   "varactor gate bias": -130.0, "cp midpoint bias": -130.0, "bank bias": -100.0}
        sums = noise.family_sums(sources)
        self.assertAlmostEqual(sums["core"], -120.0 + 10 * math.log10(2), places=9)
        self.assertAlmostEqual(sums["tuning_path"], 10 * math.log10(10 ** -12.6 + 2 * 10 ** -13), places=9)
        self.assertAlmostEqual(sums["tuning_path"], -123.456, places=3)

    def test_empty_family_or_garbled_level_fails(self):
        with self.assertRaises(ValueError):
            noise.family_sums({"cross-coupled pair": -120.0})
        with self.assertRaises(ValueError):
            noise.family_sums({"cross-coupled pair": math.nan, "varactors": -130.0})

    def test_every_group_in_one_family_at_most(self):
        named = [group for groups in noise.FAMILIES.values() for group in groups]
        self.assertEqual(len(named), len(set(named)))
        self.assertIn("cp midpoint bias", noise.FAMILIES["tuning_path"])
        self.assertIn(noise.PAIR_GROUP, noise.FAMILIES["core"])


class Gains(unittest.TestCase):
    def test_two_probes_with_drift_and_coupling(self):
        time = np.arange(0, 40e-9, 250e-12)
        first, second = (time > 5e-9) & (time < 10e-9), (time > 25e-9) & (time < 30e-9)
        gate = 0.02 * first + 0.004 * second
        well = 0.003 * first + 0.025 * second
        frequency = 4e9 + 2e14 * time - 1e22 * time ** 2 - 2e8 * gate + 2.3e8 * well
        windows = [(2.5e-9, 14e-9, 5e-9, 10e-9), (22.5e-9, 34e-9, 25e-9, 30e-9)]
        for names in (("gate", "well"), ("well", "gate")):
            columns = {name: {"gate": gate, "well": well}[name] for name in names}
            order = windows if names[0] == "gate" else windows[::-1]
            gains = noise.frequency_gains(time, frequency, columns, order, 1e-9)
            self.assertAlmostEqual(gains["gate"] / -2e8, 1.0, places=4)
            self.assertAlmostEqual(gains["well"] / 2.3e8, 1.0, places=4)

    def test_cycles_after_every_step_are_left_out(self):
        time = np.arange(0, 20e-9, 250e-12)
        gate = 0.02 * ((time > 5e-9) & (time < 10e-9))
        frequency = 4e9 - 2e8 * gate
        # a disturbance within 1 ns of the middle step only, left out through its edge
        frequency = frequency + 5e6 * ((time >= 7.5e-9) & (time < 8.5e-9))
        window = (2e-9, 14e-9, 5e-9, 7.5e-9, 10e-9)
        gains = noise.frequency_gains(time, frequency, {"gate": gate}, [window], 1e-9)
        self.assertAlmostEqual(gains["gate"] / -2e8, 1.0, places=6)

    def test_probe_that_moved_nothing_fails(self):
        time = np.arange(0, 20e-9, 250e-12)
        with self.assertRaises(ValueError):
            noise.frequency_gains(time, np.full(time.size, 4e9), {"flat": np.zeros(time.size)},
                               [(2e-9, 12e-9, 4e-9, 8e-9)], 1e-9)

    def test_cycle_means_of_an_offset_sine(self):
        time = np.arange(0, 2e-9, 1e-12)
        crossings = noise.rising_crossings(time, np.sin(2 * math.pi * time / PERIOD))
        means = noise.cycle_means(time, 0.7 + 0.5 * np.sin(2 * math.pi * time / PERIOD), crossings)
        self.assertLess(np.max(np.abs(means - 0.7)), 1e-6)


class NoiseFiles(unittest.TestCase):
    def test_terms_of_a_transistor_and_a_resistor(self):
        terms = noise.noise_terms(noise.read_raw(CASES / "noise_terms.spectrum"))
        self.assertEqual(sorted(terms), ["m.xp0.msky130_fd_pr__nfet_g5v0d10v5", "r.xr1.rbody"])
        white, flicker, channel = noise.split_terms(terms["m.xp0.msky130_fd_pr__nfet_g5v0d10v5"], 1e6)
        self.assertAlmostEqual(channel, -6.0e-21, delta=1e-30)
        self.assertAlmostEqual(flicker, 1.0e-21, delta=1e-30)
        self.assertAlmostEqual(white, 1.0e-21, delta=1e-30)
        self.assertTrue(noise.needs_replacing(channel))
        self.assertEqual(noise.group_of("m.xbias.xtank_out.msky130_fd_pr__pfet_01v8", {}), "tank current source")
        self.assertEqual(noise.group_of("r.xv.xlp.rsa", {}), "drain coil and substrate")
        self.assertEqual(noise.group_of("r.xv.xcore.xrwi.rbody", {}), "varactor well feeds")
        self.assertEqual(noise.group_of("m.xv.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5", {}), noise.PAIR_GROUP)

    def test_garbled_or_missing_file_fails(self):
        with self.assertRaises(Failure):
            noise.read_raw(CASES / "garbled.spectrum")
        with self.assertRaises(Failure):
            noise.read_raw(CASES / "absent.spectrum")


class EdgeJitter(unittest.TestCase):
    def test_known_floor(self):
        # 100 fs on every 125 MHz edge: (2 pi f)^2 sigma^2 / f
        level = noise.jitter_floor_dbc(1e-26, 125e6)
        self.assertAlmostEqual(level, 10 * math.log10((2 * math.pi * 125e6) ** 2 * 1e-26 / 125e6), places=9)
        self.assertAlmostEqual(level, -163.07, places=2)
        self.assertAlmostEqual(noise.jitter_floor_dbc(4e-26, 125e6) - level, 6.0206, places=4)
        with self.assertRaises(ValueError):
            noise.jitter_floor_dbc(1e-26, 0.0)

    def test_transition_of_a_node(self):
        # 1e-22 A^2/Hz on a node charged by 100 uA at 10 V/ns over 1.8 V: 90 ps to the crossing
        variance = noise.transition_variance(1e-22, 100e-6, 1e10, 1.8)
        self.assertAlmostEqual(variance / (1e-22 * 90e-12 / (2 * 1e-8)), 1.0, places=9)
        self.assertAlmostEqual(noise.transition_variance(1e-22, -100e-6, -1e10, 1.8), variance, places=40)
        self.assertAlmostEqual(noise.transition_variance(1e-22, 200e-6, 1e10, 1.8) / variance, 0.25, places=9)
        with self.assertRaises(ValueError):
            noise.transition_variance(1e-22, 0.0, 1e10, 1.8)


if __name__ == "__main__":
    unittest.main()
